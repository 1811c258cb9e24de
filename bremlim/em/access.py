"""Pin access by allowed toggle rate: every legal via position, judged on the drain currents of real runs."""

import math
from dataclasses import dataclass

import numpy as np

from . import limits as em_limits
from ..peec import filaments as filament_cut
from ..errors import BremlimError


# Rates within a millionth of each other are equal. Round-off between machines moves a conductor's rate
# by about 1e-12, and no EM figure means anything at 1e-6.
TIE = 1e-6

# A conductor whose charge per toggle is below this share of the largest one's carries round-off only
# (inputiso1p_1 has bars at 1e-28 C against 1e-13 C), and it takes no part in the ranking.
NEGLIGIBLE = 1e-6


class AccessError(BremlimError, RuntimeError):
    pass


@dataclass
class Position:
    """A via position, its least rate with what sets it, and every conductor's rate, lowest first."""
    position: tuple
    rate: float
    layer: str
    conductor: str
    centre: bool
    profile: tuple = ()


def dc_shares(geometry):
    """(bars x drain ports) current in each bar, start to end, per ampere into each drain port.

    A nodal solve of the bars' DC conductances with the pin node held at 0 V. Only the drain ports are
    driven, so every drain's charge reaches the pin and none stays on the strap's own capacitance.
    """
    index = geometry.electrical_nodes()
    count = max(index.values()) + 1
    filaments = filament_cut.cut(geometry)
    conductance = np.bincount(filaments.bar, weights=1.0 / filaments.resistance, minlength=len(geometry.bars))
    ends = [(index[bar.start], index[bar.end]) for bar in geometry.bars]
    matrix = np.zeros((count, count))
    for g, (a, b) in zip(conductance, ends):
        matrix[a, a] += g
        matrix[b, b] += g
        matrix[a, b] -= g
        matrix[b, a] -= g
    pin = index[geometry.ports[0].minus]
    free = [node for node in range(count) if node != pin]
    drive = np.zeros((count, len(geometry.ports)))
    for k, port in enumerate(geometry.ports):
        drive[index[port.plus], k] = 1.0
    voltage = np.zeros((count, len(geometry.ports)))
    try:
        voltage[free] = np.linalg.solve(matrix[np.ix_(free, free)], drive[free])
    except np.linalg.LinAlgError:
        raise AccessError(f"strap {geometry.name} has a part with no path to the pin") from None
    return np.array([g * (voltage[a] - voltage[b]) for g, (a, b) in zip(conductance, ends)])


def bar_conductors(geometry, shares, edges):
    """Per-toggle figures of every bar and cut, the drain currents of each edge split by shares.

    edges maps rise and fall to (time, drain currents), one column a drain port.
    """
    figures = {}
    for edge, (time, currents) in edges.items():
        if currents.shape[1] != shares.shape[1]:
            raise AccessError(f"{currents.shape[1]} drain currents for {shares.shape[1]} drain ports")
        flowing = currents @ shares.T
        figures[edge] = (np.trapezoid(np.abs(flowing), time, axis=0), np.trapezoid(flowing ** 2, time, axis=0),
                         np.abs(flowing).max(axis=0))
    rise, fall = figures["rise"], figures["fall"]
    return [em_limits.Conductor(bar.layer, bar.name, float(rise[0][k]), float(fall[0][k]), float(rise[1][k]),
                         float(fall[1][k]), float(max(rise[2][k], fall[2][k])),
                         None if em_limits.is_cut(bar.layer) else bar.width)
            for k, bar in enumerate(geometry.bars)]


def order(position):
    """The fixed order that breaks a tie: least x, then least y."""
    return tuple(position)


def least(rows, tie=TIE):
    """The row with the lowest allowed rate, the next conductors' rates breaking ties.

    The rows are narrowed rank by rank. At each rank of the profiles only the rows within tie of the
    lowest rate there stay, and a row whose profile has ended counts as infinite. Where rows remain after
    the last rank, the first in the fixed order of positions wins, so the pick depends neither on the
    order of the rows nor on round-off. Where one bar carries the same current from every position, as
    a finger group's bar does, the least rates tie and the next-lowest conductors decide.
    """
    if not rows:
        raise AccessError("no via position to pick from")
    for row in rows:
        if not row.profile or any(not math.isfinite(rate) or rate < 0 for rate in row.profile):
            raise AccessError(f"via position {row.position} has rates {row.profile}")
    positions = [row.position for row in rows]
    if len(set(positions)) != len(positions):
        raise AccessError("a via position is listed twice")
    standing = sorted(rows, key=lambda row: order(row.position))
    for rank in range(max(len(row.profile) for row in rows)):
        rates = [row.profile[rank] if rank < len(row.profile) else math.inf for row in standing]
        lowest = min(rates)
        if math.isinf(lowest):
            break
        standing = [row for row, rate in zip(standing, rates) if rate <= lowest * (1 + tie)]
        if len(standing) == 1:
            break
    return standing[0]


def carrying(conductors, negligible=NEGLIGIBLE):
    """The conductors whose charge per toggle is at least the negligible share of the largest one's."""
    charges = [conductor.q_rise + conductor.q_fall for conductor in conductors]
    if not charges or not all(math.isfinite(charge) and charge >= 0 for charge in charges):
        raise AccessError(f"conductor charges {charges} cannot be ranked")
    largest = max(charges)
    if largest <= 0:
        raise AccessError("no conductor carries charge")
    return [conductor for conductor, charge in zip(conductors, charges) if charge >= negligible * largest]


def screen(positions, centres, build, runs, limits, corner_c):
    """Each position's rates over bars, cuts and runs, and the position with the lowest.

    build(position) gives the strap geometry with the via there; runs holds, for each reference point,
    its rise and fall drain currents and its windows.
    """
    judged = limits.at(corner_c)
    rows = []
    for position in positions:
        geometry = build(position)
        shares = dc_shares(geometry)
        found, rates = None, {}
        for edges, windows in runs:
            conductors = bar_conductors(geometry, shares, edges)
            pin = em_limits.pin_rate(conductors, limits, corner_c, windows)
            if found is None or pin.rate < found.rate:
                found = pin
            for conductor in carrying(conductors):
                rate = em_limits.conductor_rate(conductor, judged.layer(conductor.layer)).rate
                rates[conductor.name] = min(rate, rates.get(conductor.name, math.inf))
        if found is None:
            raise AccessError("no reference run to judge the via positions on")
        rows.append(Position(tuple(position), found.rate, found.layer, found.conductor, tuple(position) in centres,
                             tuple(sorted(rate for rate in rates.values() if math.isfinite(rate)))))
    return rows, least(rows)
