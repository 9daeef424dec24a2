from pathlib import Path

import numpy as np
import pytest

from kakariki import lock

CASES = Path(__file__).parent / "cases"
PERIOD = 8e-9


def square(times, period, delay, high=1.2):
    """A square wave sampled at the given times, rising at delay + k period."""
    phase = ((times - delay) / period) % 1.0
    return np.where(phase < 0.5, high, 0.0)


# EDGES
def test_rising_edges_ignore_falling_ones():
    time = np.linspace(0, 4e-9, 4001)
    voltage = square(time, 2e-9, 0.5e-9)
    edges = lock.rising_edges(time, voltage, 0.6)
    assert edges.size == 2
    assert edges[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_rising_edges_accept_repeated_time_points():
    time = np.array([0.0, 1e-9, 1e-9, 2e-9, 3e-9])
    voltage = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    assert lock.rising_edges(time, voltage, 0.6).tolist() == [1e-9]


@pytest.mark.parametrize("time, voltage", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0], [0.0]),
])
def test_rising_edges_refuse_a_garbled_waveform(time, voltage):
    with pytest.raises(ValueError):
        lock.rising_edges(time, voltage, 0.5)


# TIME ERRORS
def test_a_late_divider_gives_a_positive_error():
    ref = np.arange(200) * PERIOD
    times, errors = lock.time_errors(ref, ref + 30e-12, PERIOD)
    assert np.allclose(errors, 30e-12)
    times, errors = lock.time_errors(ref, ref - 30e-12, PERIOD)
    assert np.allclose(errors, -30e-12)


def test_a_missed_cycle_inside_the_record_fails():
    ref = np.arange(200) * PERIOD
    div = np.delete(ref + 10e-12, 100)
    with pytest.raises(ValueError):
        lock.time_errors(ref, div, PERIOD)


def test_time_errors_refuse_empty_input():
    with pytest.raises(ValueError):
        lock.time_errors([], [1e-9, 2e-9], PERIOD)


# CRITERION
@pytest.mark.parametrize("offset, locked", [(40e-12, True), (-40e-12, True), (60e-12, False), (-60e-12, False)])
def test_mean_limit(offset, locked):
    assert lock.judge(np.full(128, offset)).locked is locked


@pytest.mark.parametrize("first, second, locked", [
    (0.0, 8e-12, True), (8e-12, 0.0, True), (0.0, 12e-12, False), (12e-12, 0.0, False),
])
def test_drift_between_the_halves(first, second, locked):
    errors = np.concatenate([np.zeros(500), np.full(64, first), np.full(64, second)])
    result = lock.judge(errors)
    assert result.locked is locked
    assert result.drift == pytest.approx(second - first)


def test_only_the_last_window_counts():
    errors = np.concatenate([np.full(300, 400e-12), np.zeros(128)])
    assert lock.judge(errors).locked
    assert not lock.judge(errors[:-3]).locked


def test_criterion_needs_a_full_window():
    with pytest.raises(ValueError):
        lock.judge(np.zeros(127))
    with pytest.raises(ValueError):
        lock.judge(np.concatenate([np.zeros(127), [np.nan]]))


def test_first_lock_time():
    # 300 ps for 200 cycles, then none: the first window that passes starts at
    # cycle 198, where its first half holds only two late cycles (9.4 ps).
    times = np.arange(400) * PERIOD
    errors = np.where(np.arange(400) < 200, 300e-12, 0.0)
    assert lock.first_lock_time(times, errors) == times[325]
    assert lock.first_lock_time(times, np.full(400, 100e-12)) is None


# KNOWN-ANSWER PAIR FROM A MODEL RUN
def model_run():
    edges = np.loadtxt(CASES / "lock_model_run.csv", delimiter=",")
    return lock.time_errors(edges[:, 0], edges[:, 1], PERIOD)


def counted_run(name):
    columns = np.loadtxt(CASES / name, delimiter=",")
    times, errors = lock.time_errors(columns[:, 0], columns[:, 1], PERIOD)
    return times, errors, columns[:, 2]


def test_locked_model_run_is_locked():
    times, errors = model_run()
    assert lock.judge(errors).locked


def test_same_run_with_a_frequency_ramp_is_not_locked():
    # A ramp of 100 kHz/us at the output moves every divider edge by
    # ramp t^2 / (2 fout), measured from the start of the run.
    times, errors = model_run()
    ramp, fout = 100e3 / 1e-6, 125e6 * (29 + 45056 / 2**17)
    assert not lock.judge(errors + ramp * times**2 / (2 * fout)).locked


# RATIO AND FIRST ERROR
RATIO = 29 + 45056 / 2**17


def test_counted_ratio_of_a_steady_count():
    cycles = np.arange(300) * 29.25 + 7.0
    assert lock.counted_ratio(cycles) == pytest.approx(29.25)
    assert lock.counted_ratio(np.concatenate([np.arange(100) * 31.0, 3100 + np.arange(129) * 29.0])) == \
        pytest.approx(29.0)


@pytest.mark.parametrize("cycles", [np.arange(128) * 29.0, np.full(200, 5.0),
                                    np.concatenate([np.arange(199) * 29.0, [np.nan]])])
def test_counted_ratio_refuses_short_or_garbled_counts(cycles):
    with pytest.raises(ValueError):
        lock.counted_ratio(cycles)


def test_cycles_from_a_frequency_step():
    time = np.array([0.0, 1e-9, 1e-9, 3e-9])
    frequency = np.array([2e9, 2e9, 4e9, 4e9])
    assert lock.cycles_at(time, frequency, [0.5e-9, 2e-9]) == pytest.approx([1.0, 6.0])
    with pytest.raises(ValueError):
        lock.cycles_at(time, frequency, [4e-9])
    with pytest.raises(ValueError):
        lock.cycles_at(time, frequency[:-1], [1e-9])


def steady(ratio, first=300e-12, count=300):
    errors = np.concatenate([[first], np.zeros(count - 1)])
    return errors, np.arange(count + 1) * ratio


@pytest.mark.parametrize("ratio, reasons", [
    (RATIO + 0.015, []), (RATIO - 0.015, []), (RATIO + 0.03, ["ratio"]), (RATIO - 0.03, ["ratio"]),
])
def test_ratio_limit(ratio, reasons):
    result = lock.settled(*steady(ratio), RATIO)
    assert result.reasons == reasons
    assert result.locked is not reasons


@pytest.mark.parametrize("first, locked", [(275e-12, True), (325e-12, True), (265e-12, False), (335e-12, False),
                                           (-300e-12, False)])
def test_first_error_window(first, locked):
    result = lock.settled(*steady(RATIO, first), RATIO)
    assert result.locked is locked
    assert result.first_error == pytest.approx(first)


def test_first_error_can_be_left_out():
    result = lock.settled(*steady(RATIO, 100e-12), RATIO, step=False)
    assert result.locked
    assert result.first_error == pytest.approx(100e-12)


def test_model_run_at_its_ratio_is_settled():
    times, errors, cycles = counted_run("lock_model_run.csv")
    result = lock.settled(errors, cycles, RATIO)
    assert result.locked, result.reasons
    assert result.ratio == pytest.approx(RATIO, abs=0.005)


def test_swapped_ratio_bits_are_not_settled():
    times, errors, cycles = counted_run("lock_swapped_ratio_bits.csv")
    result = lock.settled(errors, cycles, RATIO)
    assert not result.locked
    assert "ratio" in result.reasons
