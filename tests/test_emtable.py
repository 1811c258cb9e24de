import math
from pathlib import Path

import pytest

from bremlim.em.tables import EmTableError, em_loads, midpoint_misses, timing_axes

LIBRARY = (Path(__file__).parents[1] / "liberty" / "extracted" / "tt_025C_1v80"
           / "sky130_fd_sc_hd__lpflow_isobufsrc_4.lib")


@pytest.mark.parametrize("first,last", [(0.5e-15, 0.38e-12), (1e-15, 1.5e-15), (1e-15, 1.51e-15), (1e-15, 1e-12)])
def test_load_axis_steps_by_at_most_one_and_a_half(first, last):
    loads = em_loads(first, last)
    assert loads[0] == pytest.approx(first) and loads[-1] == pytest.approx(last)
    ratios = [b / a for a, b in zip(loads, loads[1:])]
    assert max(ratios) <= 1.5 + 1e-12
    if len(loads) > 2:
        # one step fewer would need a ratio above 1.5
        assert (last / first) ** (1 / (len(loads) - 2)) > 1.5


def test_load_axis_just_past_one_step():
    assert len(em_loads(1.0, 1.5)) == 2
    assert len(em_loads(1.0, 1.5001)) == 3


@pytest.mark.parametrize("first,last", [(0.0, 1.0), (2.0, 1.0), (math.nan, 1.0)])
def test_bad_load_axis_fails(first, last):
    with pytest.raises(EmTableError):
        em_loads(first, last)


def test_midpoint_miss_against_a_hand_figure():
    slews, loads = [1.0, 2.0], [1.0, 2.0]
    rates = [[100.0, 50.0], [90.0, 40.0]]
    # the centre interpolates to 70; a fresh run of 70 misses by nothing, one of 63.6 by 10%
    misses = midpoint_misses(slews, loads, rates, {(1.5, 1.5): {"em_rate": 70.0}, (1.0, 1.5): {"em_rate": 75 / 1.1}})
    assert misses[(1.5, 1.5)] == pytest.approx(0.0, abs=1e-12)
    assert misses[(1.0, 1.5)] == pytest.approx(0.1)


def test_timing_axes_of_the_written_library():
    slews, loads = timing_axes(LIBRARY, "sky130_fd_sc_hd__lpflow_isobufsrc_4", "X", "A")
    assert slews[0] == pytest.approx(0.01e-9) and loads[0] < loads[-1]
    with pytest.raises(EmTableError, match="no sky130_fd_sc_hd__lpflow_isobufsrc_4 B to X"):
        timing_axes(LIBRARY, "sky130_fd_sc_hd__lpflow_isobufsrc_4", "X", "B")


# max_capacitance

from bremlim.em import tables as emtable
from bremlim.timing import liberty
from bremlim.em.tables import bisect_loads, crossing, least_term, sample_checkpoints


def test_crossing_just_past_the_target():
    loads = [1.0, 2.0, 3.0, 4.0]
    assert crossing(loads, [9.0, 7.0, 5.0, 3.0], 5.0) == (1, 2)
    assert crossing(loads, [9.0, 7.0, 5.0001, 3.0], 5.0) == (2, 3)


def test_unbracketed_crossing_is_none():
    assert crossing([1.0, 2.0], [9.0, 7.0], 5.0) is None
    assert crossing([1.0, 2.0], [5.0, 3.0], 5.0) is None


@pytest.mark.parametrize("loads,values", [([1.0], [1.0]), ([1.0, 2.0], [1.0]), ([1.0, 2.0], [1.0, math.nan])])
def test_garbled_crossing_fails(loads, values):
    with pytest.raises(EmTableError):
        crossing(loads, values, 0.5)


def test_bisection_against_a_hand_figure():
    # a rate of 1e9 / C (pF) reaches 2e8 at 5 pF; the bracket closes to 1% around it
    calls = []

    def evaluate(wanted):
        calls.append(len(wanted))
        return {key: (1e9 / load if key == "em" else load / 2) for key, load in wanted}

    brackets, runs = bisect_loads({"em": (4.0, 6.0, 2e8, "falling"), "slew": (2.0, 4.0, 1.5, "rising")}, evaluate)
    low, high = brackets["em"]
    assert low <= 5.0 <= high and high / low <= 1.01
    low, high = brackets["slew"]
    assert low <= 3.0 <= high and high / low <= 1.01
    assert runs == len(calls) <= emtable.BISECTION_STEPS


def test_bisection_out_of_steps_fails():
    with pytest.raises(EmTableError, match="after 2 runs"):
        bisect_loads({"em": (1.0, 100.0, 1.0, "falling")}, lambda wanted: {key: 10 / load for key, load in wanted},
                     steps=2)


