import math

import pytest

from bremlim.sim.table import insert_point, interpolate, interpolation_error, midpoints

# Nine different corners, and no plane through them
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
VALUES = [
    [1.0, 2.0, 4.0],
    [3.0, 7.0, 8.0],
    [5.0, 6.0, 12.0],
]


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(3))
def test_grid_points_return_their_values(i, j):
    assert interpolate(INDEX_1, INDEX_2, VALUES, INDEX_1[i], INDEX_2[j]) == VALUES[i][j]


@pytest.mark.parametrize(
    "x1, x2, expected",
    [
        # x1 halfway between 1 and 2 on the x2 = 20 column, (2 + 7) / 2
        (1.5, 20.0, 4.5),
        # x1 = 2 row, x2 halfway between 20 and 50 (last interval), (7 + 8) / 2
        (2.0, 35.0, 7.5),
        # x1 = 4 row (last), x2 at 0.3 of 10 to 20, 5 + 0.3 * (6 - 5)
        (4.0, 13.0, 5.3),
        # Both halfway in the first intervals, mean of 1, 2, 3 and 7
        (1.5, 15.0, 3.25),
        # Last interval of x1 and first of x2, mean of 3, 7, 5 and 6
        (3.0, 15.0, 5.25),
        # Last interval of both, f1 = 0.75 and f2 = 0.4 over 7, 8, 6 and 12:
        # 0.25*0.6*7 + 0.25*0.4*8 + 0.75*0.6*6 + 0.75*0.4*12
        (3.5, 32.0, 8.15),
    ],
    ids=["x1-off", "x2-off-last", "x1-last-x2-off", "both-off-first", "both-off-x1-last", "both-off-last"],
)
def test_off_grid(x1, x2, expected):
    assert interpolate(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize(
    "x1, x2, expected",
    [
        # f1 = 1.5 on the last interval of x1 at x2 = 50, 8 + 1.5 * 4
        (5.0, 50.0, 14.0),
        # f1 = -1 on the first interval of x1 at x2 = 10, 1 - 2
        (0.0, 10.0, -1.0),
        # f1 = 1.5 and f2 = 4/3 on the last intervals:
        # 7/6 - 16/3 - 3 + 24
        (5.0, 60.0, 101.0 / 6.0),
        # f2 = -0.5 on the first interval of x2 at x1 = 2, 3 - 0.5 * 4
        (2.0, 5.0, 1.0),
    ],
    ids=["x1-high", "x1-low", "both-high", "x2-low"],
)
def test_extrapolates_from_end_intervals(x1, x2, expected):
    assert interpolate(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize(
    "index_1, index_2, values, x1, x2",
    [
        ([1.0, 1.0, 4.0], INDEX_2, VALUES, 1.5, 15.0),
        ([1.0, 4.0, 2.0], INDEX_2, VALUES, 1.5, 15.0),
        (INDEX_1, [10.0, 50.0, 20.0], VALUES, 1.5, 15.0),
        (INDEX_1, INDEX_2, [row[:2] for row in VALUES], 1.5, 15.0),
        (INDEX_1, INDEX_2, VALUES[:2], 1.5, 15.0),
        ([1.0], [10.0], [[1.0]], 1.0, 10.0),
        (INDEX_1, [10.0], [[1.0], [2.0], [3.0]], 1.5, 10.0),
        (INDEX_1, INDEX_2, [VALUES[0], [3.0, math.nan, 8.0], VALUES[2]], 1.5, 15.0),
        ([1.0, math.inf, 4.0], INDEX_2, VALUES, 1.5, 15.0),
        (INDEX_1, INDEX_2, VALUES, math.nan, 15.0),
        (INDEX_1, INDEX_2, VALUES, 1.5, math.inf),
    ],
    ids=[
        "repeated-index",
        "falling-index-1",
        "falling-index-2",
        "short-rows",
        "short-columns",
        "single-point",
        "single-point-axis-2",
        "nan-value",
        "inf-index",
        "nan-x1",
        "inf-x2",
    ],
)
def test_interpolate_rejects_bad_table(index_1, index_2, values, x1, x2):
    with pytest.raises(ValueError):
        interpolate(index_1, index_2, values, x1, x2)


# Grid refinement

def test_midpoints():
    assert midpoints(INDEX_1) == [1.5, 3.0]
    assert midpoints([0.01e-9, 0.5e-9]) == pytest.approx([0.255e-9], rel=1e-12)


def test_midpoints_reject_bad_index():
    with pytest.raises(ValueError):
        midpoints([1.0])
    with pytest.raises(ValueError):
        midpoints([2.0, 1.0])


def test_insert_point():
    assert insert_point(INDEX_1, 3.0) == [1.0, 2.0, 3.0, 4.0]
    assert insert_point(INDEX_1, 0.5) == [0.5, 1.0, 2.0, 4.0]
    assert insert_point(INDEX_1, 5.0) == [1.0, 2.0, 4.0, 5.0]
    assert INDEX_1 == [1.0, 2.0, 4.0]


def test_insert_point_rejects_duplicate():
    with pytest.raises(ValueError, match="already"):
        insert_point(INDEX_1, 2.0)


def test_insert_point_rejects_bad_value():
    with pytest.raises(ValueError):
        insert_point(INDEX_1, math.nan)


# Interpolation bound

MEASURED = 1e-9
REL_BOUND = 0.05 * MEASURED


def test_bound_just_past_is_a_miss():
    ratio = interpolation_error(MEASURED + 1.02 * REL_BOUND, MEASURED)
    assert ratio == pytest.approx(1.02, rel=1e-9)
    assert ratio > 1.0


def test_bound_just_inside_is_not():
    ratio = interpolation_error(MEASURED - 0.98 * REL_BOUND, MEASURED)
    assert ratio == pytest.approx(0.98, rel=1e-9)
    assert ratio <= 1.0


def test_absolute_bound_for_small_values():
    # 5% of 10 ps is 0.5 ps, so the 2 ps floor applies
    measured = 10e-12
    assert interpolation_error(measured + 1.02 * 2e-12, measured) > 1.0
    assert interpolation_error(measured + 0.98 * 2e-12, measured) <= 1.0
    assert interpolation_error(measured + 1.5e-12, measured) == pytest.approx(0.75, rel=1e-9)


def test_custom_bound():
    # EM midpoints use a 2% bound
    assert interpolation_error(1.03, 1.0, rel=0.02, abs_=0.0) == pytest.approx(1.5, rel=1e-9)


def test_bound_rejects_bad_input():
    with pytest.raises(ValueError):
        interpolation_error(math.nan, 1.0)
    with pytest.raises(ValueError):
        interpolation_error(0.0, 0.0, rel=0.05, abs_=0.0)
