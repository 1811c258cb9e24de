"""EM tables of the output pins: strap runs over their own grid, at the worst via positions."""

import math
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import characterise, em, spice, strap
from .table import interpolate

# The allowed rate falls as 1 / C, so a step of 1.5 times keeps linear
# interpolation within about 8% at a midpoint, and the midpoint check holds it to 2%.
LOAD_STEP = 1.5
MIDPOINT_BOUND = 0.02
REFINEMENTS = 3


class EmTableError(RuntimeError):
    pass


def em_loads(first, last, ratio=LOAD_STEP):
    """A load axis from first to last in geometric steps of at most ratio."""
    if not (0 < first < last) or ratio <= 1:
        raise EmTableError(f"cannot step from {first} to {last} by {ratio}")
    steps = math.ceil(math.log(last / first) / math.log(ratio) - 1e-12)
    return [float(value) for value in np.geomspace(first, last, steps + 1)]


def timing_axes(library, cell, output, related):
    """Slews (s) and loads (F) of an arc's delay table in a written library."""
    try:
        parsed = parse_liberty(Path(library).read_text())
        group = next(group for group in parsed.get_groups("cell") if group.args[0] == cell)
        pin = next(group for group in group.get_groups("pin") if group.args[0] == output)
        timing = next(group for group in pin.get_groups("timing") if group["related_pin"] == related)
        table = timing.get_group("cell_rise")
        slews = [float(value) * 1e-9 for value in table.get_array("index_1")[0]]
        loads = [float(value) * 1e-12 for value in table.get_array("index_2")[0]]
    except (OSError, StopIteration, KeyError, AttributeError) as error:
        raise EmTableError(f"{library}: no {cell} {related} to {output} delay table ({error})") from None
    return slews, loads


def run_points(arc, built, points, limits, corner_c):
    """EM rate and record of each point of an arc, on one strap."""
    vectors = strap.bar_vectors(built["strap"])
    jobs = []
    for start in range(0, len(points), characterise.CHUNK):
        chunk = points[start:start + characterise.CHUNK]
        jobs.append((chunk, characterise.arc_deck(arc, chunk, extra=vectors.values())))
    outputs = spice.run_all([deck for _, deck in jobs])
    found = {}
    for (chunk, deck), output in zip(jobs, outputs):
        for point, name in zip(chunk, deck.outputs):
            data = output[name]
            figures = characterise.measure_point(arc, data, *point)
            conductors = em.strap_conductors(arc, built["strap"], vectors, data, *point, figures)
            windows = tuple(figures[edge]["window"][1] - figures[edge]["window"][0] for edge in ("rise", "fall"))
            pin = em.pin_rate(conductors, limits, corner_c, windows)
            found[point] = {**em.point_record(pin, figures), "run": spice.deck_key(deck)[:16]}
    return found


def midpoint_misses(slews, loads, rates, measured):
    """Relative miss of linear interpolation against each fresh midpoint run."""
    misses = {}
    for point, record in measured.items():
        table = interpolate(slews, loads, rates, *point)
        misses[point] = abs(table / record["em_rate"] - 1)
    return misses
