"""Constraint tables of the latch: refinement between the shipped index and the committed check, with no ngspice."""

import json
import math

import numpy as np
import pytest

from bremlim.inputs import grids
from bremlim.inputs.grids import GridError
from bremlim.sim import measure
from bremlim.sim.table import interpolation_error
from bremlim.timing import latch
from bremlim.timing.latch import LatchError, Table

THRESHOLDS = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
CELL = "case_latch"
KIT = [1e-11, 5e-10, 1.5e-9]
LATCH = latch.Latch("D", "SLEEP_B", "Q", ("IQ", "IQ_N"), tuple(KIT), tuple(KIT), 0.1)


class Case:
    """Enough of a latch data arc for the table code."""

    def __init__(self):
        self.setup = type("Setup", (), {"thresholds": THRESHOLDS, "cell": CELL})()
        self.latch = LATCH


def fake_searches(monkeypatch, shape):
    """Each search ends at shape(kind, edge, related, constrained); the searches of each batch are kept."""
    batches = []

    def run(arc, searches, steps=latch.SEARCH_STEPS):
        for search in searches:
            search.high = shape(search.kind, search.edge, search.related_slew, search.constrained_slew)
        batches.append(list(searches))
        return [search.high for search in searches]

    monkeypatch.setattr(latch, "run_searches", run)
    return batches


def plane(kind, edge, related, constrained):
    """Corners that all differ and zero at the centre of the last cell, and another plane for the other edge."""
    return (20e-12 + 0.03 * related - 0.05 * constrained) * (1 if edge == "rise" else -1.5)


def bent(kind, edge, related, constrained):
    """A hold that rises as the root of the related slew, as the cell's does between 0.01 and 0.5 ns."""
    return 5e-12 + 2.3e-6 * math.sqrt(related) - 0.1 * constrained


def table(kind="hold"):
    return Table(kind, f"{CELL} D {latch.GROUPS[kind]}", list(KIT), list(KIT))


def test_a_plane_gains_no_point_and_every_checkpoint_holds(monkeypatch):
    batches = fake_searches(monkeypatch, plane)
    found = table()
    latch.refine_tables(Case(), [found], log=lambda line: None)
    assert found.related == KIT and found.constrained == KIT and found.misses == []
    # the grid, then 6 + 6 axis midpoints and 4 centres, both edges
    assert [len(batch) for batch in batches] == [18, 32]


def test_a_root_along_the_related_axis_adds_related_slews_alone(monkeypatch):
    fake_searches(monkeypatch, bent)
    found = table()
    latch.refine_tables(Case(), [found], log=lambda line: None)
    assert found.constrained == KIT
    assert set(KIT) < set(found.related) and min(found.related[1:]) < 0.1e-9
    errors = latch.table_errors(found, THRESHOLDS)
    assert max(errors.values()) <= latch.REFINE_SHARE and found.misses == []


def test_the_same_root_along_the_constrained_axis_adds_constrained_slews_alone(monkeypatch):
    fake_searches(monkeypatch, lambda kind, edge, related, constrained: bent(kind, edge, constrained, related))
    found = table("setup")
    latch.refine_tables(Case(), [found], log=lambda line: None)
    assert found.related == KIT and set(KIT) < set(found.constrained)


def test_refinement_stops_after_its_passes_and_keeps_the_misses(monkeypatch):
    # a step between 0.2 and 0.21 ns of the related slew, which no number of halvings brings within the bound
    fake_searches(monkeypatch, lambda kind, edge, related, constrained: 100e-12 * (related > 0.2e-9))
    found = table()
    latch.refine_tables(Case(), [found], passes=2, log=lambda line: None)
    assert len(found.related) == 5 and found.misses and found.misses[0][0] > 1.0


# the committed check of sampled tables

