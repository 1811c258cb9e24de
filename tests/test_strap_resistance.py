"""DC resistance of each cell's strap from every drain cluster to the pin access, against Magic's extresist."""

import pytest

from bremlim.inputs import kit, netlist
from bremlim.strap import layout, strap as strap_netlist

pytestmark = pytest.mark.ngspice

# The bound of the design (DR6): close enough to catch a halved width.
BOUND = 0.10

# Listed misses, each with its row on signoff/pending. Our bars leave out the current that spreads into
# the finger tops along a spine, and Magic's extresist reads low on long straps; a 2-D solve of the same
# li1 sits between the two (report "Strap resistance against Magic and a 2-D solve").
MISSES = {
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": "bremlim:strap:magic_resistance, Magic's network has no node under "
                                            "the drain contacts, so the clusters cannot be compared",
    "sky130_fd_sc_hd__lpflow_isobufsrc_4": "bremlim:strap:magic_resistance, ours up to 19% above Magic",
    "sky130_fd_sc_hd__lpflow_isobufsrc_16": "bremlim:strap:magic_resistance, ours up to 53% above Magic",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8": "bremlim:strap:magic_resistance, ours up to 21% above Magic",
    "sky130_fd_sc_hd__lpflow_inputisolatch_1": "bremlim:strap:magic_resistance, Magic's network has no node under "
                                               "the drain contacts, so the clusters cannot be compared",
}


def cases():
    for cell, pin in layout.OUTPUTS.items():
        marks = [pytest.mark.xfail(strict=True, reason=MISSES[cell])] if cell in MISSES else []
        yield pytest.param(cell, pin, marks=marks, id=cell.removeprefix("sky130_fd_sc_hd__"))


@pytest.mark.parametrize("cell,pin", list(cases()))
def test_strap_resistance_against_magic(cell, pin, tmp_path):
    found = kit.find_kit()
    built = strap_netlist.build(found, cell, pin, netlist.plain(found, cell, tmp_path / "plain"), tmp_path / "strap")
    rows = strap_netlist.magic_comparison(found, built["strap"], built["net_layout"], built["position"])
    assert len(rows) == len(built["net_layout"].clusters)
    worst = max(rows, key=lambda row: abs(row["error"]))
    assert abs(worst["error"]) <= BOUND, (
        f"{cell} {worst['cluster']}: strap {worst['ours_ohm']:.1f} ohm differs from Magic's extresist "
        f"{worst['magic_ohm']:.1f} ohm by {worst['error']:+.1%}")


# Magic's network gives no node under the drain contacts of these, so its devices cannot be told apart by drain.
NO_DRAIN_NODES = ("sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_inputisolatch_1")


@pytest.mark.parametrize("cell,pin", [(cell, pin) for cell, pin in layout.OUTPUTS.items() if cell not in NO_DRAIN_NODES],
                         ids=lambda value: value.removeprefix("sky130_fd_sc_hd__"))
def test_devices_on_each_drain_agree_with_magic(cell, pin, tmp_path):
    """KLayout's assignment of devices to drains against Magic's own extraction of the same layout."""
    found = kit.find_kit()
    path = netlist.plain(found, cell, tmp_path / "plain")
    built = strap_netlist.build(found, cell, pin, path, tmp_path / "strap")
    gates = {device.name: netlist.net_of(device.gate)
             for device in netlist.transistors(netlist.subcircuit(path.read_text(), cell)[0])}
    rows = strap_netlist.magic_comparison(found, built["strap"], built["net_layout"], built["position"])
    for row in rows:
        ours = sorted(gates[name] for name in built["matched"][row["cluster"]])
        assert ours == row["magic_gates"], row["cluster"]
