"""Partial inductance of filaments.

Parallel filaments use the closed form for two parallel line segments
(Grover, Inductance Calculations, chapter on straight filaments) with the
geometric mean distance of the two rectangular sections in place of the
centre distance, which for one filament with itself is Rosa's self term.
Other orientations are integrated numerically (Neumann's formula).
"""

import numpy as np

from .geometry import MU0
from ..errors import BremlimError

SCALE = MU0 / (4 * np.pi)

# closer than this many section sizes, the exact geometric mean distance
NEAR = 10.0

# quadrature limits
GAUSS_ORDER = 8
MAX_REFINEMENTS = 12
QUADRATURE_TOLERANCE = 1e-7


class InductanceError(BremlimError, ValueError):
    pass


# parallel segments

def _primitive(u, d):
    return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)


def parallel_lines(a1, b1, a2, b2, d):
    """Mutual inductance (H) of two parallel segments [a1, b1] and [a2, b2]
    on one axis, d apart. Any offset and overlap; d must be positive."""
    a1, b1, a2, b2, d = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (a1, b1, a2, b2, d)))
    if np.any(d <= 0):
        raise InductanceError("parallel segments need a positive distance")
    total = (_primitive(b1 - a2, d) - _primitive(a1 - a2, d)
             - _primitive(b1 - b2, d) + _primitive(a1 - b2, d))
    return SCALE * total


# geometric mean distance of rectangles

def _phi(x, y):
    """A function whose d2/dx2 d2/dy2 is ln(x^2 + y^2)."""
    r2 = x * x + y * y
    with np.errstate(divide="ignore", invalid="ignore"):
        log = np.where(r2 > 0, np.log(np.where(r2 > 0, r2, 1.0)), 0.0)
        atan_yx = np.where(x != 0, np.arctan(y / np.where(x != 0, x, 1.0)), 0.0)
        atan_xy = np.where(y != 0, np.arctan(x / np.where(y != 0, y, 1.0)), 0.0)
    x2, y2 = x * x, y * y
    return ((6 * x2 * y2 - x2 * x2 - y2 * y2) / 24 * log
            + (x2 * x * y * atan_yx + x * y2 * y * atan_xy) / 3
            - 25 / 24 * x2 * y2)


def log_gmd(first, second):
    """ln of the geometric mean distance between two rectangles.

    Each rectangle is (x0, x1, y0, y1) in metres, as arrays of equal shape.
    """
    x10, x11, y10, y11 = (np.asarray(v, dtype=float) for v in first)
    x20, x21, y20, y21 = (np.asarray(v, dtype=float) for v in second)

    # work in units of the pair's size, so the fourth powers stay near one
    scale = np.maximum.reduce([x11 - x10, y11 - y10, x21 - x20, y21 - y20])
    origin_x, origin_y = x10, y10
    x10, x11, x20, x21 = ((v - origin_x) / scale for v in (x10, x11, x20, x21))
    y10, y11, y20, y21 = ((v - origin_y) / scale for v in (y10, y11, y20, y21))

    total = 0.0
    for u, su in ((x11 - x20, 1), (x10 - x20, -1), (x11 - x21, -1), (x10 - x21, 1)):
        for v, sv in ((y11 - y20, 1), (y10 - y20, -1), (y11 - y21, -1), (y10 - y21, 1)):
            total = total + su * sv * _phi(u, v)
    areas = (x11 - x10) * (y11 - y10) * (x21 - x20) * (y21 - y20)
    return 0.5 * total / areas + np.log(scale)


def self_gmd(width, thickness):
    rect = (0.0, width, 0.0, thickness)
    return float(np.exp(log_gmd(rect, rect)))


def bar_self(length, width, thickness):
    """Partial self inductance (H) of a straight bar of rectangular section."""
    return float(parallel_lines(0.0, length, 0.0, length, self_gmd(width, thickness)))


# other orientations

def _gauss(order):
    points, weights = np.polynomial.legendre.leggauss(order)
    return (points + 1) / 2, weights / 2


def _graded_panels(levels):
    """Panel edges on [0, 1], halving towards both ends, where touching segments meet."""
    half = [0.0] + [2.0 ** -k for k in range(levels, 0, -1)]
    return np.array(half + [1.0 - edge for edge in reversed(half[:-1])])


