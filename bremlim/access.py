"""Pin access by allowed toggle rate: every legal via position, judged on the drain currents of real runs."""

import math
from dataclasses import dataclass

import numpy as np

from . import em
from .peec import filaments as filament_cut


# rates this close are equal, so that round-off never picks the position
TIE = 1e-9


class AccessError(RuntimeError):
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
    return [em.Conductor(bar.layer, bar.name, float(rise[0][k]), float(fall[0][k]), float(rise[1][k]),
                         float(fall[1][k]), float(max(rise[2][k], fall[2][k])),
                         None if em.is_cut(bar.layer) else bar.width)
            for k, bar in enumerate(geometry.bars)]


def _lower(first, second):
    """first's profile is lower than second's: at the first rate where they differ by more than TIE."""
    for a, b in zip(first.profile, second.profile):
        if not math.isclose(a, b, rel_tol=TIE):
            return a < b
    return False


def least(rows):
    """The row with the lowest allowed rate, the next conductors' rates breaking ties; the first of equal ones.

    Where one bar carries the same current from every position, as a finger group's bar does, the least
    rates tie and the next-lowest conductors decide.
    """
    if not rows:
        raise AccessError("no via position to pick from")
    for row in rows:
        if not row.profile or any(not math.isfinite(rate) or rate < 0 for rate in row.profile):
            raise AccessError(f"via position {row.position} has rates {row.profile}")
    chosen = rows[0]
    for row in rows[1:]:
        if _lower(row, chosen):
            chosen = row
    return chosen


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
            pin = em.pin_rate(conductors, limits, corner_c, windows)
            if found is None or pin.rate < found.rate:
                found = pin
            for conductor in conductors:
                rate = em.conductor_rate(conductor, judged.layer(conductor.layer)).rate
                rates[conductor.name] = min(rate, rates.get(conductor.name, math.inf))
        if found is None:
            raise AccessError("no reference run to judge the via positions on")
        rows.append(Position(tuple(position), found.rate, found.layer, found.conductor, tuple(position) in centres,
                             tuple(sorted(rate for rate in rates.values() if math.isfinite(rate)))))
    return rows, least(rows)
