import pytest

from bremlim.strap.sheet import SheetError, resistances


def strip(length, width, series=0.0, step=0.01):
    rects = [(0.0, 0.0, length, width)]
    group = [((0.0, 0.0, step, width), series)]
    return resistances(rects, 12.8, [group], (length - step, 0.0, length, width), step)[0]


def test_strip_is_rho_l_over_w():
    # current enters and leaves over the end cells, so the path is one cell short
    assert strip(2.0, 0.2) == pytest.approx(12.8 * (2.0 - 0.01) / 0.2, rel=0.01)
    assert strip(2.0, 0.1) == pytest.approx(2 * strip(2.0, 0.2), rel=0.01)


def test_series_resistance_adds():
    assert strip(1.0, 0.2, series=185.0) == pytest.approx(strip(1.0, 0.2) + 185.0, rel=1e-6)


def test_two_contacts_of_a_group_share_the_current():
    rects = [(0.0, 0.0, 2.0, 0.2)]
    one = resistances(rects, 12.8, [[((0.0, 0.0, 0.2, 0.2), 185.0)]], (1.8, 0.0, 2.0, 0.2), 0.01)[0]
    two = resistances(rects, 12.8, [[((0.0, 0.0, 0.2, 0.2), 185.0), ((0.0, 0.0, 0.2, 0.2), 185.0)]],
                      (1.8, 0.0, 2.0, 0.2), 0.01)[0]
    assert two == pytest.approx(one - 185.0 / 2, rel=1e-6)


def test_corner_counts_about_half_a_square():
    # an L of two 1 by 0.2 arms: 4 squares each outside the corner square, which adds about 0.56
    rects = [(0.0, 0.0, 1.2, 0.2), (1.0, 0.2, 1.2, 1.2)]
    value = resistances(rects, 1.0, [[((0.0, 0.0, 0.01, 0.2), 0.0)]], (1.0, 1.19, 1.2, 1.2), 0.005)[0]
    assert value == pytest.approx(5.0 + 5.0 + 0.56, abs=0.1)


def test_grid_converges():
    rects = [(0.0, 0.0, 1.2, 0.2), (1.0, 0.2, 1.2, 1.2)]
    coarse = resistances(rects, 1.0, [[((0.0, 0.0, 0.02, 0.2), 0.0)]], (1.0, 1.18, 1.2, 1.2), 0.02)[0]
    fine = resistances(rects, 1.0, [[((0.0, 0.0, 0.02, 0.2), 0.0)]], (1.0, 1.18, 1.2, 1.2), 0.005)[0]
    assert coarse == pytest.approx(fine, rel=0.02)


def test_missing_or_garbled_input_fails():
    with pytest.raises(SheetError, match="off the conductor"):
        resistances([(0.0, 0.0, 1.0, 0.2)], 12.8, [[((5.0, 5.0, 5.2, 5.2), 1.0)]], (0.9, 0.0, 1.0, 0.2), 0.01)
    with pytest.raises(SheetError, match="sink"):
        resistances([(0.0, 0.0, 1.0, 0.2)], 12.8, [[((0.0, 0.0, 0.1, 0.2), 1.0)]], (3.0, 0.0, 3.1, 0.2), 0.01)
    with pytest.raises(SheetError, match="no area"):
        resistances([(0.0, 0.0, 0.0, 0.2)], 12.8, [], (0.0, 0.0, 0.1, 0.2), 0.01)
    with pytest.raises(SheetError, match="no conductor"):
        resistances([], 12.8, [], (0.0, 0.0, 0.1, 0.2), 0.01)
