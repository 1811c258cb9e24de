import copy
from dataclasses import replace

import numpy as np
import pytest

from bremlim.inputs import kit, netlist
from bremlim.sim import measure, spice
from bremlim.timing import characterise, latch
from bremlim.timing.latch import LatchError, Search

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CORNER = "tt_025C_1v80"
VDD = 1.8
THRESHOLDS = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)


# searches on a made-up cell that works from a given offset on

def searches_to(limit, low=-1e-9, high=1e-9, steps=10):
    search = Search("setup", "rise", 1e-11, 1e-11, low, high)
    latch.bisect([search], lambda batch, offsets: [offset >= limit for offset in offsets], steps)
    return search


def test_bisection_finds_a_limit_just_inside_its_interval():
    for limit in (0.999e-9, -0.999e-9, 0.123e-9):
        search = searches_to(limit)
        assert limit <= search.high <= limit + 2e-9 / 2 ** 10
        assert search.low < limit
        assert len(search.steps) == 12


@pytest.mark.parametrize("limit, says", [(1.001e-9, "fails at 1000 ps"), (-1.001e-9, "works at -1000 ps")],
                         ids=["above-the-upper-end", "below-the-lower-end"])
def test_bisection_fails_on_a_limit_just_outside_its_interval(limit, says):
    with pytest.raises(LatchError, match=f"does not bracket the limit.*{says}"):
        searches_to(limit)


def seeded_to(limit, seed, steps=10):
    search = Search("hold", "rise", 1e-11, 1e-11, -1e-9, 1e-9, seed=seed)
    latch.bisect([search], lambda batch, offsets: [offset >= limit for offset in offsets], steps)
    return search


def test_a_seeded_search_ends_as_narrow_in_fewer_runs():
    limit = 0.123e-9
    wide, seeded = searches_to(limit), seeded_to(limit, (0.1e-9, 0.15e-9))
    assert seeded.low < limit <= seeded.high and seeded.high - seeded.low <= 2e-9 / 2 ** 10
    # the upper end, the seed's two ends and five halvings of its 50 ps
    assert len(seeded.steps) == 8 < len(wide.steps)


@pytest.mark.parametrize("seed", [(0.1231e-9, 0.2e-9), (0.05e-9, 0.1229e-9)],
                         ids=["limit-just-below-the-seed", "limit-just-above-the-seed"])
def test_a_seed_that_misses_the_limit_falls_back_to_the_interval(seed):
    search = seeded_to(0.123e-9, seed)
    assert search.low < 0.123e-9 <= search.high and search.high - search.low <= 2e-9 / 2 ** 10
    if seed[0] > 0.123e-9:
        assert (-1e-9, False) in search.steps
    else:
        assert (seed[0], False) in search.steps and (seed[1], False) in search.steps


@pytest.mark.parametrize("limit, says", [(1.001e-9, "fails at 1000 ps, its upper end"),
                                         (-1.001e-9, "works at -1000 ps, its lower end")],
                         ids=["above-the-upper-end", "below-the-lower-end"])
def test_a_seeded_search_fails_on_a_limit_outside_its_interval(limit, says):
    with pytest.raises(LatchError, match=f"does not bracket the limit.*{says}"):
        seeded_to(limit, (-0.5e-9, 0.5e-9))


def test_bisection_runs_the_upper_ends_first():
    seen = []

    def judge_all(batch, offsets):
        seen.append(list(offsets))
        return [offset >= 0.3e-9 for offset in offsets]

    searches = [Search("setup", "rise", 1e-11, 1e-11, -1e-9, 1e-9), Search("hold", "fall", 1e-11, 1e-11, -2e-9, 2e-9)]
    latch.bisect(searches, judge_all, steps=3)
    assert seen[0] == [1e-9, 2e-9] and seen[1] == [-1e-9, -2e-9] and len(seen) == 5


# the write-phase check and the judges on made-up records

TIME = np.linspace(0.0, 4e-9, 4001)


@pytest.mark.parametrize("stored, volts, passes", [
    (1, 0.9 * VDD + 1e-3, True), (1, 0.9 * VDD - 1e-3, False),
    (0, 0.1 * VDD - 1e-3, True), (0, 0.1 * VDD + 1e-3, False)],
    ids=["one-just-inside", "one-just-past", "zero-just-inside", "zero-just-past"])
def test_rail_check_at_its_limit(stored, volts, passes):
    vq = np.full_like(TIME, volts)
    if passes:
        assert latch.check_rail("case", TIME, vq, 1e-9, stored, VDD) == pytest.approx(volts)
    else:
        with pytest.raises(LatchError, match=f"stored value {stored} puts it at {VDD * stored:g} V"):
            latch.check_rail("case", TIME, vq, 1e-9, stored, VDD)


