import math

import numpy as np
import pytest

from kakariki import buffers

FREQ = 3.6e9
PERIOD = 1 / FREQ


def uneven_time(cycles, steps=200, seed=1):
    rng = np.random.default_rng(seed)
    step = PERIOD / steps * rng.uniform(0.5, 1.5, cycles * steps)
    return np.concatenate(([0.0], np.cumsum(step)))


def sawtooth(t, rising_share):
    phase = (t / PERIOD) % 1
    return np.where(phase < rising_share, phase / rising_share, (1 - phase) / (1 - rising_share))


# LEVELS
def test_swing_and_average_of_offset_sine():
    t = uneven_time(30)
    v = 0.97 + 0.225 * np.sin(2 * math.pi * FREQ * t)
    tw, (vw,) = buffers.window(t, [v], FREQ, 5 * PERIOD, 20)
    assert tw[-1] - tw[0] == pytest.approx(20 * PERIOD)
    assert buffers.swing(vw) == pytest.approx(0.45, rel=1e-3)
    assert buffers.average(tw, vw) == pytest.approx(0.97, rel=1e-4)


def test_window_outside_run():
    t = uneven_time(10)
    with pytest.raises(ValueError):
        buffers.window(t, [np.zeros_like(t)], FREQ, 2 * PERIOD, 20)


def test_garbled_signals():
    t = uneven_time(3)
    with pytest.raises(ValueError):
        buffers.average(t, np.zeros(t.size - 1))
    with pytest.raises(ValueError):
        buffers.average(t[::-1], np.zeros_like(t))
    with pytest.raises(ValueError):
        buffers.rise_time(t, np.full_like(t, np.nan))
    with pytest.raises(ValueError):
        buffers.swing([])


# EDGES
def test_rise_time_of_sine():
    t = uneven_time(20)
    v = 0.4 * np.sin(2 * math.pi * FREQ * t)
    expected = 2 * math.asin(0.6) / (2 * math.pi * FREQ)
    assert buffers.rise_time(t, v) == pytest.approx(expected, rel=5e-3)


def test_rise_time_takes_rising_edges():
    t = uneven_time(20)
    slow_rise = sawtooth(t, 0.8)
    assert buffers.rise_time(t, slow_rise) == pytest.approx(0.6 * 0.8 * PERIOD, rel=5e-3)
    assert buffers.rise_time(t, -slow_rise) == pytest.approx(0.6 * 0.2 * PERIOD, rel=5e-3)


def test_rise_time_needs_an_edge():
    t = uneven_time(3)
    with pytest.raises(ValueError):
        buffers.rise_time(t, np.ones_like(t))
    with pytest.raises(ValueError):
        buffers.rise_time(t, -t)


# INPUT ADMITTANCE
def test_shunt_of_known_load():
    t = uneven_time(20)
    omega = 2 * math.pi * FREQ
    v = 0.6 + 0.3 * np.sin(omega * t)
    i = 25e-15 * 0.3 * omega * np.cos(omega * t) + (v - 0.6) / 12e3
    tw, (v, i) = buffers.window(t, [v, i], FREQ, PERIOD / 3, 18)
    voltage, current = buffers.phasor(tw, v, FREQ), buffers.phasor(tw, i, FREQ)
    assert abs(voltage) == pytest.approx(0.3, rel=1e-3)
    capacitance, resistance = buffers.shunt(voltage, current, FREQ)
    assert capacitance == pytest.approx(25e-15, rel=2e-3)
    assert resistance == pytest.approx(12e3, rel=2e-3)


def test_shunt_keeps_the_sign():
    t = uneven_time(20)
    omega = 2 * math.pi * FREQ
    v = 0.3 * np.sin(omega * t)
    i = -25e-15 * 0.3 * omega * np.cos(omega * t) + v / 12e3
    tw, (v, i) = buffers.window(t, [v, i], FREQ, PERIOD / 3, 18)
    voltage = buffers.phasor(tw, v, FREQ)
    capacitance, _ = buffers.shunt(voltage, buffers.phasor(tw, i, FREQ), FREQ)
    assert capacitance == pytest.approx(-25e-15, rel=2e-3)
    with pytest.raises(ValueError):
        buffers.shunt(voltage, buffers.phasor(tw, -i, FREQ), FREQ)


def test_phasor_needs_whole_cycles():
    t = np.linspace(0, 2.5 * PERIOD, 501)
    with pytest.raises(ValueError):
        buffers.phasor(t, np.sin(2 * math.pi * FREQ * t), FREQ)


# WORST CASE
def test_worst_in_both_orders():
    cases = [{"swing": 0.44}, {"swing": 0.52}]
    for order in (cases, cases[::-1]):
        assert buffers.worst(order, "swing", "min") == 0.44
        assert buffers.worst(order, "swing", "max") == 0.52


def test_worst_rejects_bad_requests():
    with pytest.raises(ValueError):
        buffers.worst([{"swing": 0.44}], "swing", "mean")
    with pytest.raises(ValueError):
        buffers.worst([], "swing", "min")
    with pytest.raises(KeyError):
        buffers.worst([{"swing": 0.44}], "rise", "min")
