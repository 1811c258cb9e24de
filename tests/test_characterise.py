from pathlib import Path

import pytest

from bremlim.inputs import kit, netlist
from bremlim.sim import measure, spice
from bremlim.timing import arcs, characterise, logic
from bremlim.timing.arcs import Arc, CharacteriseError, Setup
from bremlim.sim.table import midpoints

pytestmark = pytest.mark.ngspice

THRESHOLDS = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
SETUP = Setup(cell="case_buf", flavour="plain", corner="tt_025C_1v80", netlist=Path("case_buf.spice"),
              ports=["A", "B", "VGND", "VPWR", "X"], models="", temp=25.0, vdd=1.8,
              supplies={"VPWR": 1.8, "VGND": 0.0}, thresholds=THRESHOLDS)

# Unit steps on both axes, so the hand figures below stay readable
SLEWS = [1e-10, 2e-10, 3e-10]
LOADS = [1e-15, 2e-15, 3e-15]


def make_arc(side=None, candidates=(), slews=SLEWS, loads=LOADS):
    arc = Arc(setup=SETUP, output="X", related="A", side=dict(side or {}), sense="positive_unate",
              slews=list(slews), loads=list(loads), reference={})
    arc.candidates = [dict(state) for state in candidates]
    return arc


# Load-axis extension

LIMIT = 1.5e-9
GRID_LOADS = [1e-15, 5e-15, 2e-14]
CANDIDATES = [2e-14 * 1.5**step for step in range(1, 9)]


def fake_worst_slew(slews, calls):
    def worst_slew(loads):
        calls.append(list(loads))
        return list(slews)
    return worst_slew


@pytest.mark.parametrize("slews, added", [
    ([1.6e-9] + [1.7e-9] * 8, 0),
    ([1.5e-9] + [1.6e-9] * 8, 0),
    ([1.49e-9, 1.51e-9] + [1.6e-9] * 7, 1),
    ([1.2e-9, 1.3e-9, 1.4e-9, 1.501e-9] + [1.6e-9] * 5, 3),
    ([1.0e-9] * 8 + [1.5e-9], 8),
], ids=["inside-grid", "equal-at-grid-end", "first-candidate", "third-candidate", "last-candidate"])
def test_extend_loads(slews, added):
    calls = []
    loads = characterise.extend_loads(GRID_LOADS, fake_worst_slew(slews, calls), LIMIT)
    assert loads == pytest.approx(GRID_LOADS + CANDIDATES[:added], rel=1e-12)
    assert calls == [pytest.approx([GRID_LOADS[-1], *CANDIDATES], rel=1e-12)]


def test_extend_loads_never_crosses():
    with pytest.raises(CharacteriseError, match="1.499e-09"):
        characterise.extend_loads(GRID_LOADS, fake_worst_slew([1.0e-9] * 8 + [1.499e-9], []), LIMIT)


@pytest.mark.parametrize("rise, fall", [(3e-10, 2e-10), (2e-10, 3e-10)])
def test_worst_slew(rise, fall):
    assert characterise._worst_slew({"rise": {"transition": rise}, "fall": {"transition": fall}}) == 3e-10


def flat_table(value_ns):
    return {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.1], "values": [[value_ns] * 2] * 2}


@pytest.mark.parametrize("reference, expected", [
    ({"rise_transition": flat_table(0.3), "fall_transition": flat_table(0.2)}, 3e-10),
    ({"rise_transition": flat_table(0.2), "fall_transition": flat_table(0.3)}, 3e-10),
    ({"fall_transition": flat_table(0.2)}, 2e-10),
    ({"rise_transition": flat_table(0.01), "fall_transition": flat_table(0.015)}, 2e-11),
], ids=["rise-larger", "fall-larger", "fall-only", "floor"])
def test_estimate_transition(reference, expected):
    arc = make_arc()
    arc.reference = reference
    assert arcs.estimate_transition(arc, 1e-10, 1e-14) == pytest.approx(expected)


