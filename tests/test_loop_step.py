import numpy as np
import pytest

from kakariki import step

PERIOD = 8e-9
CYCLES = np.arange(250)


def response(scale=1.0, tau=90e-9):
    return scale * 300e-12 * np.exp(-CYCLES * PERIOD / tau)


def test_identical_responses_agree():
    assert step.step_error_pct(response(), response(), PERIOD) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("model, transistors, expected", [
    (response(2.0), response(), 100.0), (response(), response(2.0), 50.0), (response(1.1), response(), 10.0),
])
def test_a_scaled_response_reads_its_scale(model, transistors, expected):
    assert step.step_error_pct(model, transistors, PERIOD) == pytest.approx(expected, rel=1e-6)


def test_a_slower_loop_is_caught():
    assert step.step_error_pct(response(tau=180e-9), response(), PERIOD) > 20


def test_a_pattern_that_sums_to_zero_over_a_block_is_ignored():
    pattern = np.tile([200e-12, -200e-12], CYCLES.size // 2)
    assert step.step_error_pct(response() + pattern, response(), PERIOD) == pytest.approx(0.0, abs=1e-6)


def test_only_the_span_counts():
    late = response().copy()
    late[200:] += 1e-9
    assert step.step_error_pct(late, response(), PERIOD) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("model, transistors", [
    (response()[:100], response()), (response(), response()[:100]),
    (np.concatenate([[np.nan], response()[1:]]), response()), (response(), np.zeros(250)),
])
def test_short_garbled_or_empty_records_fail(model, transistors):
    with pytest.raises(ValueError):
        step.step_error_pct(model, transistors, PERIOD)