@pytest.mark.parametrize("terms,slew", [({1e-11: (2.0, 3.0), 1.5e-9: (6.0, 7.0)}, 1e-11),
                                        ({1e-11: (6.0, 7.0), 1.5e-9: (2.0, 3.0)}, 1.5e-9)],
                         ids=["fast-binds", "slow-binds"])
def test_least_slew_row_in_either_order(terms, slew):
    assert least_term(terms) == slew
    assert least_term(dict(reversed(list(terms.items())))) == slew


def test_no_slew_row_fails():
    with pytest.raises(EmTableError):
        least_term({})


# committed grid

class Axes:
    def __init__(self, slews, loads):
        self.slews, self.loads = slews, loads


def test_sampled_midpoints():
    axes = Axes([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 4.0, 8.0, 16.0])
    points = sample_checkpoints(axes)
    assert (1.0, 3.0) in points and (4.0, 12.0) in points
    assert (1.5, 1.0) in points and (3.5, 4.0) in points and (2.5, 16.0) in points
    assert (1.5, 1.5) in points and (3.5, 12.0) in points
    assert (2.5, 6.0) not in points
    assert len(points) == len(set(points)) == 2 * 4 + 3 * 3 + 4


class Cell:
    def __init__(self, folder, netlist, limits):
        self.cell = "cell"
        (folder / "cell.spice").write_text(netlist)
        (folder / "limits.toml").write_text(limits)
        self.built = {"path": folder / "cell.spice"}
        self.limits = type("Limits", (), {"path": folder / "limits.toml"})


def test_input_key_follows_the_netlist_and_the_limits_but_not_comments(tmp_path):
    key = emtable.input_key(Cell(tmp_path, "* from /a/b\nr1 a b 1\n", "x = 1\n"))
    assert emtable.input_key(Cell(tmp_path, "* from /c/d\nr1 a b 1\n", "x = 1\n")) == key
    assert emtable.input_key(Cell(tmp_path, "* from /a/b\nr1 a b 2\n", "x = 1\n")) != key
    assert emtable.input_key(Cell(tmp_path, "* from /a/b\nr1 a b 1\n", "x = 2\n")) != key


def test_grid_section_holds_axes_and_keys(tmp_path):
    arc = Axes([1e-11, 2e-11], [1e-15, 2e-15, 4e-15])
    arc.label = "cell A->X"
    arc.cell = Cell(tmp_path, "r1 a b 1\n", "x = 1\n")
    arc.cell.built.update(position=(2020, 910), access={"positions": [{"position_um": [2.02, 0.91], "rate": 2e10}]})
    section = emtable.grid_section([arc])
    assert section["arcs"] == {"cell A->X": {"slews_s": arc.slews, "loads_f": arc.loads}}
    assert section["inputs"] == {"cell": emtable.input_key(arc.cell)}
    assert section["access"] == {"cell": {"position_nm": [2020, 910],
                                          "positions": [{"position_um": [2.02, 0.91], "rate": 2e10}]}}


# refinement

class Judged:
    def __init__(self, rate):
        self.pin = type("Pin", (), {"rate": rate, "conductor": "li1_a#0", "binding": "rms"})
        self.terms = {("li1_a", "rms"): rate}


def fake_arc(centre_miss):
    # rates of 100 on the grid everywhere; the load midpoint at slew 1 misses by centre_miss
    arc = emtable.EmArc.__new__(emtable.EmArc)
    arc.slews, arc.loads, arc.runs, arc.misses, arc.worst_miss = [1.0, 2.0], [1.0, 2.0], {}, [], None
    for slew in (1.0, 1.5, 2.0):
        for load in (1.0, 1.5, 2.0):
            arc.runs[(slew, load)] = Judged(100.0)
    arc.runs[(1.0, 1.5)] = Judged(100.0 / (1 + centre_miss))
    return arc


def test_refinement_adds_a_load_just_past_two_percent():
    assert emtable.refinement(fake_arc(0.0201)) == ([], [1.5])
    assert emtable.refinement(fake_arc(0.0199)) == ([], [])


# rows of the EM term that are bisected

def test_read_crossing_by_hand():
    assert emtable.read_crossing([1.0, 2.0, 4.0], [300.0, 200.0, 100.0], 150.0, 2.0, 4.0) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [0, 1])
def test_rows_just_inside_the_margin_are_bisected(order):
    edge = 1 + emtable.PRUNE_MARGIN
    crossings = {1e-11: 1.2, 1e-10: 1.0 * edge * (1 - 1e-9), 1e-9: 1.0 * edge * (1 + 1e-9), 1.5e-9: 1.0}
    if order:
        crossings = dict(reversed(list(crossings.items())))
    assert set(emtable.rows_to_bisect(crossings)) == {1.5e-9, 1e-10}


def test_garbled_crossings_fail():
    with pytest.raises(EmTableError):
        emtable.rows_to_bisect({})
    with pytest.raises(EmTableError):
        emtable.rows_to_bisect({1e-11: float("nan")})
