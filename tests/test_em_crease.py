import math
from types import SimpleNamespace

import pytest

from bremlim.em import tables as emtable
from bremlim.timing import characterise
from bremlim.em.tables import EmArc
from bremlim.sim.table import interpolate

# A made-up EM surface min(A, B): A rises as a power of slew and load, B is flat, so the crease where they
# meet runs diagonally across the grid (in log) and bends the surface by a fixed step in slope.
POWER = 0.6
FLAT = 10.0


def rising(slew, load):
    return (slew * load) ** POWER


def terms(slew, load):
    return {("li1_a", "rms"): rising(slew, load), ("li1_a", "average"): 99.0,
            ("li1_b", "average"): FLAT, ("li1_b", "rms"): 99.0}


def run_at(slew, load):
    values = terms(slew, load)
    lower = values[("li1_a", "rms")] < FLAT
    pin = SimpleNamespace(rate=min(values[("li1_a", "rms")], FLAT), conductor="li1_a#3" if lower else "li1_b#0",
                          binding="rms" if lower else "average")
    return SimpleNamespace(pin=pin, terms=values)


def surface_arc():
    axis = [1.0, 2.5, 6.25, 15.625]
    return EmArc(SimpleNamespace(label="case A->X"), None, list(axis), list(axis))


def run(requests):
    for em_arc, points in requests:
        for point in points:
            em_arc.runs.setdefault(point, run_at(*point))


def worst_miss(em_arc):
    """The largest miss of linear interpolation over every midpoint and cell centre of the final grid."""
    points = sum(characterise.checkpoints(em_arc), [])
    table = [[run_at(slew, load).pin.rate for load in em_arc.loads] for slew in em_arc.slews]
    return max(abs(interpolate(em_arc.slews, em_arc.loads, table, *point) / run_at(*point).pin.rate - 1)
               for point in points)


def refined(refinement):
    em_arc = surface_arc()
    run([(em_arc, emtable._grid(em_arc))])
    characterise.refine_axes([em_arc], run, characterise.checkpoints, refinement, emtable._grid, 3,
                             log=lambda line: None)
    return em_arc


def midpoints_only(em_arc, bound=emtable.MIDPOINT_BOUND):
    along_slew, along_load, centres = characterise.checkpoints(em_arc)
    measured = {point: {"em_rate": em_arc.runs[point].pin.rate} for point in along_slew + along_load + centres}
    miss = emtable.midpoint_misses(em_arc.slews, em_arc.loads, em_arc.rates(), measured)
    return characterise.additions(em_arc, miss, bound)


def test_midpoint_halving_still_misses_a_diagonal_crease_after_three_passes():
    assert worst_miss(refined(midpoints_only)) > emtable.MIDPOINT_BOUND


def test_crossing_insertion_follows_a_diagonal_crease_within_the_bound():
    em_arc = refined(emtable.refinement)
    assert worst_miss(em_arc) <= emtable.MIDPOINT_BOUND
    # the crease runs where (slew load) ** POWER reaches FLAT, and crossings land on it
    crease = FLAT ** (1 / POWER)
    assert any(abs(slew * load / crease - 1) < 1e-9 for slew in em_arc.slews for load in em_arc.loads)


def test_edge_crossing_by_hand():
    # along slew at load 1 the rising term reaches FLAT at slew 10 ** (1 / 0.6) = 46.4, which lies 0.5 of
    # the way in log from 6.815 to 316
    low, high = 46.416 / 6.8129, 46.416 * 6.8129
    fraction = emtable.edge_crossing(run_at(low, 1.0), run_at(high, 1.0))
    assert fraction == pytest.approx(0.5, abs=1e-4)
    assert emtable.edge_crossing(run_at(high, 1.0), run_at(low, 1.0)) == pytest.approx(0.5, abs=1e-4)
    assert emtable.edge_crossing(run_at(1.0, 1.0), run_at(2.0, 1.0)) is None


@pytest.mark.parametrize("start, end, expected", [
    (-1.0, 1.0, 0.5), (1.0, -3.0, 0.25),
    (-0.099, 0.901, None), (-0.101, 0.899, 0.101),
    (-0.901, 0.099, None), (-0.899, 0.101, 0.899),
    (-1.0, -0.5, None), (0.0, 1.0, None)],
    ids=["half", "falling", "near-start", "just-inside-start", "near-end", "just-inside-end", "no-sign-change",
         "touching"])
def test_crossing_fraction_and_its_margin(start, end, expected):
    found = emtable.crossing_fraction(start, end)
    assert found == (None if expected is None else pytest.approx(expected))


def test_cell_crossings_by_hand_and_a_cell_of_one_term():
    # over slews and loads from 2 to 40 the log ratio of the terms is 0.6 (log slew + log load) - log 10,
    # which on the middle line (log load halfway) meets zero at log slew = log 10 / 0.6 - log 80 / 2
    corners = [run_at(2.0, 2.0), run_at(40.0, 2.0), run_at(2.0, 40.0), run_at(40.0, 40.0)]
    along_slew, along_load = emtable.cell_crossings(corners)
    expected = (math.log(10) / POWER - math.log(80) / 2 - math.log(2)) / math.log(20)
    assert along_slew == pytest.approx(expected)
    assert along_load == pytest.approx(expected)
    assert emtable.cell_crossings([run_at(1.0, 1.0)] * 4) is None