def bump_at(point, size):
    """A plane with one checkpoint moved by size times the 2 ps bound on the rising edge."""
    def shape(kind, edge, related, constrained):
        value = plane(kind, edge, related, constrained)
        if edge == "rise" and math.isclose(related, point[0]) and math.isclose(constrained, point[1]):
            value += size * latch.ARC_ABS
        return value
    return shape


# the centre of the last cell, off the grid in both axes
LAST_CENTRE = ((KIT[1] + KIT[2]) / 2, (KIT[1] + KIT[2]) / 2)


@pytest.mark.parametrize("size, fails", [(0.98, False), (1.02, True)], ids=["just-inside", "just-past"])
def test_a_sampled_checkpoint_at_the_bound(monkeypatch, size, fails):
    # the plane is zero there, so the 2 ps floor of the bound is what counts
    assert plane("hold", "rise", *LAST_CENTRE) == pytest.approx(0.0, abs=1e-18)
    fake_searches(monkeypatch, bump_at(LAST_CENTRE, size))
    found = table()
    if fails:
        with pytest.raises(LatchError, match=r"hold_falling 1\.02 of the bound at slews 1e-09 s and 1e-09 s"):
            latch.check_tables(Case(), [found], sampled=True, log=lambda line: None)
    else:
        latch.check_tables(Case(), [found], sampled=True, log=lambda line: None)
        assert found.misses == []


def test_an_unsampled_table_runs_its_grid_alone(monkeypatch):
    batches = fake_searches(monkeypatch, bump_at(LAST_CENTRE, 5.0))
    latch.check_tables(Case(), [table()], sampled=False, log=lambda line: None)
    assert len(batches) == 1 and len(batches[0]) == 18


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_worse_edge_sets_a_checkpoint_in_either_order(monkeypatch, edge):
    def shape(kind, found_edge, related, constrained):
        value = plane(kind, found_edge, related, constrained)
        if found_edge == edge and math.isclose(related, LAST_CENTRE[0]) and math.isclose(constrained, LAST_CENTRE[1]):
            value += 3 * latch.ARC_ABS
        return value
    fake_searches(monkeypatch, shape)
    found = table()
    with pytest.raises(LatchError):
        latch.check_tables(Case(), [found], sampled=True, log=lambda line: None)
    assert found.misses[0] == (pytest.approx(3.0, rel=1e-6), LAST_CENTRE)


def test_misses_are_listed_worst_first_in_either_order(monkeypatch):
    low = ((KIT[0] + KIT[1]) / 2, KIT[0])
    for sizes in ((2.0, 4.0), (4.0, 2.0)):
        def shape(kind, edge, related, constrained, sizes=sizes):
            value = plane(kind, edge, related, constrained)
            for point, size in zip((low, LAST_CENTRE), sizes):
                if math.isclose(related, point[0]) and math.isclose(constrained, point[1]):
                    value += size * latch.ARC_ABS
            return value
        fake_searches(monkeypatch, shape)
        found = table()
        with pytest.raises(LatchError):
            latch.check_tables(Case(), [found], sampled=True, every=True, log=lambda line: None)
        assert [round(value, 6) for value, _ in found.misses] == [4.0, 2.0]


def test_a_sample_runs_the_corner_cells_alone(monkeypatch):
    # a miss along the first column is past the bound, but only a check of every midpoint runs it
    low = ((KIT[0] + KIT[1]) / 2, KIT[0])
    batches = fake_searches(monkeypatch, bump_at(low, 3.0))
    found = table()
    latch.check_tables(Case(), [found], sampled=True, log=lambda line: None)
    assert found.misses == [] and len(batches[-1]) == 2 * 4
    with pytest.raises(LatchError, match="3.00 of the bound"):
        latch.check_tables(Case(), [table()], sampled=True, every=True, log=lambda line: None)


# committed tables pass by pass

