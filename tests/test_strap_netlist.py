"""The strap netlist of isobufsrc_4 in ngspice at one grid point of the extracted library."""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from bremlim.sim import spice
from bremlim.strap import strap as strap_netlist
from bremlim.timing import arcs
from bremlim.sim.measure import charge
from strap_setup import CELL, strap_arc

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).parents[1]
LIBRARY = ROOT / "liberty" / "extracted" / "tt_025C_1v80" / f"{CELL}.lib"

# 5% is the bound the specification sets for a figure against a direct run
DELAY_BOUND = 0.05


def _group(parent, kind, name):
    return next(group for group in parent.get_groups(kind) if group.args and group.args[0] == name)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    built, setup, arc, _ = strap_arc(tmp_path_factory.mktemp("strap"))

    # the third slew and load of the written table
    library = parse_liberty(LIBRARY.read_text())
    timing = next(group for group in _group(_group(library, "cell", CELL), "pin", "X").get_groups("timing")
                  if group["related_pin"] == "A")
    written = {}
    for name in ("cell_rise", "cell_fall"):
        table = timing.get_group(name)
        slews = [float(value) for value in table.get_array("index_1")[0]]
        loads = [float(value) for value in table.get_array("index_2")[0]]
        written[name] = float(table.get_array("values")[2][2]) * 1e-9
    slew, load, largest = slews[2] * 1e-9, loads[2] * 1e-12, loads[-1] * 1e-12

    # every bar's current besides the usual vectors, at the third point and at the largest load
    vectors = strap_netlist.bar_vectors(built["strap"])
    deck = arcs.arc_deck(arc, [(slew, load), (slew, largest)], extra=vectors.values())
    output = spice.run(deck)
    data = output[deck.outputs[1]]
    return {"built": built, "data": data, "figures": arcs.measure_point(arc, data, slew, largest),
            "delays": arcs.measure_point(arc, output[deck.outputs[0]], slew, load),
            "written": written, "arc": arc, "slew": slew, "load": largest}


def test_bar_currents_at_the_pin_access_sum_to_the_pin_current(run):
    built, data = run["built"], run["data"]
    via = strap_netlist.via_node(built["strap"])
    time = data["time"]
    into_via = np.zeros_like(time)
    for bar in built["strap"].bars:
        if bar.layer != "li1" or via not in (bar.start, bar.end):
            continue
        current = data[strap_netlist.bar_vectors(built["strap"])[bar.name]]
        into_via += current if bar.end == via else -current
    pin = data["i(vsense)"]
    for edge in ("rise", "fall"):
        window = run["figures"][edge]["window"]
        start = arcs.point_timing(run["arc"], run["slew"], run["load"])["first" if edge == "rise" else "second"]
        span = (start + window[0], start + window[1])
        assert charge(time, into_via, span) == pytest.approx(charge(time, pin, span), rel=0.01), edge
    # At the largest load the strap's own capacitance at the via and the landing takes under 1%.
    assert np.max(np.abs(into_via)) == pytest.approx(np.max(np.abs(pin)), rel=0.01)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_on_the_strap_against_the_extracted_library(run, edge):
    ours = run["delays"][edge]["delay"]
    written = run["written"][f"cell_{edge}"]
    assert abs(ours / written - 1) <= DELAY_BOUND, f"strap {ours * 1e12:.2f} ps, library {written * 1e12:.2f} ps"
