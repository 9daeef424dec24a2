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


# RUNNING START AND CHORDS
def step_run(capacitance, swing=0.057, leak=-20e-9, step=14e-9, stop=54e-9):
    time = np.linspace(0, stop, 400001)
    vtune = np.where(time < step, 0.5, 0.5 + swing * np.clip((time - step) / 1e-9, 0, 1))
    current = leak - capacitance * swing * np.where((time >= step) & (time < step + 1e-9), 1e9, 0.0)
    differential = np.sin(2 * np.pi * 3.6e9 * time)
    return time, differential, vtune, current, step, stop


@pytest.mark.parametrize("capacitance", [0.35e-12, 0.95e-12])
@pytest.mark.parametrize("swing", [0.057, -0.057])
def test_step_capacitance_with_a_leak(capacitance, swing):
    found = oscillator.step_capacitance(*step_run(capacitance, swing))
    assert found == pytest.approx(capacitance, rel=2e-3)


def test_step_without_a_swing_or_cycles_fails():
    with pytest.raises(ValueError):
        oscillator.step_capacitance(*step_run(0.5e-12, swing=0.0))
    time, _, vtune, current, step, stop = step_run(0.5e-12)
    with pytest.raises(ValueError):
        oscillator.step_capacitance(time, np.full_like(time, 0.1), vtune, current, step, stop)


def test_running_start_kicks_each_gate_with_its_side():
    line = oscillator.start_line({"common": 0.72, "biases": [1.14, 0.684]})
    assert line == (".ic v(lp)=0.920000 v(ln)=0.520000 v(xvco.gp)=1.340000 v(xvco.gn)=0.940000 "
                    "v(xvco.gpl)=0.884000 v(xvco.gnl)=0.484000")
    lines = oscillator.deck_lines("vdd 0 0 0 0", "vtune vtune 0 0.6", start={"common": 0.72, "biases": [1.14, 0.684]})
    assert ".ic v(lp)=0.8 v(ln)=0.4" not in lines and line in lines


class Stepping:
    """A corner whose runs lose their step until the step given."""

    def __init__(self, works_at):
        self.works_at, self.tried = works_at, []

    def simulate(self, name, lines, vectors, control):
        step = control[0].split()[1]
        self.tried.append((name, step))
        if step != self.works_at:
            raise RuntimeError("ngspice failed in x: ['doAnalyses: TRAN:  Timestep too small; time = 6e-09']")
        return {"time": np.zeros(1)}, ""


@pytest.mark.parametrize("works_at, tries", [("5p", 1), ("4p", 2), ("3p", 3)])
def test_refined_runs_finer_only_where_the_step_is_lost(works_at, tries):
    corner = Stepping(works_at)
    oscillator.refined(corner, "chord", [], [], 54e-9)
    assert len(corner.tried) == tries and corner.tried[-1][1] == works_at


def test_refined_gives_up_below_3_ps():
    with pytest.raises(RuntimeError):
        oscillator.refined(Stepping("2p"), "chord", [], [], 54e-9)
