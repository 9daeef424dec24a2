import numpy as np
import pytest

from kakariki import oscillator


def ramp_run(capacitance, cycles_per_ns=3.6, low=0.55, high=0.65):
    time = np.linspace(0, oscillator.RAMP_STOP, 200001)
    slope = (high - low) / (oscillator.RAMP_STOP - oscillator.RAMP_START)
    vtune = np.where(time < oscillator.RAMP_START, low, low + slope * (time - oscillator.RAMP_START))
    current = np.where(time < oscillator.RAMP_START, 0.0, -capacitance * slope)
    differential = np.sin(2 * np.pi * cycles_per_ns * 1e9 * time)
    return time, differential, vtune, current


@pytest.mark.parametrize("capacitance", [0.5e-12, 1.45e-12])
def test_known_capacitance(capacitance):
    assert oscillator.varactor_capacitance(*ramp_run(capacitance)) == pytest.approx(capacitance, rel=1e-3)


def test_falling_vtune_fails():
    with pytest.raises(ValueError):
        oscillator.varactor_capacitance(*ramp_run(0.5e-12, low=0.65, high=0.55))


def test_stopped_oscillator_fails():
    time, _, vtune, current = ramp_run(0.5e-12)
    with pytest.raises(ValueError):
        oscillator.varactor_capacitance(time, np.full_like(time, 0.1), vtune, current)


def test_deck_lines_carry_band_and_tail_gate():
    lines = oscillator.deck_lines("vdd 0 0 0 0", "vtune vtune 0 0.6", tailgate=0.339)
    assert "xvco lp ln vtune vdd 0 0 0 0 ib_vco vdd 0 vco" in lines
    assert lines[-1] == ".ic v(xvco.tailgate)=0.339000"
    assert not any("tailgate" in line for line in oscillator.deck_lines("0 0 0 0 0", "vtune vtune 0 0.6"))