class Case:
    """Enough of a latch arc for the judges."""

    def __init__(self):
        self.setup = type("Setup", (), {"vdd": VDD, "thresholds": THRESHOLDS, "cell": "case",
                                        "supplies": {"VPWR": VDD, "VGND": 0.0}})()
        self.latch = latch.Latch("D", "SLEEP_B", "Q", ("IQ", "IQ_N"), (1e-11,), (1e-11,), 0.1)


def ramp_record(data_rise_at, q_rise_at, q_top=VDD):
    """D rising through 50% at data_rise_at and Q rising through 50% at q_rise_at, each a 20 ps ramp."""
    vd = np.clip((TIME - data_rise_at) / 20e-12 + 0.5, 0, 1) * VDD
    vq = np.clip((TIME - q_rise_at) / 20e-12 + 0.5, 0, 1) * q_top
    return {"time": TIME, "v(d)": vd, "v(q)": vq}


@pytest.mark.parametrize("delay, works", [(109.9e-12, True), (110.1e-12, False)],
                         ids=["growth-just-inside", "growth-just-past"])
def test_setup_judge_at_the_degrade_limit(delay, works):
    case = Case()
    search = Search("setup", "rise", 1e-11, 1e-11, -1e-9, 1e-9, reference=100e-12)
    run = latch.Run({}, [], 1e-15, TIME[-1], 1e-12, {"check": 0.5e-9, "stored": 0})
    assert latch.judge(case, search, run, ramp_record(1e-9, 1e-9 + delay))[0] is works


def test_setup_judge_fails_where_q_never_takes_the_value():
    case = Case()
    search = Search("setup", "rise", 1e-11, 1e-11, -1e-9, 1e-9, reference=100e-12)
    run = latch.Run({}, [], 1e-15, TIME[-1], 1e-12, {"check": 0.5e-9, "stored": 0})
    assert latch.judge(case, search, run, ramp_record(1e-9, 1.1e-9, q_top=0.85 * VDD)) == (False, float("inf"))


@pytest.mark.parametrize("bump, works", [(0.099, True), (0.101, False)],
                         ids=["disturbance-just-inside", "disturbance-just-past"])
def test_hold_judge_at_the_disturbance_limit(bump, works):
    case = Case()
    search = Search("hold", "rise", 1e-11, 1e-11, -1e-9, 1e-9)
    vq = np.where((TIME > 2e-9) & (TIME < 2.1e-9), bump * VDD, 0.0)
    run = latch.Run({}, [], 1e-15, TIME[-1], 1e-12, {"check": 0.5e-9, "stored": 0})
    assert latch.judge(case, search, run, {"time": TIME, "v(q)": vq}) == (works, pytest.approx(bump))


HOLD = np.linspace(0.0, 1e-3, 101)


def held(vpwr_end, vpwr_middle=-5e-12):
    """A stored Q of 1 held for 1 ms, with VPWR's current running from vpwr_middle at 0.5 ms to vpwr_end."""
    vpwr = np.where(HOLD < 0.5e-3, vpwr_middle, vpwr_middle + (vpwr_end - vpwr_middle) * (HOLD - 0.5e-3) / 0.5e-3)
    return {"time": HOLD, "v(q)": np.full_like(HOLD, VDD), "i(v_vpwr)": vpwr, "i(v_vgnd)": -vpwr}


@pytest.mark.parametrize("end, steady", [(-5.049e-12, True), (-5.051e-12, False), (-4.951e-12, True),
                                         (-4.949e-12, False)],
                         ids=["up-just-inside", "up-just-past", "down-just-inside", "down-just-past"])
def test_leakage_must_be_still_over_the_last_half_of_the_hold(end, steady):
    run = latch.Run({}, [], 1e-15, 1e-3, 2e-5, {"state": {"D": 1, "SLEEP_B": 0, "Q": 1}})
    if steady:
        assert latch.leakage_power(Case(), run, held(end)) == pytest.approx(-end * VDD)
    else:
        with pytest.raises(LatchError, match="VPWR current .* moves"):
            latch.leakage_power(Case(), run, held(end))


def test_leakage_into_a_supply_fails():
    run = latch.Run({}, [], 1e-15, 1e-3, 2e-5, {"state": {"D": 1, "SLEEP_B": 0, "Q": 1}})
    with pytest.raises(LatchError, match="VPWR takes .* where it must supply"):
        latch.leakage_power(Case(), run, held(5e-12, 5e-12))


@pytest.mark.parametrize("one, zero", [(0.06e-9, 0.17e-9), (0.17e-9, 0.06e-9)], ids=["zero-wider", "one-wider"])
def test_pulse_width_takes_the_wider_value_in_either_order(one, zero):
    assert latch.pulse_width(one, zero, 1e-11, THRESHOLDS) == pytest.approx(0.17e-9)