def test_levels_follow_the_refinement_passes():
    axis = [1e-11, 7.125e-11, 1.325e-10, 2.55e-10, 5e-10, 1e-9, 1.5e-9]
    assert latch.levels(axis, KIT) == [0, 3, 2, 1, 0, 1, 0]
    # a slew that no pass gives comes after the last pass
    assert latch.levels([1e-11, 3e-10, 5e-10, 1.5e-9], KIT) == [0, 1, 0, 0]
    assert latch.levels([1e-11, 2.55e-10, 3e-10, 5e-10, 1.5e-9], KIT) == [0, 1, 2, 0, 0]


def test_a_committed_table_is_searched_pass_by_pass_from_seeds(monkeypatch):
    seeds = {}

    def run(arc, searches, steps=latch.SEARCH_STEPS):
        for search in searches:
            seeds[(search.edge, search.related_slew, search.constrained_slew)] = search.seed
            search.high = plane(search.kind, search.edge, search.related_slew, search.constrained_slew)
        run.batches.append(len(searches))

    run.batches = []
    monkeypatch.setattr(latch, "run_searches", run)
    found = table()
    found.related = [1e-11, 1.325e-10, 2.55e-10, 5e-10, 1.5e-9]
    latch.check_tables(Case(), [found], sampled=False, log=lambda line: None)
    # the kit's nine points, then the row at 0.255 ns, then the row at 0.1325 ns, both edges
    assert run.batches == [18, 6, 6]
    assert seeds[("rise", 1e-11, 1e-11)] is None
    # a plane is exactly its interpolation, so each seed is centred on the limit
    for key in (("rise", 2.55e-10, 5e-10), ("fall", 1.325e-10, 1.5e-9)):
        low, high = seeds[key]
        assert (low + high) / 2 == pytest.approx(plane("hold", *key), abs=1e-18)
        assert high - low > 2 * latch.SEED_FLOOR


def searched_table(values):
    """A hold table on the kit's index whose searches of both edges ended at values, in ps, row by row."""
    found = table()
    for (related, constrained), value in zip(found.points(), values):
        for edge in ("rise", "fall"):
            found.searches[(edge, related, constrained)] = latch.Search("hold", edge, related, constrained, -1, 1)
            found.searches[(edge, related, constrained)].high = value * 1e-12
    return found


def test_a_seed_spans_the_spread_of_its_cell():
    found = searched_table([0, 10, 20, 40, 80, 160, 1, 2, 3])
    # the centre of the cell whose corners are 0, 10, 40 and 80 ps
    point = ((KIT[0] + KIT[1]) / 2, (KIT[0] + KIT[1]) / 2)
    low, high = latch.seed(found, "rise", point, found.related, found.constrained)
    assert (low + high) / 2 == pytest.approx(32.5e-12)
    assert (high - low) / 2 == pytest.approx(latch.SEED_FLOOR + latch.SEED_SHARE * 80e-12)


def test_a_seed_on_a_line_of_the_grid_spans_that_line_alone():
    found = searched_table([0, 200, 400, 50, 50, 50, 60, 60, 60])
    low, high = latch.seed(found, "rise", (KIT[1], 1e-9), found.related, found.constrained)
    # the 0.5 ns row is flat, so the steep 0.01 ns row below it takes no part
    assert (low + high) / 2 == pytest.approx(50e-12)
    assert (high - low) / 2 == pytest.approx(latch.SEED_FLOOR)


def test_a_pulse_miss_names_its_one_slew(monkeypatch):
    middle = (KIT[1] + KIT[2]) / 2
    fake_searches(monkeypatch, lambda kind, edge, related, constrained:
                  3e-9 + (400e-12 if math.isclose(related, middle) else 0.0))
    found = Table("pulse", f"{CELL} SLEEP_B min_pulse_width", list(KIT))
    with pytest.raises(LatchError, match=r"min_pulse_width [\d.]+ of the bound at slew 1e-09 s$"):
        latch.check_tables(Case(), [found], sampled=True, log=lambda line: None)


# the pulse width

