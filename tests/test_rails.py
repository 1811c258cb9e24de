from dataclasses import replace

import numpy as np
import pytest

from bremlim.inputs import kit, netlist
from bremlim.sim import measure, spice
from bremlim.timing import arcs, characterise
from bremlim.sim.measure import MeasureError

pytestmark = pytest.mark.ngspice

# A square pulse of 1 mA over 1 ns, so each pin's charge is its share times 1 pC
TIME = np.linspace(0.0, 3e-9, 3001)
PULSE = np.where((TIME >= 1e-9) & (TIME < 2e-9), 1e-3, 0.0)
WINDOW = (0.5e-9, 2.5e-9)
OUTPUT = 1e-12


def drawn(kapwr, vpwr):
    return {"KAPWR": kapwr * PULSE, "VPWR": vpwr * PULSE}


@pytest.mark.parametrize("kapwr, vpwr", [(1.0, 0.0), (0.951, 0.0), (1.2, 0.06), (0.96, -0.2)],
                         ids=["all-from-kapwr", "just-inside-output", "just-inside-share", "vpwr-returns"])
def test_rails_pass(kapwr, vpwr):
    charges = measure.check_rails(TIME, drawn(kapwr, vpwr), "KAPWR", OUTPUT, WINDOW)
    assert charges["KAPWR"] == pytest.approx(kapwr * 1e-12, rel=2e-3)


@pytest.mark.parametrize("kapwr, vpwr", [(0.949, 0.0), (1.0, 0.06), (0.0, 1.0)],
                         ids=["just-short-of-output", "just-past-share", "all-from-vpwr"])
def test_rails_fail(kapwr, vpwr):
    with pytest.raises(MeasureError, match="must come from KAPWR"):
        measure.check_rails(TIME, drawn(kapwr, vpwr), "KAPWR", OUTPUT, WINDOW)


def test_rails_missing_or_garbled():
    with pytest.raises(MeasureError, match="related power pin KAPWR"):
        measure.check_rails(TIME, {"VPWR": PULSE}, "KAPWR", OUTPUT, WINDOW)
    garbled = drawn(1.0, 0.0)
    garbled["VPWR"] = np.where(TIME > 1.5e-9, np.nan, 0.0)
    with pytest.raises(MeasureError, match="non-finite"):
        measure.check_rails(TIME, garbled, "KAPWR", OUTPUT, WINDOW)


# clkbufkapwr_8 pulls its output up from KAPWR, and VPWR has no device on it

CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def kapwr_arc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kapwr")
    found = kit.find_kit("sky130A")
    shipped_path = found.liberty(CORNER)
    header = kit.read_header(shipped_path, cache_dir=folder / "kit")
    shipped = kit.read_cell(shipped_path, CELL, cache_dir=folder / "kit")
    path = netlist.plain(found, CELL, folder / "netlists")
    conditions = header["operating_conditions"]
    setup = characterise.cell_setup(found, header, shipped, CELL, "plain", CORNER, path, "tt",
                                    conditions["temperature"], conditions["voltage"])
    arc = next(arc for arc in characterise.make_arcs(setup, shipped) if arc.related == "A")
    return folder, arc


def test_kapwr_cell_setup(kapwr_arc):
    _, arc = kapwr_arc
    assert arc.power_pin == "KAPWR"
    assert set(arc.setup.rails) == {"KAPWR", "VPWR"}


def test_kapwr_rise_from_kapwr(kapwr_arc, monkeypatch):
    folder, arc = kapwr_arc
    monkeypatch.setattr(spice, "BUILD", folder / "build")
    slew, load = arc.slews[0], arc.loads[-1]
    deck = arcs.arc_deck(arc, [(slew, load)])
    data = spice.run(deck)[deck.outputs[0]]
    figures = arcs.measure_point(arc, data, slew, load)

    window = [value + arcs.point_timing(arc, slew, load)["first"] for value in figures["rise"]["window"]]
    kapwr = measure.signed_charge(data["time"], -data["i(v_kapwr)"], window)
    vpwr = measure.signed_charge(data["time"], -data["i(v_vpwr)"], window)
    assert figures["rise"]["charge"] == pytest.approx(load * arc.setup.vdd, rel=0.05)
    assert kapwr == pytest.approx(figures["rise"]["charge"], rel=0.05)
    assert abs(vpwr) < 0.05 * figures["rise"]["charge"]


def test_deck_drawing_from_vpwr_fails(kapwr_arc, monkeypatch):
    folder, arc = kapwr_arc
    monkeypatch.setattr(spice, "BUILD", folder / "build")
    # The cell's KAPWR port wired to the VPWR source and the other way round
    ports = ["VPWR" if port == "KAPWR" else "KAPWR" if port == "VPWR" else port for port in arc.setup.ports]
    swapped = replace(arc, setup=replace(arc.setup, ports=ports))
    slew, load = arc.slews[0], arc.loads[-1]
    deck = arcs.arc_deck(swapped, [(slew, load)])
    data = spice.run(deck)[deck.outputs[0]]
    with pytest.raises(MeasureError, match="must come from KAPWR"):
        arcs.measure_point(swapped, data, slew, load)
