import math

import numpy as np
import pytest

from bremlim.em import access, limits as em_limits
from bremlim.em.access import AccessError, Position
from bremlim.peec.geometry import Bar, Strap

from test_strap import tee  # noqa: F401  (the fixture)

TIME = np.linspace(0.0, 2e-9, 2001)
PULSE = np.where((TIME >= 0.5e-9) & (TIME < 1.5e-9), 1.0, 0.0)


def row(position, *profile, centre=False):
    return Position(position, profile[0], "li1", "bar", centre, tuple(profile))


# the pick

@pytest.mark.parametrize("order", [0, 1])
def test_least_rate_wins_in_either_order(order):
    rows = [row((0, 0), 3e8, 5e8, centre=True), row((1, 0), 2e8, 9e8)]
    if order:
        rows.reverse()
    assert access.least(rows).position == (1, 0)


@pytest.mark.parametrize("order", [0, 1])
def test_end_track_below_the_centre_is_picked(order):
    rows = [row((0, 0), 3e8, centre=True), row((0, 1), 3e8 * (1 - 1e-3)), row((0, 2), 3e8 * (1 + 1e-3))]
    if order:
        rows.reverse()
    chosen = access.least(rows)
    assert chosen.position == (0, 1) and not chosen.centre


@pytest.mark.parametrize("order", [0, 1])
def test_tied_least_rate_goes_to_the_next_conductor(order):
    # the least rates differ by round-off only; the second conductor decides
    rows = [row((0, 0), 3e8, 6e8), row((1, 0), 3e8 * (1 + 1e-12), 4e8)]
    if order:
        rows.reverse()
    assert access.least(rows).position == (1, 0)


@pytest.mark.parametrize("order", [0, 1])
def test_equal_rows_go_to_the_fixed_order(order):
    rows = [row((2070, 850), 3e8, 4e8), row((2020, 910), 3e8, 4e8), row((2020, 1335), 3e8, 4e8)]
    if order:
        rows.reverse()
    assert access.least(rows).position == (2020, 910)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("share, tied", [(0.5, True), (0.99, True), (1.01, False), (2.0, False)])
def test_tie_tolerance_either_side(order, share, tied):
    # the later position in the fixed order is lower by share of the tolerance
    rows = [row((0, 0), 3e8, 5e8), row((1, 0), 3e8 * (1 - share * access.TIE), 5e8)]
    if order:
        rows.reverse()
    assert access.least(rows).position == ((0, 0) if tied else (1, 0))


def test_a_profile_that_ends_counts_as_infinite():
    rows = [row((0, 0), 3e8, 5e8), row((1, 0), 3e8, 5e8, 7e8)]
    assert access.least(rows).position == (1, 0)
    assert access.least(rows[::-1]).position == (1, 0)


PROFILES = {(2070, 850): (2.022e10, 2.495e10, 2.497e10, 3.618e10), (2020, 910): (2.022e10, 2.495e10, 2.497e10, 3.618e10),
            (2020, 1335): (2.022e10, 2.495e10, 2.497e10, 3.618e10), (1870, 540): (2.022e10, 2.497e10, 3.618e10, 3.734e10),
            (2070, 2210): (2.022e10, 2.495e10, 3.195e10, 3.618e10), (1650, 540): (2.025e10, 2.1e10, 2.2e10, 2.3e10)}


@pytest.mark.parametrize("seed", range(6))
@pytest.mark.parametrize("order", [0, 1])
def test_pick_survives_round_off(seed, order):
    """Every rate moved by a relative 1e-9 up or down, in both orders of the positions."""
    generator = np.random.default_rng(seed)
    rows = []
    for position, profile in PROFILES.items():
        signs = generator.choice([-1.0, 1.0], size=len(profile))
        rows.append(row(position, *(rate * (1 + 1e-9 * sign) for rate, sign in zip(profile, signs))))
    if order:
        rows.reverse()
    # three positions tie on every rank; the fixed order takes the least x, then the least y
    assert access.least(rows).position == (2020, 910)


def test_a_position_listed_twice_fails():
    with pytest.raises(AccessError, match="twice"):
        access.least([row((0, 0), 3e8), row((0, 0), 4e8)])


@pytest.mark.parametrize("rows", [[], [row((0, 0), math.nan)], [row((0, 0), 1e8), row((1, 0), -1.0)],
                                  [Position((0, 0), 1e8, "li1", "bar", False, ())]],
                         ids=["none", "nan", "negative", "no-profile"])
def test_garbled_rows_fail(rows):
    with pytest.raises(AccessError):
        access.least(rows)


# DC split

def test_dc_shares_by_hand_and_against_the_filament_solve(tee):  # noqa: F811
    strap, system = tee
    shares = access.dc_shares(strap)
    names = [bar.name for bar in strap.bars]
    # p0 feeds a and its equal twin e in parallel, p1 feeds c; both leave through b
    expected = {"a": [0.5, 0.0], "b": [1.0, 1.0], "c": [0.0, 1.0], "e": [0.5, 0.0]}
    for name, values in expected.items():
        assert shares[names.index(name)] == pytest.approx(values, abs=1e-9), name
    for port in range(2):
        drive = np.eye(2)[port]
        filament = system.filament_currents(1e3, drive).real
        per_bar = np.bincount(system.filaments.bar, weights=filament, minlength=len(names))
        assert per_bar == pytest.approx(shares[:, port], abs=1e-6)