def writes(kind, edge, related, constrained):
    # the least pulse that writes, 0.17 ns and a little more at slow slews, until the ramp's own length binds
    return 170e-12 + 0.05 * related + (5e-12 if edge == "rise" else 0.0)


def test_the_pulse_width_gains_the_slew_where_its_ramp_starts_to_bind(monkeypatch):
    fake_searches(monkeypatch, writes)
    found = Table("pulse", f"{CELL} SLEEP_B min_pulse_width", list(KIT))
    latch.refine_tables(Case(), [found], log=lambda line: None)
    assert set(KIT) < set(found.related) and found.constrained is None
    # the rising value, 175 ps + 0.05 s, meets the ramp's s / 0.6 at 0.1082 ns
    crossing = 175e-12 / (1 / 0.6 - 0.05)
    assert min(abs(slew - crossing) for slew in found.related) < 1e-15
    widths = {slew: latch.table_value(found, "width", (slew, slew), THRESHOLDS) for slew in found.related}
    assert widths[KIT[0]] == pytest.approx(175.5e-12)
    assert widths[KIT[2]] == pytest.approx(measure.ramp_duration(KIT[2], THRESHOLDS, True))


@pytest.mark.parametrize("base", [170e-12, 228e-12, 300e-12])
def test_the_pulse_width_meets_the_bound_between_its_points(monkeypatch, base):
    # 228 ps puts the corner where midpoints alone stop short of it and miss by 1.42 of the bound
    fake_searches(monkeypatch, lambda kind, edge, related, constrained: base + 0.05 * related +
                  (5e-12 if edge == "rise" else 0.0))
    found = Table("pulse", f"{CELL} SLEEP_B min_pulse_width", list(KIT))
    latch.refine_tables(Case(), [found], log=lambda line: None)
    written = [latch.table_value(found, "width", (slew, slew), THRESHOLDS) for slew in found.related]
    worst = 0.0
    for slew in np.linspace(KIT[0], KIT[-1], 2001):
        width = latch.pulse_width(base + 0.05 * slew + 5e-12, base + 0.05 * slew, slew, THRESHOLDS)
        worst = max(worst, interpolation_error(float(np.interp(slew, found.related, written)), width,
                                               latch.ARC_REL, latch.ARC_ABS))
    assert worst <= 1.0


def test_a_crossing_near_a_point_is_not_added(monkeypatch):
    # the ramp binds from 0.5 ns on, 0.2% of the interval past the crossing of the searched width
    fake_searches(monkeypatch, lambda kind, edge, related, constrained:
                  measure.ramp_duration(0.499e-9, THRESHOLDS, True))
    found = Table("pulse", f"{CELL} SLEEP_B min_pulse_width", list(KIT))
    latch.search_tables(Case(), [(found, found.points(), None)])
    assert latch.floor_crossings(found, THRESHOLDS) == []


# the grid file's constraint section

def constraint_grid(key="k", axes=None):
    entries = axes or {f"{CELL} D setup_falling": {"related_s": KIT, "constrained_s": KIT},
                       f"{CELL} D hold_falling": {"related_s": KIT, "constrained_s": KIT},
                       f"{CELL} SLEEP_B min_pulse_width": {"related_s": KIT}}
    return {"inputs": {CELL: key}, "arcs": entries}


def test_committed_tables_take_the_grid_axes():
    wider = [1e-11, 2.55e-10, 5e-10, 1.5e-9]
    grid = constraint_grid(axes={f"{CELL} D setup_falling": {"related_s": KIT, "constrained_s": wider},
                                 f"{CELL} D hold_falling": {"related_s": wider, "constrained_s": KIT},
                                 f"{CELL} SLEEP_B min_pulse_width": {"related_s": wider}})
    setup, hold, pulse = latch.committed_tables(CELL, LATCH, grid, "grid.json", "k")
    assert (setup.related, setup.constrained) == (KIT, wider)
    assert (hold.related, hold.constrained) == (wider, KIT)
    assert (pulse.related, pulse.constrained) == (wider, None)