def test_pulse_width_is_never_shorter_than_its_edges():
    # a 0.5 ns slew between 20% and 80% is a ramp of 0.8333 ns
    assert latch.pulse_width(0.40e-9, 0.38e-9, 0.5e-9, THRESHOLDS) == pytest.approx(0.5e-9 / 0.6)
    assert latch.pulse_width(0.90e-9, 0.38e-9, 0.5e-9, THRESHOLDS) == pytest.approx(0.90e-9)


def test_a_short_pulse_reaches_only_part_of_the_swing():
    edges = [latch.Edge("G", 1e-9, True, 0.6e-9), latch.Edge("G", 1.5e-9, False, 0.6e-9)]
    points = latch.corners(0, edges, THRESHOLDS)
    # ramps of 1 ns, half a ramp apart: up to half the swing, flat, and down
    assert [level for _, level in points] == pytest.approx([0, 0, 0.5, 0.5, 0])
    assert [time for time, _ in points] == pytest.approx([0, 0.5e-9, 1e-9, 1.5e-9, 2e-9])


def test_an_edge_before_the_run_starts_fails():
    with pytest.raises(LatchError, match="starts before the run"):
        latch.corners(0, [latch.Edge("G", 0.2e-9, True, 0.6e-9)], THRESHOLDS)


# the shipped cell

@pytest.fixture(scope="module")
def shipped(tmp_path_factory):
    found = kit.find_kit("sky130A")
    return found, kit.read_cell(found.liberty(CORNER), CELL, cache_dir=tmp_path_factory.mktemp("kit"))


def test_latch_pins_and_indices_of_the_shipped_cell(shipped):
    found = latch.latch_of(shipped[1])
    assert (found.data, found.enable, found.output, found.names) == ("D", "SLEEP_B", "Q", ("IQ", "IQ_N"))
    assert found.slews == pytest.approx((1e-11, 5e-10, 1.5e-9))
    assert found.degrade == pytest.approx(0.1)


@pytest.mark.parametrize("garble, says", [
    (lambda cell: cell.pop("sequential"), "has no latch group"),
    (lambda cell: cell["sequential"].update(enable="!SLEEP_B"), "must each be a pin"),
    (lambda cell: cell["pins"]["D"]["timing"].pop(0), "no setup_falling group"),
    (lambda cell: cell["pins"]["D"]["timing"][0].pop("violation_delay_degrade_pct"), "violation_delay_degrade_pct"),
], ids=["no-latch", "inverted-enable", "no-setup", "no-degrade"])
def test_a_garbled_latch_cell_fails(shipped, garble, says):
    cell = copy.deepcopy(shipped[1])
    garble(cell)
    with pytest.raises(LatchError, match=says):
        latch.latch_of(cell)


# real runs of the plain netlist

@pytest.fixture(scope="module")
def arcs(shipped, tmp_path_factory):
    found, cell = shipped
    folder = tmp_path_factory.mktemp("latch")
    header = kit.read_header(found.liberty(CORNER), cache_dir=folder / "kit")
    path = netlist.plain(found, CELL, folder / "netlists")
    conditions = header["operating_conditions"]
    setup = characterise.cell_setup(found, header, cell, CELL, "plain", CORNER, path, "tt",
                                    conditions["temperature"], conditions["voltage"])
    return latch.make_arcs(setup, cell)


def test_both_opening_edges_are_measured(arcs):
    enable = arcs[1]
    point = (enable.slews[0], enable.loads[0])
    characterise._run_points([(enable, [point])])
    figures = enable.results[point]
    # the kit's plain-netlist order: Q rises after the enable in about a tenth of a nanosecond, falls later
    assert 50e-12 < figures["rise"]["delay"] < 300e-12 and 50e-12 < figures["fall"]["delay"] < 400e-12
    assert figures["rise"]["charge"] > 0 and figures["fall"]["charge"] > 0


def wrong_rail_run(enable, stored):
    """The enable run with its write phase undone for one stored value."""
    run = latch.enable_run(enable, enable.slews[0], enable.loads[0])
    if stored == 1:
        # D starts low, so the latch holds 0 where the first opening edge needs 1
        return replace(run, levels=dict(run.levels, D=0))
    # D rises before the second closing edge, so the latch takes 1 where the second opening edge needs 0
    edges = list(run.edges)
    closing = edges[3]
    edges[4] = replace(edges[4], time=closing.time - 0.5e-9)
    return replace(run, edges=edges)


@pytest.mark.parametrize("stored", [1, 0])
def test_a_run_with_q_at_the_wrong_rail_fails(arcs, stored):
    enable = arcs[1]
    deck = latch.deck(enable.setup, enable.latch, "wrong_rail", [wrong_rail_run(enable, stored)])
    data = spice.run(deck)["run000.dat"]
    with pytest.raises(LatchError, match=rf"Q is at [\d.]+ V .* stored value {stored} puts it at {VDD * stored:g} V"):
        latch.measure_enable(enable, data, enable.slews[0], enable.loads[0])


