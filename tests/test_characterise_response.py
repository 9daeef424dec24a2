import numpy as np
import pytest

from kakariki.response import charge_asymmetry, echoed, pulse_charges, settling_time, thevenin, worst_signed


# DECK OUTPUT
def test_echoed_values():
    text = "noise\nicp_up_16 = 1.6e-4 1.61e-4 1.59e-4\nother = 2\n"
    assert echoed(text, "icp_up_16", 3) == [1.6e-4, 1.61e-4, 1.59e-4]


@pytest.mark.parametrize("text", [
    "icp = 1 2\n",
    "icp = 1 2 3\nicp = 1 2 3\n",
    "icp = 1 nan 3\n",
    "icp = 1 x 3\n",
    "icp_up = 1 2 3\n",
    "icp =\n",
])
def test_missing_or_garbled_echo_fails(text):
    with pytest.raises(ValueError):
        echoed(text, "icp", 3)


# SETTLING
def exponential(final, start_value, tau, stop=40e-6, step=10e-9, at=1e-6):
    time = np.arange(0, stop, step)
    value = np.where(time < at, start_value, final + (start_value - final) * np.exp(-(time - at) / tau))
    return time, value


def test_settling_of_an_exponential():
    time, value = exponential(0.6, 0.48, 2e-6)
    # 0.12 V to 5 mV takes tau ln(24)
    assert settling_time(time, value, 1e-6, 5e-3, final=0.6) == pytest.approx(2e-6 * np.log(24), rel=1e-3)


def test_settling_either_way():
    rising = settling_time(*exponential(0.6, 0.48, 2e-6), 1e-6, 5e-3, final=0.6)
    falling = settling_time(*exponential(0.48, 0.6, 2e-6), 1e-6, 5e-3, final=0.48)
    slower = settling_time(*exponential(0.48, 0.6, 3e-6), 1e-6, 5e-3, final=0.48)
    assert rising == pytest.approx(falling, rel=1e-3)
    assert slower == pytest.approx(1.5 * falling, rel=1e-3)


@pytest.mark.parametrize("case", ["late", "flat", "outside", "nan", "tolerance", "start"])
def test_settling_that_cannot_be_read_fails(case):
    time, value = exponential(0.6, 0.48, 2e-6)
    start, tolerance, final = 1e-6, 5e-3, 0.6
    if case == "late":
        time, value = exponential(0.6, 0.48, 12e-6)
    elif case == "flat":
        value = np.full_like(time, 0.6)
    elif case == "outside":
        final = 0.5
    elif case == "nan":
        value[50] = np.nan
    elif case == "tolerance":
        tolerance = 0.0
    elif case == "start":
        start = 50e-6
    with pytest.raises(ValueError):
        settling_time(time, value, start, tolerance, final)


# DC SOURCES
def test_thevenin_of_a_resistive_divider():
    voltage = np.arange(0.2, 1.001, 0.01)
    current = (0.48 - voltage) / 15e3
    open_voltage, resistance = thevenin(voltage, current)
    assert open_voltage == pytest.approx(0.48, abs=1e-9)
    assert resistance == pytest.approx(15e3, rel=1e-9)


def test_thevenin_in_either_sweep_order():
    voltage = np.arange(0.2, 1.001, 0.01)
    current = (0.72 - voltage) / 14e3 + 0.1 * (0.72 - voltage) ** 3 / 14e3
    forward = thevenin(voltage, current)
    backward = thevenin(voltage[::-1], current[::-1])
    assert forward == pytest.approx(backward)
    assert forward[1] == pytest.approx(14e3, rel=1e-3)


@pytest.mark.parametrize("case", ["sink", "no crossing", "two crossings", "nan", "sparse", "length"])
def test_thevenin_refuses_what_is_no_source(case):
    voltage = np.arange(0.2, 1.001, 0.01)
    current = (0.48 - voltage) / 15e3
    if case == "sink":
        current = -current
    elif case == "no crossing":
        current = current + 1e-3
    elif case == "two crossings":
        current = (voltage - 0.4) * (voltage - 0.8)
    elif case == "nan":
        current[3] = np.nan
    elif case == "sparse":
        voltage, current = voltage[::10], current[::10]
    elif case == "length":
        current = current[:-1]
    with pytest.raises(ValueError):
        thevenin(voltage, current)


# PUMP CHARGE
def test_pulse_charges_of_square_pulses():
    time = np.arange(0, 40e-9, 1e-12)
    current = np.zeros_like(time)
    current[(time >= 2e-9) & (time < 3e-9)] = 160e-6
    current[(time >= 6e-9) & (time < 7e-9)] = -150e-6
    up, down = pulse_charges(time, current, [1.5e-9, 5.5e-9], 4e-9)
    assert up == pytest.approx(160e-15, rel=2e-3)
    assert down == pytest.approx(-150e-15, rel=2e-3)


def test_asymmetry_sign_and_size():
    assert charge_asymmetry(160e-15, 150e-15) == pytest.approx(200 * 10 / 310)
    assert charge_asymmetry(150e-15, 160e-15) == pytest.approx(-200 * 10 / 310)


@pytest.mark.parametrize("up, down", [(160e-15, -150e-15), (-160e-15, 150e-15), (0.0, 1e-15), (np.nan, 1e-15)])
def test_asymmetry_refuses_a_charge_of_the_wrong_sign(up, down):
    with pytest.raises(ValueError):
        charge_asymmetry(up, down)


def test_worst_signed_in_either_order():
    assert worst_signed([1.0, -4.0, 3.0]) == -4.0
    assert worst_signed([3.0, -4.0, 1.0]) == -4.0
    assert worst_signed([-1.0, 4.0, -3.0]) == 4.0
    with pytest.raises(ValueError):
        worst_signed([])
