"""DC resistance of a flat conductor by finite differences, the reference for the strap's bars."""

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from ..errors import BremlimError

# The sink's cells are tied to ground through this conductance (S) each, so
# that it acts as one equipotential patch.
SINK_CONDUCTANCE = 1e6


class SheetError(BremlimError, ValueError):
    pass


def _grid(rects, step):
    left, bottom = min(r[0] for r in rects), min(r[1] for r in rects)
    right, top = max(r[2] for r in rects), max(r[3] for r in rects)
    columns, rows = int(np.ceil((right - left) / step)), int(np.ceil((top - bottom) / step))
    x = left + (np.arange(columns) + 0.5) * step
    y = bottom + (np.arange(rows) + 0.5) * step
    inside = np.zeros((columns, rows), bool)
    for x0, y0, x1, y1 in rects:
        if not (x1 > x0 and y1 > y0):
            raise SheetError(f"rectangle {(x0, y0, x1, y1)} has no area")
        inside |= ((x >= x0) & (x < x1))[:, None] & ((y >= y0) & (y < y1))[None, :]
    return x, y, inside


def _cells(x, y, inside, box, index, what):
    x0, y0, x1, y1 = box
    patch = ((x >= x0) & (x < x1))[:, None] & ((y >= y0) & (y < y1))[None, :] & inside
    if not patch.any():
        raise SheetError(f"{what} {box} lies off the conductor")
    return index[patch]


def resistances(rects, sheet_ohm, groups, sink, step):
    """Resistance (ohm) from each group of contacts to the sink, the other groups left open.

    rects are the conductor's rectangles (x0, y0, x1, y1), all in one unit with step. A group is a
    list of (box, ohm) contacts joined below the sheet, each contact spreading its current evenly
    over its box through its own series resistance. The sink is one box held at zero volts.
    """
    if not rects:
        raise SheetError("no conductor")
    if not (sheet_ohm > 0 and step > 0):
        raise SheetError(f"sheet resistance {sheet_ohm} and step {step} must be positive")
    x, y, inside = _grid(rects, step)
    index = -np.ones(inside.shape, int)
    index[inside] = np.arange(inside.sum())
    count = int(inside.sum())

    # square cells: one sheet resistance between neighbours
    conductance = 1.0 / sheet_ohm
    rows, columns, diagonal = [], [], np.zeros(count)
    for dx, dy in ((1, 0), (0, 1)):
        first = index[:index.shape[0] - dx, :index.shape[1] - dy]
        second = index[dx:, dy:]
        both = (first >= 0) & (second >= 0)
        first, second = first[both], second[both]
        rows += [first, second]
        columns += [second, first]
        np.add.at(diagonal, first, conductance)
        np.add.at(diagonal, second, conductance)
    sink_cells = _cells(x, y, inside, sink, index, "sink")
    diagonal[sink_cells] += SINK_CONDUCTANCE
    rows, columns = np.concatenate(rows), np.concatenate(columns)
    matrix = sparse.csc_matrix((np.full(len(rows), -conductance), (rows, columns)), shape=(count, count))
    solver = sparse_linalg.splu(matrix + sparse.diags(diagonal, format="csc"))

    found = []
    for group in groups:
        patches = [_cells(x, y, inside, box, index, "contact") for box, _ in group]
        # potential of each patch per ampere spread over each patch, then the series resistances
        transfer = np.zeros((len(patches), len(patches)))
        for j, cells in enumerate(patches):
            injection = np.zeros(count)
            injection[cells] = 1.0 / len(cells)
            potential = solver.solve(injection)
            for i, other in enumerate(patches):
                transfer[i, j] = potential[other].mean()
        impedance = transfer + np.diag([ohm for _, ohm in group])
        found.append(float(1.0 / np.linalg.inv(impedance).sum()))
    return found