def test_a_peak_bound_term_gives_the_midpoint():
    low, high = run_at(6.8, 1.0), run_at(316.0, 1.0)
    high.pin.binding = "peak"
    assert emtable.edge_crossing(low, high) is None


# findings of the review of crossing insertion

def power_run(load, slopes):
    """A run whose terms go as load to the given powers, each 1 at load 1; the least binds."""
    values = {(f"li1_{name}", "rms"): load ** slope for name, slope in slopes.items()}
    name = min(values, key=values.get)
    return SimpleNamespace(pin=SimpleNamespace(rate=values[name], conductor=name[0] + "#0", binding="rms"),
                           terms=values)


def test_a_third_term_at_the_crossing_gives_no_crossing():
    # A binds at load 1 and C at 2.5, but B lies below both where A meets C (log slopes -0.2, -1, -3 with
    # B and C moved so that B binds between 1.20 and 1.58)
    slopes = {"a": -0.2, "b": -1.0, "c": -3.0}
    low, high = power_run(1.0, slopes), power_run(2.5, slopes)
    low.terms[("li1_b", "rms")] *= 1.1575
    high.terms[("li1_b", "rms")] *= 1.1575
    low.terms[("li1_c", "rms")] *= 3.937
    high.terms[("li1_c", "rms")] *= 3.937
    assert emtable.binding_term(low)[0] == "li1_a" and emtable.binding_term(high)[0] == "li1_c"
    assert emtable.edge_crossing(low, high) is None
    low.terms[("li1_b", "rms")] *= 10
    high.terms[("li1_b", "rms")] *= 10
    assert emtable.edge_crossing(low, high) is not None


@pytest.mark.parametrize("fractions, midpoint, expected", [
    ([0.12], True, [2 ** 0.12, 1.5]),
    ([0.5], True, [2 ** 0.5]),
    ([0.3, 0.35, 0.41], False, [2 ** 0.3, 2 ** 0.41]),
    ([0.41, 0.3, 0.35], False, [2 ** 0.3, 2 ** 0.41]),
], ids=["crossing-near-an-end-keeps-the-midpoint", "crossing-near-the-middle-replaces-it", "close-crossings",
        "close-crossings-in-another-order"])
def test_points_of_one_interval(fractions, midpoint, expected):
    # an interval from 1 to 2 with its midpoint at 1.5 (0.585 of the way in log), crossings by fraction in log
    points = emtable.interval_points(1.0, 2.0, 1.5, fractions, midpoint)
    assert sorted(points) == pytest.approx(sorted(expected))


def test_no_point_within_one_percent_of_an_end():
    # an interval of 1.05 times: 10% of it in log is a ratio of 1.0049, under LEAST_RATIO
    assert emtable.interval_points(1.0, 1.05, 1.025, [0.12], False) == []


# the junction that the dense check runs through

def point(conductor, binding):
    return {"conductor": conductor, "binding": binding}


def test_junction_is_the_crease_cell_nearest_the_old_miss():
    from bremlim.reports import crease

    slews, loads = [1e-11, 5e-11, 1e-10, 5e-10], [1e-15, 2e-15, 4e-15]
    # the RMS term of li1_16 binds the fast slews, the average of li1_19 the slow ones, with the crease
    # between 50 and 100 ps; the filament index does not count
    by_point = {(slew, load): point(f"li1_16_0#{index}", "rms") if slew < 7e-11 else point("li1_19_1#0", "average")
                for index, (slew, load) in enumerate((slew, load) for slew in slews for load in loads)}
    assert crease.junction(slews, loads, by_point, near=(79e-12, 1.83e-15)) == (1, 0)
    assert crease.junction(slews, loads, by_point, near=(79e-12, 3.5e-15)) == (1, 1)


def test_a_table_with_no_crease_fails():
    from bremlim.reports import crease

    slews, loads = [1e-11, 5e-11], [1e-15, 2e-15]
    by_point = {(slew, load): point(f"li1_16_0#{slew > 2e-11:d}", "rms") for slew in slews for load in loads}
    with pytest.raises(crease.CreaseError, match="no grid cell"):
        crease.junction(slews, loads, by_point)


def test_dense_points_span_the_junction_and_its_neighbours():
    from bremlim.reports import crease

    slews, loads = [1e-11, 2e-11, 4e-11, 8e-11, 1.6e-10], [1e-15, 2e-15, 4e-15]
    dense_slews, dense_loads = crease.dense_points(slews, loads, 2, 0, count=5)
    assert dense_slews[0] == pytest.approx(2e-11) and dense_slews[-1] == pytest.approx(1.6e-10)
    assert dense_loads[0] == pytest.approx(1e-15) and dense_loads[-1] == pytest.approx(4e-15)
    assert len(dense_slews) == len(dense_loads) == 5
