"""Two-axis table lookup and grid refinement helpers."""

import bisect
import math

import numpy as np


def _axis(name, index, minimum=2):
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or index.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points in one dimension, got shape {index.shape}")
    if not np.all(np.isfinite(index)):
        raise ValueError(f"{name} has a non-finite value")
    if np.any(np.diff(index) <= 0.0):
        raise ValueError(f"{name} is not strictly increasing: {index.tolist()}")
    return index


def _finite(name, value):
    try:
        value = float(value)
    except TypeError:
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    return value


def _position(index, x):
    # Clamp to the end intervals so values off the axis extrapolate linearly
    lower = int(np.searchsorted(index, x, side="right")) - 1
    lower = min(max(lower, 0), index.size - 2)
    fraction = (x - index[lower]) / (index[lower + 1] - index[lower])
    return lower, fraction


def interpolate(index_1, index_2, values, x1, x2):
    """Bilinear lookup of values[i][j] at (x1, x2), as OpenSTA evaluates NLDM tables."""
    index_1 = _axis("index_1", index_1)
    index_2 = _axis("index_2", index_2)
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise ValueError(f"values shape {values.shape} does not match the indices ({index_1.size}, {index_2.size})")
    if not np.all(np.isfinite(values)):
        raise ValueError("values has a non-finite entry")
    x1 = _finite("x1", x1)
    x2 = _finite("x2", x2)

    i, f1 = _position(index_1, x1)
    j, f2 = _position(index_2, x2)
    result = (
        (1.0 - f1) * (1.0 - f2) * values[i, j]
        + f1 * (1.0 - f2) * values[i + 1, j]
        + (1.0 - f1) * f2 * values[i, j + 1]
        + f1 * f2 * values[i + 1, j + 1]
    )
    return float(result)


def midpoints(index):
    index = _axis("index", index)
    return ((index[:-1] + index[1:]) / 2.0).tolist()


def insert_point(index, value):
    index = _axis("index", index, minimum=1).tolist()
    value = _finite("value", value)
    for point in index:
        if math.isclose(point, value, rel_tol=1e-9, abs_tol=0.0):
            raise ValueError(f"{value} is already on the index")
    bisect.insort(index, value)
    return index


def interpolation_error(predicted, measured, rel=0.05, abs_=2e-12):
    """Miss of a table value over its allowed bound. Above 1 is a miss."""
    predicted = _finite("predicted", predicted)
    measured = _finite("measured", measured)
    rel = _finite("rel", rel)
    abs_ = _finite("abs_", abs_)
    if rel < 0.0 or abs_ < 0.0:
        raise ValueError(f"bounds must not be negative, got rel {rel} and abs_ {abs_}")

    bound = max(rel * abs(measured), abs_)
    if bound == 0.0:
        raise ValueError("the allowed bound is zero")
    return abs(predicted - measured) / bound


def neighbours(index, middle):
    below = max(value for value in index if value < middle)
    above = min(value for value in index if value > middle)
    return below, above


def checkpoints(first, second):
    """Midpoints along the first axis at every point of the second, the reverse, and every cell's centre."""
    first_mid, second_mid = midpoints(first), midpoints(second)
    along_first = [(x1, x2) for x1 in first_mid for x2 in second]
    along_second = [(x1, x2) for x1 in first for x2 in second_mid]
    centres = [(x1, x2) for x1 in first_mid for x2 in second_mid]
    return along_first, along_second, centres


def additions(first, second, error, threshold):
    """Points to add on each axis where a checkpoint's error passes threshold.

    A centre that misses while neither of its axis midpoints asks for a point adds one on the axis whose
    midpoints miss more.
    """
    along_first, along_second, centres = checkpoints(first, second)
    add_first = {x1 for x1, x2 in along_first if error[(x1, x2)] > threshold}
    add_second = {x2 for x1, x2 in along_second if error[(x1, x2)] > threshold}
    for x1, x2 in centres:
        if error[(x1, x2)] <= threshold or x1 in add_first or x2 in add_second:
            continue
        lower, upper = neighbours(first, x1), neighbours(second, x2)
        first_side = max(error[(x1, upper[0])], error[(x1, upper[1])])
        second_side = max(error[(lower[0], x2)], error[(lower[1], x2)])
        (add_first if first_side >= second_side else add_second).add(x1 if first_side >= second_side else x2)
    return sorted(add_first), sorted(add_second)
