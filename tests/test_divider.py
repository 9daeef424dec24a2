import numpy as np
import pytest

from kakariki import divider

VDD = 1.2


def bit_waves(time, changes):
    """Bit waveforms of p3..s0 holding each ratio from its time on."""
    waves = np.zeros((6, time.size))
    for start, ratio in changes:
        for index, weight in enumerate(divider.WEIGHTS):
            waves[index, time >= start] = VDD if ratio & weight else 0.0
    return list(waves)


def test_ratio_read_before_each_edge():
    time = np.linspace(0, 40e-9, 4001)
    bits = bit_waves(time, [(0.0, 29), (10e-9, 33), (20e-9, 26)])
    assert list(divider.ratios_at(time, bits, [9e-9, 12e-9, 30e-9], VDD)) == [29, 33, 26]
    # an edge exactly at a change still reads the ratio held before it
    assert divider.ratios_at(time, bits, [10e-9], VDD)[0] == 29


def test_ratio_needs_six_clean_bits():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        divider.ratios_at(time, [np.zeros(11)] * 5, [0.5e-9], VDD)
    bad = [np.zeros(11)] * 6
    bad[2] = np.full(11, np.nan)
    with pytest.raises(ValueError):
        divider.ratios_at(time, bad, [0.5e-9], VDD)
    with pytest.raises(ValueError):
        divider.ratios_at(time, [np.zeros(11)] * 6, [2e-9], VDD)


def test_counts_of_a_known_divider():
    clock = np.arange(400) * 0.25e-9 + 0.1e-9
    ratios = [29, 30, 26, 33, 28]
    div = [clock[1] - 0.05e-9]
    position = 1
    for ratio in ratios:
        position += ratio
        div.append(clock[position] - 0.05e-9)
    counted = divider.period_counts(div, clock)
    assert list(counted) == ratios
    assert divider.miscounts(counted, ratios) == 0
    # a divider counting one more or one less is seen in both directions
    assert divider.miscounts(counted, [30, 30, 26, 33, 28]) == 1
    assert divider.miscounts(counted, [29, 30, 26, 32, 28]) == 1


def test_counts_refuse_garbled_records():
    with pytest.raises(ValueError):
        divider.period_counts([1e-9], np.arange(10) * 1e-10)
    with pytest.raises(ValueError):
        divider.period_counts([1e-9, 0.5e-9], np.arange(10) * 1e-10)
    with pytest.raises(ValueError):
        divider.period_counts([0.1e-9, 2e-9], np.arange(10) * 1e-10)
    with pytest.raises(ValueError):
        divider.miscounts([29, 30], [29])


def test_counts_hold_when_the_divider_edge_sits_between_oscillator_edges():
    # edges half a period after their oscillator edge, jittering by 2 % of it
    period = 0.25e-9
    clock = np.arange(400) * period
    ratios = [29, 30, 26, 33, 28, 31]
    positions = np.cumsum([1] + ratios)
    jitter = np.array([0.02, -0.02, 0.02, -0.02, 0.02, -0.02, 0.02]) * period
    div = clock[positions] + 0.5 * period + jitter
    assert list(divider.period_counts(div, clock)) == ratios


def test_counts_hold_when_the_divider_edge_jitters_across_an_oscillator_edge():
    # an even number of edges, half just before and half just after their
    # oscillator edge, as seen at ff
    period = 0.25e-9
    clock = np.arange(400) * period
    ratios = [30, 31, 32, 33, 26, 27, 28, 29, 30]
    positions = np.cumsum([2] + ratios)
    jitter = np.array([0.01, -0.01, -0.02, 0.01, 0.01, -0.01, -0.02, 0.01, 0.01, -0.01]) * period
    div = clock[positions] + jitter
    assert list(divider.period_counts(div, clock)) == ratios


def divider_after_history(ratios, base, step, period=0.25e-9):
    """Clock and divider edges whose delay grows by step after a period of ratio 31."""
    clock = np.arange(sum(ratios) + 20) * period
    positions = np.cumsum([3] + list(ratios))
    delays = np.full(positions.size, base)
    delays[1:] += step * (np.asarray(ratios) == 31)
    return clock, clock[positions] + delays, delays


def test_delays_and_spread_of_a_known_pattern():
    ratios = [28, 31] * 6
    clock, div, delays = divider_after_history(ratios, 80e-12, 3e-12)
    measured = divider.edge_delays(div, clock)
    assert np.allclose(measured, delays, atol=1e-15)
    labels = divider.modulus_history(ratios, depth=1)
    spread, means = divider.delay_spread(measured, labels)
    assert spread == pytest.approx(3e-12, abs=1e-15)
    assert means[(31,)] - means[(28,)] == pytest.approx(3e-12, abs=1e-15)


def test_delays_do_not_wrap_at_a_clock_edge():
    # delays of -2 and +2 ps keep their 4 ps step; they may read a whole
    # period later, but all of them alike
    ratios = [28, 31] * 6
    clock, div, delays = divider_after_history(ratios, -2e-12, 4e-12)
    measured = divider.edge_delays(div, clock)
    offset = (measured - delays) / 0.25e-9
    assert np.allclose(offset, np.round(offset[0]), atol=1e-6)
    assert divider.delay_spread(measured, divider.modulus_history(ratios, 1))[0] == pytest.approx(4e-12, abs=1e-15)


def test_spread_takes_the_extremes_in_either_order():
    labels = ["a"] * 3 + ["b"] * 3 + ["c"] * 3
    early_first = [1.0, 1.0, 1.0, 5.0, 5.0, 5.0, 2.0, 2.0, 2.0]
    late_first = [5.0, 5.0, 5.0, 1.0, 1.0, 1.0, 2.0, 2.0, 2.0]
    assert divider.delay_spread(early_first, labels)[0] == pytest.approx(4.0)
    assert divider.delay_spread(late_first, labels)[0] == pytest.approx(4.0)


def test_history_labels_follow_the_periods():
    assert divider.modulus_history([28, 31, 31], depth=2) == [None, None, (28, 31), (31, 31)]


def test_spread_refuses_garbled_input():
    labels = ["a"] * 3 + ["b"] * 3
    with pytest.raises(ValueError):
        divider.delay_spread([1.0] * 5, labels)
    with pytest.raises(ValueError):
        divider.delay_spread([1.0, 2.0, np.nan, 1.0, 1.0, 1.0], labels)
    with pytest.raises(ValueError):
        divider.delay_spread([1.0] * 6, ["a"] * 6)
    with pytest.raises(ValueError):
        divider.delay_spread([1.0] * 6, ["a"] * 4 + ["b"] * 2)
    clock = np.arange(100) * 0.25e-9
    with pytest.raises(ValueError):
        divider.edge_delays([1e-9, 30e-9], clock)
    with pytest.raises(ValueError):
        divider.edge_delays([2e-9, 1e-9], clock)
    with pytest.raises(ValueError):
        divider.edge_delays([1e-9, np.nan], clock)