def test_bar_conductors_by_hand(tee):  # noqa: F811
    strap, _ = tee
    shares = access.dc_shares(strap)
    # rise: 1 mA from p0 for 1 ns; fall: 2 mA into p1 for 1 ns
    edges = {"rise": (TIME, np.column_stack([1e-3 * PULSE, 0 * PULSE])),
             "fall": (TIME, np.column_stack([0 * PULSE, -2e-3 * PULSE]))}
    found = {conductor.name: conductor for conductor in access.bar_conductors(strap, shares, edges)}
    assert found["a"].q_rise == pytest.approx(0.5e-12, rel=2e-3) and found["a"].q_fall == 0.0
    assert found["b"].q_fall == pytest.approx(2e-12, rel=2e-3)
    assert found["b"].s_rise == pytest.approx(1e-6 * 1e-9, rel=2e-3)
    assert found["c"].s_fall == pytest.approx(4e-6 * 1e-9, rel=2e-3)
    assert found["b"].peak == pytest.approx(2e-3) and found["b"].width_um == 0.34
    with pytest.raises(AccessError):
        access.bar_conductors(strap, shares, {"rise": (TIME, np.column_stack([PULSE])), "fall": edges["fall"]})


@pytest.mark.parametrize("order", [0, 1])
def test_screen_picks_the_narrow_bar_position(tee, order):  # noqa: F811
    """Bar b carries both drains; it is narrow with the via at the end and wide at the centre."""
    strap, _ = tee
    positions = [(0, 0), (1, 1)]
    if order:
        positions.reverse()

    def build(position):
        width = 0.34 if position == (0, 0) else 0.17
        bars = [Bar(bar.name, bar.start, bar.end, bar.layer, width if bar.name == "b" else bar.width,
                    bar.thickness, bar.conductivity, bar.width_dir) for bar in strap.bars]
        return Strap(strap.name, strap.nodes, bars, strap.ports, strap.subdivision, strap.frequencies, strap.equiv)

    edges = {"rise": (TIME, np.column_stack([1e-4 * PULSE, 0 * PULSE])),
             "fall": (TIME, np.column_stack([0 * PULSE, -1e-4 * PULSE]))}
    limits = em_limits.load_limits()
    rows, chosen = access.screen(positions, {(0, 0)}, build, [(edges, (1e-9, 1e-9))], limits, 25.0)
    assert chosen.position == (1, 1) and not chosen.centre
    assert chosen.conductor == "b"
    by_position = {entry.position: entry for entry in rows}
    assert by_position[(0, 0)].centre and by_position[(0, 0)].rate > chosen.rate


# negligible conductors

def conductor(name, charge):
    return em_limits.Conductor("li1", name, charge / 2, charge / 2, charge ** 2 / 2e-10, charge ** 2 / 2e-10, charge / 1e-10,
                        0.17)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("share, kept", [(0.5, False), (0.99, False), (1.01, True), (2.0, True)])
def test_negligible_share_either_side(order, share, kept):
    conductors = [conductor("spine", 1e-13), conductor("stub", share * access.NEGLIGIBLE * 1e-13)]
    if order:
        conductors.reverse()
    names = {found.name for found in access.carrying(conductors)}
    assert names == ({"spine", "stub"} if kept else {"spine"})


@pytest.mark.parametrize("charges", [[1e-13, math.nan], [1e-13, -1e-20], [0.0, 0.0], []],
                         ids=["nan", "negative", "none-carries", "empty"])
def test_garbled_charges_fail(charges):
    with pytest.raises(AccessError):
        access.carrying([conductor(f"bar{k}", charge) for k, charge in enumerate(charges)])


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("stubs, expected", [((1e-28, 3e-27), (2020, 910)), ((5e-19, 2.5e-19), (2070, 850))],
                         ids=["below-the-share", "above-the-share"])
def test_positions_differing_in_one_stub(monkeypatch, order, stubs, expected):
    """Two positions alike but for one stub: below the negligible share they tie and the fixed order
    decides, above it the stub with more charge and so the lower rate decides."""
    common = [conductor("spine", 1e-13), conductor("finger", 0.4e-13)]
    lists = {(2070, 850): common + [conductor("stub", stubs[0])], (2020, 910): common + [conductor("stub", stubs[1])]}
    monkeypatch.setattr(access, "dc_shares", lambda geometry: None)
    monkeypatch.setattr(access, "bar_conductors", lambda geometry, shares, edges: lists[geometry])
    positions = list(lists)[::-1] if order else list(lists)
    rows, chosen = access.screen(positions, set(), lambda position: position, [({}, (1e-9, 1e-9))],
                                 em_limits.load_limits(), 25.0)
    assert chosen.position == expected
    assert (len({entry.profile for entry in rows}) == 1) == (expected == (2020, 910))
