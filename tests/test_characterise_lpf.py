import numpy as np
import pytest

from kakariki.lpf import LoopFilter, fit_lpf

PLAN = LoopFilter(16.1e3, 86e-12, 0.85e-12, 17.2e3, 0.95e-12, 0.0)
FREQUENCY = np.logspace(3, 9, 61)


def admittances(network=PLAN, frequency=FREQUENCY):
    return (frequency, *network.admittances(frequency))


def test_fit_recovers_the_filter():
    fitted = fit_lpf(*admittances())
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(PLAN, name), rel=1e-6), name
    assert fitted.error < 1e-6


def test_fit_tells_c1_from_c2():
    # C1 and C2 swapped is a different filter, so the fit must not return the plan's
    swapped = LoopFilter(16.1e3, 0.85e-12, 86e-12, 17.2e3, 0.95e-12, 0.0)
    fitted = fit_lpf(*admittances(swapped))
    assert fitted.c1 == pytest.approx(0.85e-12, rel=1e-6)
    assert fitted.c2 == pytest.approx(86e-12, rel=1e-6)


def test_fit_ignores_the_order_of_frequencies():
    frequency, y11, y21, y22 = admittances()
    order = np.random.default_rng(5).permutation(frequency.size)
    fitted = fit_lpf(frequency[order], y11[order], y21[order], y22[order])
    assert fitted.r1 == pytest.approx(PLAN.r1, rel=1e-6)
    assert fitted.c3 == pytest.approx(PLAN.c3, rel=1e-6)


def test_error_shows_a_network_of_another_shape():
    frequency, y11, y21, y22 = admittances()
    # a 5 kohm resistor in series with C2 is outside the fitted topology
    omega = 2j * np.pi * frequency
    y11 = y11 - omega * PLAN.c2 + omega * PLAN.c2 / (1 + omega * 5e3 * PLAN.c2)
    assert fit_lpf(frequency, y11, y21, y22).error > 0.05


def test_swapped_ports_fail():
    frequency, y11, y21, y22 = admittances()
    with pytest.raises(ValueError):
        fit_lpf(frequency, y22, y21, y11)


@pytest.mark.parametrize("case", ["nan", "length", "short", "repeat", "zero", "sign"])
def test_garbled_admittances_fail(case):
    frequency, y11, y21, y22 = admittances()
    if case == "nan":
        y11[10] = np.nan
    elif case == "length":
        y22 = y22[:-1]
    elif case == "short":
        frequency, y11, y21, y22 = frequency[:4], y11[:4], y21[:4], y22[:4]
    elif case == "repeat":
        frequency[5] = frequency[4]
    elif case == "zero":
        frequency[0] = 0.0
    elif case == "sign":
        y21 = -y21
    with pytest.raises(ValueError):
        fit_lpf(frequency, y11, y21, y22)