# The slew nearest 0.1 ns on a log scale, with the nearer one on either side
@pytest.mark.parametrize("slews, expected", [
    ([1e-11, 5e-11, 3e-10, 1.5e-9], 5e-11),
    ([1e-11, 2e-11, 1.5e-10, 1.5e-9], 1.5e-10),
])
def test_capacitance_point(slews, expected):
    assert arcs.capacitance_point(make_arc(slews=slews)) == (expected, LOADS[0])


# Midpoint refinement

def fill(arc, shape):
    """Results from shape(x, y) in tens of ps, with x and y the slew and load in grid steps."""
    for point in arcs.grid_points(arc) + sum(characterise.checkpoints(arc), []):
        value = 1e-11 * shape(point[0] / 1e-10, point[1] / 1e-15)
        arc.results[point] = {"rise": {"delay": value, "transition": 2 * value},
                              "fall": {"delay": 1.2 * value, "transition": 1.5 * value}}
    return arc


def hat(t):
    """1 at the first grid midpoint, 0 at every grid point and every other midpoint."""
    return max(0.0, 1.0 - 2.0 * abs(t - 1.5))


def test_refinement_bilinear():
    arc = fill(make_arc(), lambda x, y: 5 + 3 * x + 2 * y + 1.5 * x * y)
    assert characterise._refinement(arc) == ([], [])
    assert arc.misses == []


def test_refinement_curved_along_slew():
    # At x = 1.5 the chord misses by 2.5 on about 26 (ratio near 1.9), at x = 2.5 by 2.5 on about 68 (0.74)
    arc = fill(make_arc(), lambda x, y: 2 + 10 * x**2 + y)
    add_slews, add_loads = characterise._refinement(arc)
    assert add_slews == pytest.approx(midpoints(SLEWS))
    assert add_loads == []
    assert arc.misses and all(point[0] == pytest.approx(1.5e-10) for _, point in arc.misses)
    assert arc.misses[0][1] == pytest.approx((1.5e-10, 1e-15))


def test_refinement_curved_along_load():
    arc = fill(make_arc(), lambda x, y: 2 + x + 10 * y**2)
    add_slews, add_loads = characterise._refinement(arc)
    assert add_slews == []
    assert add_loads == pytest.approx(midpoints(LOADS))


# A bump in the first cell misses only at its centre; the axis whose edge midpoints miss more is refined.
@pytest.mark.parametrize("along_slew, along_load, expected", [
    (1.2, 0.6, ([1.5e-10], [])),
    (0.6, 1.2, ([], [1.5e-15])),
], ids=["slew-edge-larger", "load-edge-larger"])
def test_refinement_centre(along_slew, along_load, expected):
    arc = fill(make_arc(), lambda x, y: 50 + 10 * hat(x) * hat(y) + along_slew * hat(x) + along_load * hat(y))
    add_slews, add_loads = characterise._refinement(arc)
    assert (add_slews, add_loads) == (pytest.approx(expected[0]), pytest.approx(expected[1]))
    assert [point for _, point in arc.misses] == [pytest.approx((1.5e-10, 1.5e-15))]


def test_point_error_at_grid_point():
    arc = fill(make_arc(), lambda x, y: 2 + 10 * x**2 + y)
    assert characterise._point_error(arc, (SLEWS[1], LOADS[2])) == 0.0


# Side-input states

STATES = [{"B": 0, "C": 1}, {"B": 1, "C": 0}]


