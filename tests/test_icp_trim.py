import re
from pathlib import Path

import pytest

from model import icp_trim

RTL = Path(__file__).resolve().parents[1] / "rtl"


def test_constants_are_the_logic_own():
    trim = (RTL / "icp_trim.sv").read_text()
    assert re.search(r"GAIN_SCALE = 8'd(\d+);", trim).group(1) == str(icp_trim.GAIN_SCALE)
    assert re.search(r"WINDOWS = (\d+);", trim).group(1) == str(icp_trim.WINDOWS)
    sequencer = (RTL / "sequencer.sv").read_text()
    shifts = re.search(r"trim_difference\[11\] \? '0 : (.*?);", sequencer, re.S).group(1)
    assert sum(1 << int(shift) for shift in re.findall(r"<< (\d+)", shifts)) == icp_trim.BOUND


def test_code_16_at_100_mhz_per_v_and_1v2():
    # 0.24 V between the taps at 100 MHz/V is 24 MHz, 98.3 counts over eight windows
    difference = icp_trim.tap_difference(3.65e9, 3.674e9)
    assert difference == 98
    assert icp_trim.code(difference, 29, 0) == 16


def test_code_follows_the_gain_both_ways():
    assert icp_trim.code(2 * 98, 29, 0) == 8
    assert icp_trim.code(98 // 2, 29, 0) == 31
    assert icp_trim.code(107, 29, 70208) == 15
    assert icp_trim.code(1, 29, 0) == 31
    with pytest.raises(ValueError):
        icp_trim.code(0, 29, 0)
    with pytest.raises(ValueError):
        icp_trim.code(-5, 29, 0)


def test_bound_is_about_0p22_vdd_of_the_secant():
    difference = icp_trim.tap_difference(3.65e9, 3.674e9)
    # 0.2 VDD of secant is 24 MHz, so 0.219 VDD is about 26.3 MHz
    assert icp_trim.bound_hz(difference) == pytest.approx(280 * 98 / 2048 * 125e6 / 64)
    assert icp_trim.bound_hz(difference) == pytest.approx(1.094 * 24e6, rel=0.01)