@pytest.mark.parametrize("change, says", [
    (lambda grid: grid["arcs"].pop(f"{CELL} D hold_falling"), "hold_falling: grid.json has no entry"),
    (lambda grid: grid["inputs"].update({CELL: "other"}), "inputs changed"),
    (lambda grid: grid["arcs"][f"{CELL} D setup_falling"].update(related_s=[1e-11, 1.5e-9]), "shipped index"),
    (lambda grid: grid["arcs"][f"{CELL} SLEEP_B min_pulse_width"].update(constrained_s=KIT), "number of axes"),
    (lambda grid: grid["arcs"][f"{CELL} D hold_falling"].pop("constrained_s"), "number of axes"),
], ids=["missing", "changed-inputs", "lacks-a-shipped-slew", "pulse-with-two-axes", "hold-with-one-axis"])
def test_a_committed_constraint_entry_that_does_not_fit_fails(change, says):
    grid = json.loads(json.dumps(constraint_grid()))
    change(grid)
    with pytest.raises(GridError, match=says):
        latch.committed_tables(CELL, LATCH, grid, "grid.json", "k")


@pytest.mark.parametrize("axis, says", [
    ([1e-11, 5e-10, 5e-10 + 1e-19, 1.5e-9], "closer than 0.01 ps"),
    ([1e-11, 5e-10, 1.5e-9, 1e-3], "outside the shipped index"),
    ([5e-12, 1e-11, 5e-10, 1.5e-9], "outside the shipped index"),
], ids=["near-repeat", "beyond-the-last", "before-the-first"])
def test_a_committed_axis_that_refinement_never_writes_fails(axis, says):
    grid = json.loads(json.dumps(constraint_grid()))
    grid["arcs"][f"{CELL} D setup_falling"]["constrained_s"] = axis
    with pytest.raises(GridError, match=says):
        latch.committed_tables(CELL, LATCH, grid, "grid.json", "k")


def test_levels_of_an_axis_that_repeats_a_slew_fail():
    with pytest.raises(LatchError, match="repeats a slew"):
        latch.levels([1e-11, 5e-10, 5e-10, 1.5e-9], KIT)


NLDM = {"inputs": {"c": "k"}, "arcs": {"a": {"slews_s": [1e-11, 2e-11], "loads_f": [1e-15, 2e-15]}}}


@pytest.mark.parametrize("axes", [
    {"constrained_s": [1e-11, 2e-11]},
    {"related_s": [1e-11, 2e-11], "loads_f": [1e-15, 2e-15]},
    {"related_s": [2e-11, 1e-11]},
    {"related_s": [1e-11, 2e-11], "constrained_s": [1e-11]},
    {"related_s": [1e-11, float("nan")]},
    [1e-11, 2e-11],
], ids=["no-related", "stray-axis", "falling", "one-constrained", "nan", "bare-list"])
def test_a_garbled_constraint_section_fails(tmp_path, axes):
    path = tmp_path / "grid.json"
    path.write_text(json.dumps({"nldm": NLDM, "constraints": {"inputs": {"c": "k"}, "arcs": {"c D x": axes}}}))
    with pytest.raises(GridError, match="constraints"):
        grids.read(path, ("nldm", "constraints"))


def test_a_grid_file_without_a_constraint_section_fails_and_one_without_a_latch_reads(tmp_path):
    path = tmp_path / "grid.json"
    path.write_text(json.dumps({"nldm": NLDM}))
    with pytest.raises(GridError, match="constraints"):
        grids.read(path, ("nldm", "constraints"))
    path.write_text(json.dumps({"nldm": NLDM, "constraints": {"inputs": {}, "arcs": {}}}))
    assert grids.read(path, ("nldm", "constraints"))["constraints"]["arcs"] == {}
