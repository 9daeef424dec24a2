import numpy as np
import pytest

from kakariki import div32
from kakariki.waves import crossings, duty_cycles


def square(period, stop, step, duty=0.5, high=1.2, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, high, 0.0)


def divided(frequency, ratio, periods, step=2e-12, delay=37e-12):
    """A sine input and an output that rises on every ratio-th input cycle, after delay."""
    stop = (periods + 0.5) * ratio / frequency
    time = np.arange(0.0, stop, step)
    source = 0.225 * np.sin(2 * np.pi * frequency * time)
    output = np.where(((time - delay) * frequency / ratio) % 1.0 < 0.5, 1.2, 0.0)
    return time, source, output


# RATIO

@pytest.mark.parametrize("ratio", [32, 31, 33, 16])
def test_cycles_per_period_counts_the_ratio(ratio):
    time, source, output = divided(3.0e9, ratio, 6)
    inputs = crossings(time, source, 0.0, hysteresis=0.1)
    outputs = crossings(time, output, 0.6, hysteresis=0.2)
    cycles = div32.cycles_per_period(inputs, outputs)
    assert cycles.size >= 5
    assert cycles == pytest.approx(ratio, abs=0.01)


def test_correct_divider_has_no_errors_and_wrong_ones_do():
    for ratio, wrong in [(32, False), (31, True), (33, True), (16, True), (64, True)]:
        time, source, output = divided(4.5e9, ratio, 8)
        inputs = crossings(time, source, 0.0, hysteresis=0.1)
        outputs = crossings(time, output, 0.6, hysteresis=0.2)
        cycles = div32.cycles_per_period(inputs, outputs)
        errors = div32.ratio_errors(cycles, expected_periods=6)
        assert (errors > 0) == wrong, ratio


def test_one_swallowed_cycle_is_one_error():
    cycles = np.array([32.0, 32.0, 31.0, 32.0, 32.0, 32.0])
    assert div32.ratio_errors(cycles, expected_periods=6) == 1
    assert div32.ratio_errors(cycles[::-1], expected_periods=6) == 1


def test_missing_periods_count_as_errors():
    assert div32.ratio_errors(np.array([32.0, 32.0]), expected_periods=6) == 4
    assert div32.ratio_errors(np.array([]), expected_periods=6) == 6
    assert div32.cycles_per_period(np.linspace(0, 1e-8, 40), np.array([3e-9])).size == 0


def test_ratio_checks_reject_nonsense():
    with pytest.raises(ValueError):
        div32.ratio_errors(np.array([32.0]), expected_periods=0)
    with pytest.raises(ValueError):
        div32.cycles_per_period(np.array([1e-9]), np.array([0.0, 2e-9]))


# DUTY AND EDGES

def test_duty_cycle_of_a_known_wave():
    time, value = square(2e-9, 12e-9, 1e-12, duty=0.3, delay=0.2e-9)
    duties = duty_cycles(crossings(time, value, 0.6), crossings(time, value, 0.6, rising=False))
    assert duties == pytest.approx(0.3, abs=0.002)


def test_duty_needs_one_fall_in_each_period():
    with pytest.raises(ValueError):
        duty_cycles(np.array([0.0, 1.0, 2.0]), np.array([0.5]))


def test_rise_and_fall_times_are_not_swapped():
    step = 1e-12
    time = np.arange(0.0, 3e-9, step)
    # 100 ps linear rise at 0.5 ns, 300 ps linear fall at 1.5 ns
    value = np.interp(time, [0, 0.5e-9, 0.6e-9, 1.5e-9, 1.8e-9, 3e-9], [0, 0, 1.2, 1.2, 0, 0])
    rise = div32.transition_times(time, value, 0.12, 1.08)
    fall = div32.transition_times(time, value, 0.12, 1.08, rising=False)
    assert rise == pytest.approx([80e-12], abs=2e-12)
    assert fall == pytest.approx([240e-12], abs=2e-12)
    with pytest.raises(ValueError):
        div32.transition_times(time, value, 1.08, 0.12)


# SUMMARY OF RUNS

def run(summary, frequency, errors, current, swing, duty, rise):
    summary.add(frequency, errors, 6, current, swing, swing + 0.1, np.array([duty]), np.array([rise]),
                np.array([rise * 0.9]))


@pytest.mark.parametrize("order", [1, -1])
def test_summary_keeps_the_worst_run_in_either_order(order):
    runs = [(3.0e9, 0, 1.1e-3, 0.9, 0.49, 100e-12), (4.5e9, 2, 1.3e-3, 0.7, 0.53, 80e-12)][::order]
    summary = div32.Summary()
    for values in runs:
        run(summary, *values)
    assert summary.ratio_errors == 2
    assert summary.errors_by_frequency == {3.0e9: 0, 4.5e9: 2}
    assert summary.periods == 12
    assert summary.current == pytest.approx(1.3e-3)
    assert summary.swing_first == pytest.approx(0.7)
    assert summary.swing_second == pytest.approx(0.8)
    assert summary.duty_low == pytest.approx(0.49)
    assert summary.duty_high == pytest.approx(0.53)
    assert summary.rise == pytest.approx(100e-12)
    assert summary.fall == pytest.approx(90e-12)


def test_summary_of_a_dead_output_has_errors_and_no_edges():
    summary = div32.Summary()
    summary.add(3.0e9, 6, 0, 0.8e-3, 0.01, 0.01, np.array([]), np.array([]), np.array([]))
    assert summary.ratio_errors == 6
    assert not summary.has_edges