@pytest.mark.parametrize("delays, slowest", [
    ({"!B&C": (3e-10, 1e-10), "B&!C": (2e-10, 2.5e-10)}, 0),
    ({"!B&C": (2e-10, 2.5e-10), "B&!C": (3e-10, 1e-10)}, 1),
    ({"!B&C": (1e-10, 4e-10), "B&!C": (3e-10, 1e-10)}, 0),
    ({"!B&C": (3e-10, 1e-10), "B&!C": (1e-10, 4e-10)}, 1),
], ids=["first-by-rise", "second-by-rise", "first-by-fall", "second-by-fall"])
def test_pick_side_states(monkeypatch, delays, slowest):
    probed = []

    def fake_deck(arc, points, side=None):
        probed.append((arc.label, list(points)))
        return spice.Deck(text=logic.when(side), outputs=("point000.dat",))

    def fake_measure(arc, data, slew, load):
        rise, fall = delays[data]
        return {"rise": {"delay": rise}, "fall": {"delay": fall}}

    monkeypatch.setattr(characterise, "arc_deck", fake_deck)
    monkeypatch.setattr(characterise, "measure_point", fake_measure)
    monkeypatch.setattr(spice, "run_all", lambda decks: [{"point000.dat": deck.text} for deck in decks])

    arc = make_arc(side=STATES[0], candidates=STATES, slews=[1e-11, 1e-10, 1e-9, 1.5e-9])
    single = make_arc(side={"B": 1}, candidates=[{"B": 1}])
    single.related = "B"
    characterise.pick_side_states([arc, single])

    assert arc.side == STATES[slowest]
    assert single.side == {"B": 1}
    assert probed == [(arc.label, [(1e-9, 2e-15)])] * 2


# Output charge against C V from a real run

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
CORNER = "tt_025C_1v80"


def _a_to_x(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "BUILD", tmp_path / "build")
    found = kit.find_kit("sky130A")
    shipped_path = found.liberty(CORNER)
    header = kit.read_header(shipped_path, cache_dir=tmp_path / "kit")
    shipped = kit.read_cell(shipped_path, CELL, cache_dir=tmp_path / "kit")
    path = netlist.plain(found, CELL, tmp_path / "netlists")
    conditions = header["operating_conditions"]
    setup = characterise.cell_setup(found, header, shipped, CELL, "plain", CORNER, path, "tt",
                                    conditions["temperature"], conditions["voltage"])
    return next(arc for arc in characterise.make_arcs(setup, shipped) if arc.related == "A" and arc.output == "X")


def test_falling_first_run_gives_the_fall_from_its_dc_state(tmp_path, monkeypatch):
    arc = _a_to_x(tmp_path, monkeypatch)
    slew, load = arc.slews[0], arc.loads[-1]
    deck = arcs.arc_deck(arc, [(slew, load)], falling_first=True)
    assert "pwl(0 1.8 {tfirst} 1.8 {tfirst+ramp} 0 " in deck.text
    data = spice.run(deck)[deck.outputs[0]]
    # the run stops where the rise-first run's second edge begins
    assert data["time"][-1] == pytest.approx(arcs.point_timing(arc, slew, load)["second"])
    figures = arcs.measure_point(arc, data, slew, load, falling_first=True)
    assert list(figures) == ["fall"] and figures["fall"]["input_rising"] is False
    # the falling output returns about half of C V^2, as in the rise-first run's second half
    assert figures["fall"]["energy"] == pytest.approx(-load * arc.setup.vdd ** 2 / 2, rel=0.15)


def test_charge_per_toggle(tmp_path, monkeypatch):
    arc = _a_to_x(tmp_path, monkeypatch)
    setup = arc.setup

    slew, load = arc.slews[0], arc.loads[-1]
    deck = arcs.arc_deck(arc, [(slew, load)])
    output = spice.run(deck)
    figures = arcs.measure_point(arc, output[deck.outputs[0]], slew, load)

    assert output["_cached"] is False
    for edge in ("rise", "fall"):
        assert figures[edge]["charge"] == pytest.approx(load * setup.vdd, rel=0.05), edge
    assert figures["rise"]["delay"] > 0.0
    assert 0.0 < figures["fall"]["transition"] < 10e-9

    # Half of C V^2 comes off each edge: the falling edge returns about that much, the rising edge
    # keeps the same plus the cell's own energy (about a tenth of it at this load).
    half = load * setup.vdd ** 2 / 2
    assert figures["fall"]["energy"] == pytest.approx(-half, rel=0.15)
    assert figures["rise"]["energy"] == pytest.approx(half, rel=0.15)
    assert 0.0 < figures["rise"]["energy"] + figures["fall"]["energy"] < 0.25 * half
