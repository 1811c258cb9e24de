import pytest

from bremlim.em import tables as emtable
from bremlim.inputs import kit, netlist
from bremlim.strap import strap as strap_netlist

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_16"


def test_clkinvkapwr_strap_of_the_em_runs_has_no_bar_under_the_li1_width(tmp_path):
    # the strap the EM runs simulate, built from the extracted netlist, as its record names it
    found = kit.find_kit()
    extracted = netlist.extracted(found, CELL, tmp_path / "extracted", netlist.EXTRACTION)
    built = strap_netlist.build(found, CELL, "Y", extracted, tmp_path / "strap")
    built["access"] = {}
    record = emtable.strap_record(built)

    bars = record["bar_figures"]
    assert len(bars) == record["bars"] == len(built["strap"].bars)
    widths = {name: entry["width_um"] for name, entry in bars.items() if entry["layer"] == "li1"}
    assert widths and min(widths.values()) >= 0.17 - 1e-9, min(widths.items(), key=lambda item: item[1])
    assert all(entry["width_um"] is None for entry in bars.values() if entry["layer"].startswith(("licon", "mcon")))
    # every bar of the netlist's strap subcircuit is named in the record
    text = built["path"].read_text()
    assert all(f"v{strap_netlist.spice_name(name)} " in text for name in bars)
    assert record["position_um"] == pytest.approx([value / 1000 for value in built["position"]])
