import numpy as np
import pytest

from bench_module import load

VDD = 1.2


def curve(gain=100e6, middle=125e6 * 29):
    grid = load("model").SWEEP_GRID * VDD
    return grid, middle + gain * (grid - 0.6)


def test_trim_window_of_a_straight_curve():
    code, difference, (low, high) = load("model").trim_window(*curve(), [0.48, 0.6, 0.72, 0.84])
    assert (code, difference) == (16, 98)
    reach = 280 * 98 / 2048 * 125e6 / 64 / 100e6
    assert low == pytest.approx(0.6 - reach, abs=1e-6)
    assert high == pytest.approx(0.6 + reach, abs=1e-6)


def test_trim_window_follows_a_steeper_curve():
    code, difference, (low, high) = load("model").trim_window(*curve(gain=200e6), [0.48, 0.6, 0.72, 0.84])
    assert (code, difference) == (8, 197)
    assert high - low == pytest.approx(2 * 280 * 197 / 2048 * 125e6 / 64 / 200e6, abs=1e-6)


def test_a_bound_beyond_the_sweep_fails():
    grid, hertz = curve()
    bent = np.where(grid > 0.8, hertz[np.argmin(abs(grid - 0.8))] + 1e6 * (grid - 0.8), hertz)
    with pytest.raises(RuntimeError):
        load("model").trim_window(grid, bent, [0.48, 0.6, 0.72, 0.84])
