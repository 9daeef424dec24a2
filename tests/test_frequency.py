import numpy as np
import pytest

from kakariki.frequency import band_set, frequency, nearest_band, peak_amplitude, pushing


def sampled_sine(freq, stop, step, phase=0.0, offset=0.0):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * np.pi * freq * time + phase) + offset


# FREQUENCY

def test_sine_frequency_is_exact():
    time, value = sampled_sine(3.7e9, 15e-9, 5e-12, phase=0.3)
    measured = frequency(time, value, start=5e-9, cycles=30)
    assert measured == pytest.approx(3.7e9, rel=2e-5)


def test_neither_half_nor_double():
    time, value = sampled_sine(4.0e9, 12e-9, 5e-12)
    measured = frequency(time, value, start=2e-9, cycles=20)
    assert abs(measured / 4.0e9 - 1) < 1e-3
    assert abs(measured / 8.0e9 - 1) > 0.4
    assert abs(measured / 2.0e9 - 1) > 0.4


def test_frequency_ignores_the_start_up():
    time, value = sampled_sine(3.0e9, 20e-9, 5e-12)
    early = time < 6e-9
    value[early] = np.sin(2 * np.pi * 2.0e9 * time[early])
    assert frequency(time, value, start=7e-9, cycles=25) == pytest.approx(3.0e9, rel=1e-4)


def test_too_few_cycles_raises():
    time, value = sampled_sine(1e9, 10e-9, 5e-12)
    with pytest.raises(ValueError):
        frequency(time, value, start=5e-9, cycles=20)


@pytest.mark.parametrize("damage", ["nan", "length", "time", "empty", "flat"])
def test_garbled_waveform_raises(damage):
    time, value = sampled_sine(3.7e9, 10e-9, 5e-12)
    if damage == "nan":
        value[100] = np.nan
    elif damage == "length":
        value = value[:-1]
    elif damage == "time":
        time[200] = time[199]
    elif damage == "empty":
        time, value = time[:0], value[:0]
    elif damage == "flat":
        value = np.zeros_like(time)
    with pytest.raises(ValueError):
        frequency(time, value, start=1e-9, cycles=20)


# BAND SET

def test_band_statistics():
    low = np.array([3.30, 3.32, 3.35, 3.37]) * 1e9
    high = np.array([3.36, 3.38, 3.41, 3.43]) * 1e9
    bands = band_set(low, high)
    assert bands.centre == pytest.approx([3.33e9, 3.35e9, 3.38e9, 3.40e9])
    assert bands.step == pytest.approx([0.02e9, 0.03e9, 0.02e9])
    # (3.36 - 3.32) / 0.02, (3.38 - 3.35) / 0.03, (3.41 - 3.37) / 0.02
    assert bands.overlap_pct == pytest.approx([200.0, 100.0, 200.0])
    assert bands.worst_pair == 1
    assert bands.least_overlap_pct == pytest.approx(100.0)


def test_least_overlap_in_either_order():
    # first pair is the worst here, last pair after reversing the tuning widths
    low = np.array([3.300, 3.330, 3.350, 3.370]) * 1e9
    high = np.array([3.340, 3.390, 3.410, 3.450]) * 1e9
    bands = band_set(low, high)
    assert bands.worst_pair == 0
    assert bands.least_overlap_pct == pytest.approx(100 * (3.340 - 3.330) / 0.040)

    low = np.array([3.300, 3.320, 3.340, 3.390]) * 1e9
    high = np.array([3.380, 3.400, 3.420, 3.430]) * 1e9
    bands = band_set(low, high)
    assert bands.worst_pair == 2
    assert bands.least_overlap_pct == pytest.approx(100 * (3.420 - 3.390) / 0.030)


def test_negative_overlap_is_kept():
    low = np.array([3.30, 3.40]) * 1e9
    high = np.array([3.32, 3.42]) * 1e9
    assert band_set(low, high).least_overlap_pct == pytest.approx(-80.0)


@pytest.mark.parametrize("case", ["length", "single", "nan", "order"])
def test_garbled_bands_raise(case):
    low = np.array([3.30, 3.32, 3.34]) * 1e9
    high = np.array([3.36, 3.38, 3.40]) * 1e9
    if case == "length":
        high = high[:2]
    elif case == "single":
        low, high = low[:1], high[:1]
    elif case == "nan":
        low[1] = np.nan
    elif case == "order":
        low, high = low[::-1], high[::-1]
    with pytest.raises(ValueError):
        band_set(low, high)


def test_nearest_band():
    centre = np.array([3.60, 3.65, 3.70]) * 1e9
    assert nearest_band(centre, 3.668e9) == 1
    assert nearest_band(centre, 3.69e9) == 2
    with pytest.raises(ValueError):
        nearest_band([], 3.668e9)


# WINDOW FIGURES

def test_peak_amplitude():
    time, value = sampled_sine(3.7e9, 10e-9, 1e-12, offset=0.2)
    value = np.where(time < 3e-9, 3 * value, value)
    assert peak_amplitude(time, 0.5 * value, 4e-9, 9e-9) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("window", [(-1e-9, 2e-9), (5e-9, 11e-9), (4e-9, 4e-9)])
def test_window_outside_the_waveform_raises(window):
    time, value = sampled_sine(1e9, 10e-9, 5e-12)
    with pytest.raises(ValueError):
        peak_amplitude(time, value, *window)


# PUSHING

def test_pushing_known_answer():
    # 7.1 MHz down for a 130 uA step
    slope = pushing(3.6671e9, 3.6600e9, 2.600e-3, 2.730e-3)
    assert slope * 1e-9 == pytest.approx(-54.6, abs=0.1)


def test_pushing_sign_follows_the_frequency():
    assert pushing(3.60e9, 3.61e9, 2.6e-3, 2.7e-3) > 0
    assert pushing(3.61e9, 3.60e9, 2.6e-3, 2.7e-3) < 0


def test_pushing_needs_a_rising_current():
    with pytest.raises(ValueError):
        pushing(3.60e9, 3.61e9, 2.7e-3, 2.6e-3)
    with pytest.raises(ValueError):
        pushing(3.60e9, 3.61e9, 2.6e-3, 2.6e-3)


def test_pushing_rejects_garbled_input():
    with pytest.raises(ValueError):
        pushing(float("nan"), 3.61e9, 2.6e-3, 2.7e-3)
    with pytest.raises(ValueError):
        pushing(3.60e9, 3.61e9, 0.0, 2.7e-3)
