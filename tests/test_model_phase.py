import numpy as np
import pytest

from kakariki.phase_model import code_at, level_at, readback, rises_within, settle_time

STEP = 4e-9


def record(stop):
    return np.arange(0.0, stop, STEP)


# LOGIC LEVELS AND BUSES
def test_bus_reads_most_significant_bit_first():
    time = record(1e-6)
    high, low = np.full(time.size, 1.2), np.zeros(time.size)
    assert code_at(time, [high, low, low, high, high], 0.5e-6, 0.6) == 0b10011
    assert code_at(time, [low, high, high, low, low], 0.5e-6, 0.6) == 0b01100


def test_level_outside_the_record_fails():
    time = record(1e-6)
    with pytest.raises(ValueError):
        level_at(time, np.zeros(time.size), 2e-6, 0.6)


def test_rises_counted_in_the_interval_only():
    time = record(10e-6)
    flag = np.where(((time > 2e-6) & (time < 3e-6)) | ((time > 7e-6) & (time < 8e-6)), 1.2, 0.0)
    assert rises_within(time, flag, 0.6, 0, 10e-6) == 2
    assert rises_within(time, flag, 0.6, 5e-6, 10e-6) == 1
    assert rises_within(time, flag, 0.6, 0, 1e-6) == 0


# SETTLING
def test_exponential_settling_time():
    # 1 MHz step settling with 1 us time constant to within 50 kHz: ln(20) us
    time = record(20e-6)
    target = 3.7e9
    frequency = np.where(time < 2e-6, target - 1e6, target - 1e6 * np.exp(-(time - 2e-6) / 1e-6))
    found = settle_time(time, frequency, 2e-6, 20e-6, target, 50e3, 64e-9)
    assert found == pytest.approx(np.log(20) * 1e-6, abs=0.05e-6)


def test_settling_in_either_direction():
    time = record(20e-6)
    target = 3.7e9
    up = target - 1e6 * np.exp(-time / 2e-6)
    down = target + 1e6 * np.exp(-time / 2e-6)
    assert settle_time(time, up, 0, 20e-6, target, 50e3, 64e-9) == pytest.approx(
        settle_time(time, down, 0, 20e-6, target, 50e3, 64e-9))
    faster = target - 1e6 * np.exp(-time / 1e-6)
    assert settle_time(time, up, 0, 20e-6, target, 50e3, 64e-9) == pytest.approx(
        2 * settle_time(time, faster, 0, 20e-6, target, 50e3, 64e-9), rel=0.01)


def test_wander_averaged_out():
    time = record(20e-6)
    target = 3.7e9
    wander = 200e3 * np.where(np.arange(time.size) % 2 == 0, 1, -1)
    assert settle_time(time, target + wander, 1e-6, 19e-6, target, 50e3, 64e-9) == 0.0


def test_a_loop_that_never_settles_gives_none():
    time = record(20e-6)
    target = 3.7e9
    assert settle_time(time, target + 100e3 + 0 * time, 1e-6, 19e-6, target, 50e3, 64e-9) is None


def test_settling_refuses_a_record_that_is_not_uniform():
    time = np.sort(np.random.default_rng(1).uniform(0, 1e-6, 300))
    with pytest.raises(ValueError):
        settle_time(time, np.zeros(time.size), 0, 1e-6, 0, 1, 50e-9)


# DETECTOR READBACK
def test_readback_of_a_known_offset():
    # 160 uA at 12.5 % duty averages to 20 uA, which reads 1 ns at an 8 ns period
    time = record(80e-6)
    current = np.full(time.size, 20e-6)
    assert readback(time, current, 1e-6, 79e-6, 160e-6, 8e-9) == pytest.approx(1e-9)
    assert readback(time, -current, 1e-6, 79e-6, 160e-6, 8e-9) == pytest.approx(-1e-9)


def test_readback_refuses_an_empty_interval():
    time = record(1e-6)
    with pytest.raises(ValueError):
        readback(time, np.zeros(time.size), 2e-6, 3e-6, 160e-6, 8e-9)
