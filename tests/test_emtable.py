import math
from pathlib import Path

import pytest

from bremlim.emtable import EmTableError, em_loads, midpoint_misses, timing_axes

LIBRARY = Path(__file__).parents[1] / "liberty" / "bremlim_lpflow_extracted__tt_025C_1v80.lib"


@pytest.mark.parametrize("first,last", [(0.5e-15, 0.38e-12), (1e-15, 1.5e-15), (1e-15, 1.51e-15), (1e-15, 1e-12)])
def test_load_axis_steps_by_at_most_one_and_a_half(first, last):
    loads = em_loads(first, last)
    assert loads[0] == pytest.approx(first) and loads[-1] == pytest.approx(last)
    ratios = [b / a for a, b in zip(loads, loads[1:])]
    assert max(ratios) <= 1.5 + 1e-12
    if len(loads) > 2:
        # one step fewer would need a ratio above 1.5
        assert (last / first) ** (1 / (len(loads) - 2)) > 1.5


def test_load_axis_just_past_one_step():
    assert len(em_loads(1.0, 1.5)) == 2
    assert len(em_loads(1.0, 1.5001)) == 3


@pytest.mark.parametrize("first,last", [(0.0, 1.0), (2.0, 1.0), (math.nan, 1.0)])
def test_bad_load_axis_fails(first, last):
    with pytest.raises(EmTableError):
        em_loads(first, last)


def test_midpoint_miss_against_a_hand_figure():
    slews, loads = [1.0, 2.0], [1.0, 2.0]
    rates = [[100.0, 50.0], [90.0, 40.0]]
    # the centre interpolates to 70; a fresh run of 70 misses by nothing, one of 63.6 by 10%
    misses = midpoint_misses(slews, loads, rates, {(1.5, 1.5): {"em_rate": 70.0}, (1.0, 1.5): {"em_rate": 75 / 1.1}})
    assert misses[(1.5, 1.5)] == pytest.approx(0.0, abs=1e-12)
    assert misses[(1.0, 1.5)] == pytest.approx(0.1)


def test_timing_axes_of_the_written_library():
    slews, loads = timing_axes(LIBRARY, "sky130_fd_sc_hd__lpflow_isobufsrc_4", "X", "A")
    assert slews[0] == pytest.approx(0.01e-9) and loads[0] < loads[-1]
    with pytest.raises(EmTableError, match="no sky130_fd_sc_hd__lpflow_isobufsrc_4 B to X"):
        timing_axes(LIBRARY, "sky130_fd_sc_hd__lpflow_isobufsrc_4", "X", "B")