def test_hold_without_an_output_edge_and_setup_of_the_other_sign(arcs):
    transparent = arcs[0]
    slew = transparent.latch.slews[0]
    searches = [Search(kind, "fall", slew, slew, *latch.search_interval(transparent.latch, transparent.setup.thresholds,
                                                                        slew, slew)) for kind in ("hold", "setup")]
    hold, setup = latch.run_searches(transparent, searches, steps=10)
    assert hold < 0 < setup

    # a second run at each limit works, and one 5 ps short of it fails; where hold is met Q stays put
    checks = [(search, offset) for search in searches for offset in (search.high, search.high - 5e-12)]
    runs = [latch.constraint_run(transparent, search, offset) for search, offset in checks]
    records = latch.run_decks(transparent.setup, transparent.latch, "second", runs, chunk=1)
    verdicts = [latch.judge(transparent, search, run, data) for (search, _), run, data in zip(checks, runs, records)]
    assert [works for works, _ in verdicts] == [True, False, True, False]
    assert verdicts[0][1] <= latch.DISTURBANCE
    vq = records[0]["v(q)"]
    assert vq.min() > 0.5 * VDD


def test_leakage_of_both_stored_values_at_d_low(arcs):
    transparent = arcs[0]
    states = [(0, 0, 0), (0, 0, 1)]
    runs = [latch.leakage_run(transparent, *state) for state in states]
    records = latch.run_decks(transparent.setup, transparent.latch, "leakage", runs)
    powers = [latch.leakage_power(transparent, run, data) for run, data in zip(runs, records)]
    assert records[0]["v(q)"][-1] < 0.1 * VDD and records[1]["v(q)"][-1] > 0.9 * VDD
    assert all(1e-12 < power < 1e-9 for power in powers)
    # the Q-low state leaks more from VPWR, as in the kit
    vpwr = [-data["i(v_vpwr)"][-1] for data in records]
    assert vpwr[0] > 1.2 * vpwr[1]


def test_leakage_of_a_state_not_written_fails(arcs):
    transparent = arcs[0]
    run = latch.leakage_run(transparent, 0, 0, 1)
    # D never rises, so the latch closes on 0 where the state needs 1
    run = replace(run, edges=[edge for edge in run.edges if edge.pin != "D"] +
                  [replace(edge, rising=False) for edge in run.edges if edge.pin == "D"])
    data = latch.run_decks(transparent.setup, transparent.latch, "leakage", [run])[0]
    with pytest.raises(LatchError, match="stored value 1"):
        latch.leakage_power(transparent, run, data)


# energy from the held state

def test_an_edge_from_the_level_it_ends_at_fails(arcs):
    transparent = arcs[0]
    with pytest.raises(LatchError, match="cannot rise from 1"):
        latch.held_edge_run(transparent, {"D": 1, "SLEEP_B": 0, "Q": 0}, "D", True, 1e-11, 5e-16, 1e-8)


def test_held_runs_carry_a_step_guide_at_their_edge(arcs):
    transparent = arcs[0]
    run = latch.held_edge_run(transparent, {"D": 0, "SLEEP_B": 0, "Q": 0}, "D", True, 1e-11, 5e-16, 1e-8)
    assert run.marks["guide"] == run.marks["start"] > latch.LEAKAGE_HOLD - 1e-10
    deck = latch.deck(transparent.setup, transparent.latch, "held", [run])
    assert f"alterparam guide_t={run.marks['start']:.12e}" in deck.text
    assert deck.text.count("*1e-12} 0") == latch.GUIDE_CORNERS
    unguided = latch.leakage_run(transparent, 0, 0, 0)
    with pytest.raises(LatchError, match="step guide"):
        latch.deck(transparent.setup, transparent.latch, "held", [run, replace(unguided, edges=run.edges)])


def test_held_energy_of_a_stored_state_at_the_wrong_rail_fails(arcs):
    transparent = arcs[0]
    run = latch.held_edge_run(transparent, {"D": 0, "SLEEP_B": 0, "Q": 0}, "D", True, 1e-11, 5e-16, 1e-8)
    # the record of a run whose Q sits at 1 V where the state stores 0
    time = np.linspace(0.0, run.stop, 50)
    data = {"time": time, "v(q)": np.full_like(time, 1.0), "i(v_vpwr)": np.zeros_like(time),
            "i(v_vpb)": np.zeros_like(time), "i(v_vgnd)": np.zeros_like(time), "i(v_vnb)": np.zeros_like(time)}
    with pytest.raises(LatchError, match="stored value 0"):
        latch.held_energy(transparent, run, data, (0.0, 1e-8), False)
