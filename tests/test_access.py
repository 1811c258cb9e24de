import math

import numpy as np
import pytest

from bremlim import access, em
from bremlim.access import AccessError, Position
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
    rows = [row((0, 0), 3e8, centre=True), row((0, 1), 3e8 * (1 - 1e-6)), row((0, 2), 3e8 * (1 + 1e-6))]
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


def test_equal_rows_keep_the_first():
    rows = [row((0, 0), 3e8, 4e8), row((1, 0), 3e8, 4e8)]
    assert access.least(rows).position == (0, 0)
    assert access.least(rows[::-1]).position == (1, 0)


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
    limits = em.load_limits()
    rows, chosen = access.screen(positions, {(0, 0)}, build, [(edges, (1e-9, 1e-9))], limits, 25.0)
    assert chosen.position == (1, 1) and not chosen.centre
    assert chosen.conductor == "b"
    by_position = {entry.position: entry for entry in rows}
    assert by_position[(0, 0)].centre and by_position[(0, 0)].rate > chosen.rate
