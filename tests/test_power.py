import numpy as np
import pytest

from kakariki import power

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             8.88e-04   0.00e+00   7.10e-08   8.88e-04  86.8%
Combinational          0.00e+00   0.00e+00   1.35e-07   1.35e-07   0.0%
Clock                  5.55e-05   7.93e-05   8.76e-09   1.35e-04  13.2%
----------------------------------------------------------------
Total                  9.44e-04   7.93e-05   2.15e-07   1.02e-03 100.0%
                          92.2%       7.7%       0.0%
"""


def test_constant_current_on_an_uneven_grid():
    time = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 10e-9])
    current = np.full(time.size, -20e-3)
    assert power.supply_power(time, current, 1.2, 0.0, 10e-9) == pytest.approx(24e-3, rel=1e-12)


def test_window_weights_time_not_samples():
    # 10 mA for the first nanosecond, densely sampled, then 30 mA for three
    time = np.concatenate([np.linspace(0, 1e-9, 1000), [1e-9 + 1e-15, 4e-9]])
    current = np.concatenate([np.full(1000, -10e-3), [-30e-3, -30e-3]])
    assert power.supply_power(time, current, 1.0, 0.0, 4e-9) == pytest.approx(25e-3, rel=1e-3)
    assert power.supply_power(time, current, 1.0, 2e-9, 4e-9) == pytest.approx(30e-3, rel=1e-9)


def test_ripple_averages_out():
    time = np.linspace(0, 10e-9, 10001)
    current = -(5e-3 + 3e-3 * np.sin(2 * np.pi * 1e9 * time))
    assert power.supply_power(time, current, 1.2, 0.0, 10e-9) == pytest.approx(6e-3, rel=1e-6)


def test_a_swapped_sign_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        power.supply_power(time, np.full(11, 5e-3), 1.2, 0.0, 1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (0.0, 2e-9), (1e-9, 0.5e-9)])
def test_a_window_outside_the_record_fails(start, stop):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        power.supply_power(time, np.full(11, -5e-3), 1.2, start, stop)


def test_garbled_current_fails():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, -5e-3)
    current[3] = np.nan
    with pytest.raises(ValueError):
        power.supply_power(time, current, 1.2, 0.0, 1e-9)


def test_sta_total():
    assert power.sta_total(REPORT) == pytest.approx(1.02e-3)


@pytest.mark.parametrize("report", ["", REPORT.replace("Total  ", "Sum  "), REPORT.replace("1.02e-03", "5.02e-03"),
                                    REPORT + REPORT])
def test_sta_total_refuses_a_garbled_report(report):
    with pytest.raises(ValueError):
        power.sta_total(report)
