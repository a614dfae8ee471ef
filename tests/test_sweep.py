import numpy as np
import pytest

from model import sweep


def test_zero_sndr_level_of_a_unity_slope():
    levels = np.arange(-100, -30, 5.0)
    sndr = levels + 90.0
    zero_level, slope, _ = sweep.dynamic_range(levels, sndr)
    assert zero_level == pytest.approx(-90.0)
    assert slope == pytest.approx(1.0)


def test_dynamic_range_tells_a_shift():
    levels = np.arange(-100, -30, 5.0)
    assert sweep.dynamic_range(levels, levels + 84.0)[0] == pytest.approx(-84.0)


def test_dynamic_range_needs_points():
    with pytest.raises(ValueError):
        sweep.dynamic_range([-3.0, -1.0], [80.0, 70.0])


@pytest.mark.parametrize("low_edge, high_edge", [(-0.6, 0.8), (-0.8, 0.6)])
def test_linear_range_on_each_side(low_edge, high_edge):
    inputs = np.round(np.linspace(-1, 1, 21), 3)
    error = np.where((inputs < low_edge) | (inputs > high_edge), 0.05, 0.001)
    low, high = sweep.linear_range(inputs, error)
    assert inputs[low] == pytest.approx(low_edge)
    assert inputs[high] == pytest.approx(high_edge)


def test_linear_range_fails_at_zero():
    with pytest.raises(ValueError):
        sweep.linear_range([-0.1, 0.0, 0.1], [0.0, 0.5, 0.0])