def neumann(start1, end1, start2, end2):
    """Mutual inductance (H) of two straight line segments of any orientation, by Gauss-Legendre
    quadrature on panels graded towards the segment ends, refined until settled."""
    start1, end1, start2, end2 = (np.atleast_2d(np.asarray(v, dtype=float)) for v in (start1, end1, start2, end2))
    span1, span2 = end1 - start1, end2 - start2
    dot = np.einsum("ij,ij->i", span1, span2)
    points, weights = _gauss(GAUSS_ORDER)

    def integral(levels):
        edges = _graded_panels(levels)
        widths = np.diff(edges)
        offsets = (edges[:-1, None] + widths[:, None] * points[None, :]).ravel()
        w = (widths[:, None] * weights[None, :]).ravel()
        p1 = start1[:, None, :] + offsets[None, :, None] * span1[:, None, :]
        p2 = start2[:, None, :] + offsets[None, :, None] * span2[:, None, :]
        distance = np.linalg.norm(p1[:, :, None, :] - p2[:, None, :, :], axis=3)
        if np.any(distance == 0):
            raise InductanceError("segments cross at a quadrature point")
        return np.einsum("i,j,kij->k", w, w, 1.0 / distance)

    levels = 2
    previous = integral(levels)
    for _ in range(MAX_REFINEMENTS):
        levels += 2
        current = integral(levels)
        if np.all(np.abs(current - previous) <= QUADRATURE_TOLERANCE * np.abs(current)):
            return SCALE * dot * current
        previous = current
    raise InductanceError(f"Neumann quadrature did not settle with {2 * levels} panels")


# matrix

def _direction_groups(direction):
    """Group filaments by axis; sign is +1 or -1 against the group's axis."""
    keys, signs = [], np.ones(len(direction))
    for index, vector in enumerate(direction):
        first = np.flatnonzero(np.abs(vector) > 1e-9)[0]
        if vector[first] < 0:
            vector, signs[index] = -vector, -1.0
        keys.append(tuple(np.round(vector, 9)))
    groups = {}
    for index, key in enumerate(keys):
        groups.setdefault(key, []).append(index)
    return {key: np.array(members) for key, members in groups.items()}, signs


def _section(filaments, members, axis):
    """Each member's section as a rectangle in a frame across the axis."""
    first = filaments.width_dir[members[0]]
    across = first - axis * np.dot(first, axis)
    across /= np.linalg.norm(across)
    through = np.cross(axis, across)
    centre = filaments.start[members]
    cx, cy = centre @ across, centre @ through
    along_width = np.abs(filaments.width_dir[members] @ across)
    width, thickness = filaments.width[members], filaments.thickness[members]
    aligned = np.isclose(along_width, 1.0, atol=1e-9)
    turned = np.isclose(along_width, 0.0, atol=1e-9)
    size_x = np.where(aligned, width, thickness)
    size_y = np.where(aligned, thickness, width)
    return cx, cy, size_x, size_y, aligned | turned


def partial_inductance(filaments):
    count = len(filaments)
    matrix = np.zeros((count, count))
    groups, signs = _direction_groups(filaments.direction)

    for key, members in groups.items():
        axis = np.array(key)
        cx, cy, size_x, size_y, square = _section(filaments, members, axis)
        s0, s1 = filaments.start[members] @ axis, filaments.end[members] @ axis
        low, high = np.minimum(s0, s1), np.maximum(s0, s1)
        i, j = np.triu_indices(len(members))
        distance = np.hypot(cx[i] - cx[j], cy[i] - cy[j])
        size = np.maximum.reduce([size_x[i], size_y[i], size_x[j], size_y[j]])
        near = distance < NEAR * size
        if np.any(near & ~(square[i] & square[j])):
            raise InductanceError("near parallel filaments with turned sections are not handled")
        gmd = distance.copy()
        if np.any(near):
            n = near
            first = (cx[i][n] - size_x[i][n] / 2, cx[i][n] + size_x[i][n] / 2,
                     cy[i][n] - size_y[i][n] / 2, cy[i][n] + size_y[i][n] / 2)
            second = (cx[j][n] - size_x[j][n] / 2, cx[j][n] + size_x[j][n] / 2,
                      cy[j][n] - size_y[j][n] / 2, cy[j][n] + size_y[j][n] / 2)
            gmd[n] = np.exp(log_gmd(first, second))
        values = parallel_lines(low[i], high[i], low[j], high[j], gmd)
        values *= signs[members][i] * signs[members][j]
        matrix[members[i], members[j]] = values
        matrix[members[j], members[i]] = values

    keys = list(groups)
    for g, first_key in enumerate(keys):
        for second_key in keys[g + 1:]:
            if abs(np.dot(first_key, second_key)) < 1e-9:
                continue
            first, second = groups[first_key], groups[second_key]
            i, j = np.meshgrid(first, second, indexing="ij")
            i, j = i.ravel(), j.ravel()
            values = neumann(filaments.start[i], filaments.end[i], filaments.start[j], filaments.end[j])
            matrix[i, j] = values
            matrix[j, i] = values
    return matrix
