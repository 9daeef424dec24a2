import numpy as np
import pytest

from kakariki.loop_response import bandwidth, peaking_db


def second_order(frequency, natural, damping):
    s = 2j * np.pi * frequency
    w = 2 * np.pi * natural
    return (2 * damping * w * s + w**2) / (s**2 + 2 * damping * w * s + w**2)


def first_order(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


FREQUENCY = np.geomspace(1e4, 1e8, 801)


# KNOWN ANSWERS
def test_first_order_corner():
    assert bandwidth(FREQUENCY, first_order(FREQUENCY, 2e6)) == pytest.approx(2e6, rel=0.01)


def test_a_wider_loop_reads_wider():
    narrow = bandwidth(FREQUENCY, first_order(FREQUENCY, 1e6))
    wide = bandwidth(FREQUENCY, first_order(FREQUENCY, 2e6))
    assert wide / narrow == pytest.approx(2, rel=0.02)


def test_second_order_peaking_and_bandwidth():
    # damping 1: |H|^2 = (1 + 4x^2) / (1 + x^2)^2 peaks at 4/3 (1.249 dB) and
    # falls to 1/2 at x^2 = 3 + sqrt(10)
    response = second_order(FREQUENCY, 1e6, 1.0)
    assert peaking_db(FREQUENCY, response) == pytest.approx(10 * np.log10(4 / 3), abs=0.01)
    assert bandwidth(FREQUENCY, response) == pytest.approx(1e6 * np.sqrt(3 + np.sqrt(10)), rel=0.01)


def test_no_peaking_reads_zero():
    assert peaking_db(FREQUENCY, first_order(FREQUENCY, 1e6)) == 0.0


def test_response_relative_to_its_low_frequency_value():
    response = 29.3 * first_order(FREQUENCY, 2e6)
    assert bandwidth(FREQUENCY, response) == pytest.approx(2e6, rel=0.01)
    assert peaking_db(FREQUENCY, response) == 0.0


# GARBLED INPUT
def test_a_sweep_that_never_falls_fails():
    with pytest.raises(ValueError):
        bandwidth(FREQUENCY, first_order(FREQUENCY, 1e9))


@pytest.mark.parametrize("frequency, response", [
    (FREQUENCY[::-1], first_order(FREQUENCY, 1e6)),
    (FREQUENCY, first_order(FREQUENCY, 1e6)[:-1]),
    (FREQUENCY[:2], first_order(FREQUENCY[:2], 1e6)),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1.0)),
    (FREQUENCY, np.zeros(FREQUENCY.size)),
])
def test_garbled_sweeps_fail(frequency, response):
    with pytest.raises(ValueError):
        bandwidth(frequency, response)
