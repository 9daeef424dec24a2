import argparse
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# benches/model.py shares its name with the model package, so this script's
# own folder leaves the path.
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT))

from kakariki import correction, divider, lock, power, provenance, step  # noqa: E402
from kakariki.corner import WHOLE_DECK_SHUNTS, OPERATING_POINT_FAILED, Corner, bits, logged, tie, tran  # noqa: E402
from kakariki.logic_power import logic_power  # noqa: E402
from kakariki.ngspice import children_cpu  # noqa: E402
from kakariki.oscillator import frequency, oscillator, oscillator_deck, varactor  # noqa: E402
from kakariki.tank import fit_tank  # noqa: E402
from kakariki.waves import window_mean  # noqa: E402
from model import characterise, runs  # noqa: E402

FREF = 125e6
PERIOD = 1 / FREF
N, K = 29, 45056
RATIO = N + K / 2**17
TARGET = FREF * RATIO
ICODE = 16
ICP = 10e-6 * ICODE                 # design value, so a weak pump shows as a short charge
PHASE_ERROR = lock.STEP
FIT_POINTS = (0.3, 0.45, 0.6, 0.75, 0.9)
ENABLE = 24e-9                      # oscillator and counters running by then
AVERAGED = 6                        # divider periods that place the reference
CHECKED = 10                        # reference cycles of the transistor run
HALF = CHECKED // 2
HOLD = 30e-9                        # detector idle in the settling run while bias and pump settle
START = 40e-9                       # the full run's start-state runs, pump off
TAILGATE = "xsynth.xvco.tailgate"   # the oscillator's filtered tail gate
PS_PINS = ("p3", "p2", "p1", "p0", "s1", "s0")
FILTER_NODES = {"vcp": "v(xsynth.vcp)", "n1": "v(xsynth.xlpf.n1)", "vtune": "v(xsynth.vtune)"}

# The frequency still creeps up as the oscillator's tail filter settles, so
# every reading of the band search and fit takes the same window, 9 to 15 ns
# (22 cycles). It reads 0.1 to 0.5 MHz below the full run's window of 10 to
# 20 ns, which moves vlock by about 4 mV and Kvco by 0.7 % at tt.
READING = {"start": 9e-9, "stop": 15e-9, "klu": True}


def logic_drivers(supply):
    """The modulator's outputs through kit buffers, as synthesised logic drives them."""
    lines = [f"xlogic div q3 q2 q1 q0 r1 r0 {supply} 0 dsm3_logic n={N} k={K}"]
    for pin, source in zip(PS_PINS, ("q3", "q2", "q1", "q0", "r1", "r0")):
        lines.append(f"xdrive_{pin} {pin} {source} {supply} 0 sg13g2_buf_1")
    return lines


# OSCILLATOR AT THIS CORNER
def settled_tailgate(corner, band):
    """The oscillator's tail gate preset that starts it as it runs once its tail filter has settled.

    The gate's filter holds it for microseconds, so a run from an operating point
    starts with the gate lifted by the tank's start (see start_state); the preset
    is the operating point less that lift, read over START at mid-window.
    """
    lines = oscillator_deck(corner, "oscillator tail gate at start", band, "vtune vtune 0 0.6")
    waves, _ = corner.simulate("tailgate_lift", lines, ["v(lp)", "v(ln)", "v(xvco.tailgate)"], tran(START, "5p"),
                               run="start")
    gate = waves["v(xvco.tailgate)"]
    return 2 * gate[0] - window_mean(waves["time"], gate, START - 5e-9, START)


def filter_capacitance(corner):
    """C1, C2 and C3 of the loop filter at this corner, from the admittance at vcp and vtune.

    At 100 MHz the vcp port with vtune grounded sees C2, because R1 hides C1,
    and the vtune port with vcp grounded sees C3. At 1 kHz both ports tied
    together see all three.
    """
    lines = [
        "loop filter capacitance",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "xvcp a a_t 0 lpf", "va a 0 dc 0.6 ac 1", "va_t a_t 0 dc 0.6",
        "xvtune b_p b 0 lpf", "vb b 0 dc 0.6 ac 1", "vb_p b_p 0 dc 0.6",
        "xboth c c 0 lpf", "vc c 0 dc 0.6 ac 1",
    ]
    control = [
        "ac lin 1 100meg 100meg",
        "let c2 = -imag(i(va)) / (2 * pi * 1e8)",
        "let c3 = -imag(i(vb)) / (2 * pi * 1e8)",
        "echo c2 = $&c2",
        "echo c3 = $&c3",
        "ac lin 1 1k 1k",
        "let ctotal = -imag(i(vc)) / (2 * pi * 1e3)",
        "echo ctotal = $&ctotal",
    ]
    _, log = corner.simulate("filter", lines, ["i(va)", "i(vb)", "i(vc)"], control, waves=False)
    c2, c3, total = (logged(log, name) for name in ("c2", "c3", "ctotal"))
    values = {"vcp": c2, "n1": total - c2 - c3, "vtune": c3}
    if not all(0.1e-12 < value < 500e-12 for value in values.values()):
        raise RuntimeError(f"the filter's capacitances read {values}")
    return values


def choose_band(corner, tailgate=None, **reading):
    """The band whose mid-window frequency is nearest the target, by successive approximation.

    Returns the band and every band's frequency that the search read at 0.6 V.
    """
    code, measured = 0, {}
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        measured[trial] = oscillator(corner, trial, 0.6, tailgate, **reading)
        if measured[trial] <= TARGET:
            code = trial
    for band in (code, code + 1):
        if band <= 31 and band not in measured:
            measured[band] = oscillator(corner, band, 0.6, tailgate, **reading)
    band = min((b for b in (code, code + 1) if b in measured), key=lambda b: abs(measured[b] - TARGET))
    return band, measured


def fit_band(corner, band, at_mid, tailgate=None, **reading):
    """Quadratic fit of the band's frequency about 0.6 V, and the frequencies it was fitted to."""
    points = {vtune: at_mid if vtune == 0.6 else oscillator(corner, band, vtune, tailgate, **reading)
              for vtune in FIT_POINTS}
    volts = np.array(sorted(points))
    hertz = np.array([points[v] for v in volts])
    if np.any(np.diff(hertz) <= 0):
        raise RuntimeError("the oscillator's frequency does not rise with vtune")
    kv2, kv, f0 = np.polyfit(volts - 0.6, hertz, 2)
    return {"f0": f0, "kv": kv, "kv2": kv2}, points


def solve(fit, frequency_wanted, vdd):
    roots = np.roots([fit["kv2"], fit["kv"], fit["f0"] - frequency_wanted])
    found = [r.real + 0.6 for r in roots if abs(r.imag) < 1e-9 and 0.0 <= r.real + 0.6 <= vdd]
    if not found:
        raise RuntimeError("the chosen band cannot reach the target")
    return min(found, key=lambda v: abs(v - 0.6))


# TRANSISTOR LOOP
def transistor_deck(corner, band, vlock, tailgate=None):
    """The whole loop on transistors; tailgate, if given, presets the oscillator's filtered tail gate (V)."""
    lines = corner.preamble("transistor loop")
    lines += [
        "vlogic vlogic 0 {vdd}",
        "vserial vserial 0 {vdd}",
        "vref refsrc 0 pulse(0 {vdd} 1n 200p 200p 3.8n 8n)",
        "rref refsrc ref_in 50",
        "ven en_command 0 pwl(0 0 1 0)",
        "xen cp_en en_command vlogic 0 sg13g2_buf_1",
        f"xsynth ref_in lp ln clk_p clk_n {tie(bits(band, 5))} {tie(bits(ICODE, 5))} vdd cp_en 0 0 0 "
        f"{' '.join(PS_PINS)} ref div mon ref_late div_late vdd 0 synth",
        "xcoil lp ln 0 coil",
        "xserial clk_p clk_n vserial 0 serializer_input",
        *logic_drivers("vlogic"),
        f".ic v(lp)=0.8 v(ln)=0.4 v(xsynth.vcp)={vlock:.4f} v(xsynth.vtune)={vlock:.4f} v(xsynth.xlpf.n1)={vlock:.4f}",
        *([f".ic v({TAILGATE})={tailgate:.6f}"] if tailgate is not None else []),
    ]
    vectors = ["v(ref_in)", "v(ref)", "v(div)", "v(lp)", "v(ln)", *(f"v({pin})" for pin in PS_PINS),
               *FILTER_NODES.values(), f"v({TAILGATE})", "i(vdd)"]
    return lines, vectors


def start_state(corner, band, vlock, kvco, shunts=WHOLE_DECK_SHUNTS):
    """Tail gate and vtune at which the whole deck starts as it runs once settled.

    The oscillator's tail gate sits behind a filter of about 6 us. A run from an
    operating point starts the tank from rest, its swing lifts the tail's mean
    voltage, and M6's gate-drain capacitance lifts the filtered gate by a few mV,
    which then decays over microseconds: the oscillator starts some 10 MHz low and
    drifts up by about 1.7 MHz/us at tt. A powered chip has run far longer than
    that before its loop closes. The first run, pump off, reads the lift over
    START; the second starts the gate that much below its operating point, so it
    starts where it settles, and reads the deck's own frequency at vlock, from
    which vtune is moved by Kvco onto the target. Returns (tailgate, vtune).
    """
    control = [f"tran 5p {START:.6e} 0 5p"]
    lines, vectors = transistor_deck(corner, band, vlock)
    waves, _ = corner.simulate("start_lift", lines, vectors, control, run="start", shunts=shunts)
    gate = waves[f"v({TAILGATE})"]
    lift = window_mean(waves["time"], gate, START - 5e-9, START) - gate[0]
    tailgate = gate[0] - lift
    lines, vectors = transistor_deck(corner, band, vlock, tailgate)
    waves, _ = corner.simulate("start_settled", lines, vectors, control, run="start", shunts=shunts)
    gate = waves[f"v({TAILGATE})"]
    held = window_mean(waves["time"], gate, START - 5e-9, START) - (tailgate + lift)
    measured = frequency(waves, START / 2)
    vtune = vlock - (measured - TARGET) / kvco
    print(f"full_tailgate_lift_mv = {lift * 1e3:.3f}")
    print(f"full_tailgate_residue_mv = {held * 1e3:.3f}")
    print(f"full_start_offset_mhz = {(measured - TARGET) / 1e6:.3f}")
    print(f"full_vpreset_v = {vtune:.4f}")
    return tailgate, vtune


def place_reference(vdd, pause):
    """Control lines that place the reference at the first pause and enable the pump.

    The divider's mean phase over AVERAGED periods is taken, the reference is
    moved to lead it by the phase error, and the pump is enabled 5 ns before
    a divider edge, after the detector's last pulse of the old phase.
    """
    half = vdd / 2
    return [
        f"meas tran ref_in_edge when v(ref_in)={half} rise=2",
        f"meas tran ref_edge when v(ref)={half} rise=2",
        "let total = 0",
        "let count = 1",
        f"while count <= {AVERAGED}",
        "  set rank = \"$&count\"",
        f"  meas tran edge when v(div)={half} rise=$rank from={ENABLE:.6e}",
        f"  let total = total + edge - (count - 1) * {PERIOD:.6e}",
        "  let count = count + 1",
        "end",
        f"let phase = total / {AVERAGED}",
        # The oscillator's own frequency error moves the divider by drift
        # between the averaged periods and the middle of the first half, so
        # the reference leads by that much more.
        f"meas tran cycle_first when v(lp)=v(ln) rise=20 from={ENABLE:.6e}",
        f"meas tran cycle_last when v(lp)=v(ln) rise=120 from={ENABLE:.6e}",
        f"let drift = {8 + HALF / 2 - (AVERAGED - 1) / 2:.1f} / {FREF:.6e} * (100 / (cycle_last - cycle_first) / {TARGET:.9e} - 1)",
        # the pulse crosses mid-supply halfway up its 200 ps edge
        f"let start = phase - {PHASE_ERROR:.6e} - drift - (ref_edge - ref_in_edge) - 100p",
        f"let start = start - floor(start / {PERIOD:.6e}) * {PERIOD:.6e}",
        f"let enable = phase + (floor(({pause:.6e} - phase) / {PERIOD:.6e}) + 3) * {PERIOD:.6e} - 5n",
        "set start_text = \"$&start\"",
        "set enable_text = \"$&enable\"",
        "let enable_end = enable + 50p",
        "set enable_end_text = \"$&enable_end\"",
        f"alter @vref[pulse] = [ 0 {vdd} $start_text 200p 200p 3.8n 8n ]",
        f"alter @ven[pwl] = [ 0 0 $enable_text 0 $enable_end_text {vdd} ]",
        "echo enable_time = $&enable",
        "echo reference_start = $&start",
    ]


def move_reference(vdd):
    """Control lines that pause after the first half and move the reference so the divider leads.

    The pause falls about 6 ns after the fifth reference edge, with the
    reference low and the detector idle. Moving the reference later by less
    than 2 ns keeps it low there, so no edge is made or lost.
    """
    half = vdd / 2
    lines = [
        f"let second = enable + {HALF - 1} * {PERIOD:.6e} + 11n",
        "set second_text = \"$&second\"",
        "stop when time > $second_text",
        "resume",
        "let total = 0",
        "let count = 1",
        f"while count <= {HALF}",
        "  set rank = \"$&count\"",
        f"  meas tran ref_k when v(ref)={half} rise=$rank from=$enable_text",
        f"  meas tran div_k when v(div)={half} rise=$rank from=$enable_text",
        "  let total = total + div_k - ref_k",
        "  let count = count + 1",
        "end",
        f"let late = total / {HALF}",
        "let window = second - 27n",
        "set window_text = \"$&window\"",
        "meas tran cycle_first when v(lp)=v(ln) rise=1 from=$window_text",
        "meas tran cycle_last when v(lp)=v(ln) rise=91 from=$window_text",
        # the middle of the second half lies HALF periods after that of the first
        f"let shift = late - {HALF} * {PERIOD:.6e} * (90 / (cycle_last - cycle_first) / {TARGET:.9e} - 1) "
        f"+ {PHASE_ERROR:.6e}",
        "let moved = start + shift",
        "set moved_text = \"$&moved\"",
        f"alter @vref[pulse] = [ 0 {vdd} $moved_text 200p 200p 3.8n 8n ]",
        "echo second_pause = $&second",
        "echo reference_shift = $&shift",
        "delete all",
        "resume",
    ]
    return lines


def transistor(corner, band, vlock, stop, name, both_halves=True, tailgate=None, shunts=WHOLE_DECK_SHUNTS,
               klu=False):
    """Every block as transistors, with the pump off until the reference is placed.

    The run pauses once the divider has run AVERAGED periods after start-up
    and places the reference so that the divider lags it by the phase error.
    With both_halves, a second pause after HALF checked cycles moves the
    reference so that the divider leads it by as much.
    """
    pause = ENABLE + AVERAGED / FREF + 1e-9
    lines, vectors = transistor_deck(corner, band, vlock, tailgate)
    control = [f"stop when time > {pause:.6e}", f"tran 5p {stop:.6e} 0 5p", *place_reference(corner.vdd, pause),
               "delete all"]
    control += move_reference(corner.vdd) if both_halves else ["resume"]
    return corner.simulate(name, lines, vectors, control, run="full" if name == "full" else "transistor",
                           shunts=shunts, klu=klu)


def edges(waves, name, vdd):
    return lock.rising_edges(waves["time"], waves[f"v({name})"], vdd / 2)


def count_check(waves, start, vdd):
    div = edges(waves, "div", vdd)
    div = div[div > start]
    clock_edges = lock.rising_edges(waves["time"], waves["v(lp)"] - waves["v(ln)"], 0.0)
    counted = divider.period_counts(div, clock_edges)
    wanted = divider.ratios_at(waves["time"], [waves[f"v({pin})"] for pin in PS_PINS], div[:-1], vdd)
    return divider.miscounts(counted, wanted), counted.size


def transistor_cycles(waves, div):
    """Oscillator cycles counted up to each divider edge of the transistor deck."""
    clock_edges = lock.rising_edges(waves["time"], waves["v(lp)"] - waves["v(ln)"], 0.0)
    return np.concatenate([[0.0], np.cumsum(divider.period_counts(div, clock_edges))])


def filter_volts(waves, at):
    """The filter's node voltages about an instant between detector pulses.

    vtune carries the varactor's ripple at twice the oscillator's frequency,
    about 10 mV, so each node is averaged over a nanosecond.
    """
    return {node: window_mean(waves["time"], waves[vector], at - 0.5e-9, at + 0.5e-9)
            for node, vector in FILTER_NODES.items()}


def correction_check(waves, log, capacitance, vdd):
    """The two halves of the transistor run against Icp times their summed error."""
    enable, second = logged(log, "enable_time"), logged(log, "second_pause")
    shift = logged(log, "reference_shift")
    if not 0 < shift < 2e-9:
        raise RuntimeError(f"the reference was moved by {shift * 1e12:.0f} ps, outside its low phase")
    end = second + HALF * PERIOD
    if end + 0.5e-9 > waves["time"][-1]:
        raise RuntimeError("the transistor run ends before its second half")
    ref, div = edges(waves, "ref", vdd), edges(waves, "div", vdd)
    times, errors = lock.time_errors(ref[ref > enable], div[div > enable - 0.5 * PERIOD], PERIOD)
    # the late half's charge is taken from before the enable edge, so that a
    # step at the enable counts against the pump
    halves = {}
    for label, (start, stop), late in (("late", (enable - 1e-9, second), True), ("early", (second, end), False)):
        inside = (times > start) & (times < stop)
        if np.count_nonzero(inside) != HALF:
            raise RuntimeError(f"the {label} half holds {np.count_nonzero(inside)} reference cycles")
        before, after = filter_volts(waves, start), filter_volts(waves, stop)
        charge = correction.filter_charge(capacitance, before, after)
        halves[label] = (correction.judge_half(errors[inside], charge, ICP, late), errors[inside],
                         after["vcp"] - before["vcp"])
    return halves, end


# SETTLING RUN
def settling(corner, fit, vlock, cvar, stop):
    """Transistor detector, pump, bias and filter around the phase-domain stand-in.

    The reference and the stand-in's divider start after HOLD, so the bias
    and the pump settle with the detector idle, and the first comparison sees
    the divider late by the phase error.
    """
    lines = corner.preamble("settling run")
    lines += [
        "vlogic vlogic 0 {vdd}",
        "vref refsrc 0 pulse(0 {vdd} {tref} 200p 200p 3.8n 8n)",
        "rref refsrc ref_in 50",
        "xbias vdd ib_vco ib_vcobuf ib_pre ib_c2c ib_div32 ib_out ib_cp vdd 0 bias",
        "xrefbuf ref_in ref vdd 0 refbuf",
        "xpfd ref div up upb dn dnb ref_late div_late vdd 0 pfd",
        f"xcp up upb dn dnb {tie(bits(ICODE, 5))} vdd ib_cp vcp vdd 0 cp",
        "xvpreset 0 0 0 vcp vdd 0 vpreset",
        "xlpf vcp vtune 0 lpf",
        f"xvco vtune {' '.join(PS_PINS)} divraw vdd 0 vcodiv_standin f0={fit['f0']:.9e} kv={fit['kv']:.6e} "
        f"kv2={fit['kv2']:.6e} tstart={HOLD:.6e} cvar={cvar:.6e}",
        "xdivbuf div divraw vdd 0 sg13g2_buf_4",
        "cdiv div 0 40f",
        "cref ref 0 30f",
        *logic_drivers("vlogic"),
        # the divider's angle starts a quarter turn before its first rising edge
        f".ic v(xvco.x)=0 v(xvco.y)=-1 v(vcp)={vlock:.4f} v(vtune)={vlock:.4f} v(xlpf.n1)={vlock:.4f}",
    ]
    vectors = ["v(ref)", "v(div)", "v(vtune)", "v(vcp)", "v(xvco.freq)"]

    # A short run finds the buffers' delays, so that the first comparison
    # sees the divider late by the phase error.
    short, _ = corner.simulate("settling_start", [line.replace("{tref}", f"{HOLD:.6e}") for line in lines],
                               vectors, tran(HOLD + 10e-9, "10p"), run="settling")
    ref, div = edges(short, "ref", corner.vdd), edges(short, "div", corner.vdd)
    if ref.size < 1 or div.size < 1:
        raise RuntimeError("the settling run's short start gave no reference or divider edge")
    tref = HOLD + (div[0] - PHASE_ERROR) - ref[0]
    if tref < HOLD:
        raise RuntimeError("the reference would start before the detector's idle time has passed")
    waves, _ = corner.simulate("settling", [line.replace("{tref}", f"{tref:.6e}") for line in lines], vectors,
                               tran(stop, "20p"), run="settling")
    return waves


def report_lock(times, errors, cycles, prefix, step=True):
    result = lock.settled(errors, cycles, RATIO, step=step)
    first = lock.first_lock_time(times, errors)
    print(f"{prefix}first_error_ps = {result.first_error * 1e12:.1f}")
    print(f"{prefix}mean_ps = {result.phase.mean * 1e12:.2f}")
    print(f"{prefix}drift_ps = {result.phase.drift * 1e12:.2f}")
    print(f"{prefix}ratio = {result.ratio:.4f}")
    print(f"{prefix}ratio_error = {result.ratio - RATIO:.4f}")
    print(f"{prefix}lock_reached = {int(first is not None)}")
    if first is not None:
        print(f"{prefix}lock_us = {(first - times[0]) * 1e6:.3f}")
    for reason in ("phase", "ratio", "first_error")[:3 if step else 2]:
        print(f"{prefix}{reason}_ok = {int(reason not in result.reasons)}")
    print(f"{prefix}locked = {int(result.locked)}")
    return result.locked


def plot_lock(waves, times, errors, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(waves["time"] * 1e6, waves["v(xsynth.vtune)"], linewidth=0.8)
    top.set_ylabel("vtune (V)")
    bottom.plot(times * 1e6, errors * 1e12, ".", markersize=2)
    window = lock.WINDOW
    if errors.size >= window:
        means = np.convolve(errors, np.ones(window) / window, mode="valid")
        bottom.plot(times[window - 1:] * 1e6, means * 1e12, linewidth=1.5)
    bottom.set_ylabel("div - ref (ps)")
    bottom.set_xlabel("time (us)")
    figure.suptitle(f"Whole transistor loop, {corner}, N = 29, fraction 0.34375 (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# MODEL AGAINST THE SETTLING RUN
def tank_readings(measured, band, points):
    """(band, vtune, Hz) of every oscillator run: the band search at 0.6 V and the band's fit."""
    readings = [(code, 0.6, hertz) for code, hertz in sorted(measured.items())]
    return readings + [(band, vtune, hertz) for vtune, hertz in sorted(points.items()) if vtune != 0.6]


def tank_parameters(readings, inductance):
    """The model's tank fitted to the bench's oscillator readings, with its worst error over them."""
    tank = fit_tank(*zip(*readings), inductance)
    return characterise.tank_fields(tank, inductance)


def model_parameters(corner, readings, cvar):
    """Block parameters of the model at this corner.

    The tank is fitted to the bench's own oscillator readings, taken with the
    real dividers on vcobuf as the settling run's stand-in is, so no second
    band table is run. The pump, the filter and the preset come from the
    characterisation's runs of those cells, and the capacitance on vtune from
    the varactor run.
    """
    params = {"vdd_v": corner.vdd, "c_vtune_running_f": cvar}
    params.update(tank_parameters(readings, characterise.coil_inductance(corner)))
    params.update(characterise.pump_currents(corner))
    params.update(characterise.loop_filter(corner))
    taps, resistances = characterise.preset_output(corner)
    params.update(vpreset_tap_v=taps, vpreset_r_ohm=resistances)
    return params


def model_step(corner, params, band, settling_errors, settling_vlock):
    """The model at this corner, from the same 300 ps step.

    The model takes the settling run's capacitance on vtune and locks at its
    own vtune for the target. model_offset_mhz prints how far its tank runs
    from the target at the settling run's vtune.
    """
    blocks = runs.blocks(params)
    reached = runs.frequency(blocks, band, settling_vlock)
    print(f"model_tank_residual_mhz = {params['band_fit_residual_hz'] / 1e6:.3f}")
    print(f"model_offset_mhz = {(TARGET - reached) / 1e6:.3f}")
    vlock = runs.vtune_for(blocks, band, TARGET)
    # The step's ngspice is the only child running now, so the children's
    # usage across it is its own.
    before, started = children_cpu(), clock.monotonic()
    _, errors = runs.step_response(params, band, ICODE, vlock, corner.folder / "model_step", phase_error=PHASE_ERROR,
                                   stop=step.SPAN + 0.2e-6)
    corner.cpu["model"] = corner.cpu.get("model", 0.0) + children_cpu() - before
    corner.wall["model"] = corner.wall.get("model", 0.0) + clock.monotonic() - started
    return step.step_error_pct(errors, settling_errors, PERIOD), errors[0], vlock


def total_cpu():
    """CPU seconds, user and system, of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + children_cpu()


def print_times(corner, started):
    """CPU and wall time of each kind of run, and of the whole bench once every thread has ended.

    other_cpu_s is the bench's own Python and the logic's gate-level tools.
    """
    for run in sorted(corner.cpu):
        print(f"{run}_cpu_s = {corner.cpu[run]:.1f}")
        print(f"{run}_wall_s = {corner.wall[run]:.0f}")
    total = total_cpu()
    print(f"other_cpu_s = {total - sum(corner.cpu.values()):.0f}")
    print(f"bench_wall_s = {clock.monotonic() - started:.0f}")


def main():
    provenance.record()
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true", help="the whole transistor loop from a 300 ps phase error")
    parser.add_argument("--stop", type=float, default=2.0e-6,
                        help="length of the settling run after its step, or end of the full run, s")
    parser.add_argument("--plot", help="where --full writes its lock-transient plot")
    args = parser.parse_args()
    started = clock.monotonic()
    corner = Corner()
    vdd = corner.vdd

    # PRESET BAND AND VTUNE
    # The whole loop runs long enough to see the oscillator's tail filter
    # settle, so its band and fit are read with the tail gate preset.
    tailgate = settled_tailgate(corner, 16) if args.full else None
    reading = {} if args.full else READING
    band, measured = choose_band(corner, tailgate, **reading)
    fit, points = fit_band(corner, band, measured[band], tailgate, **reading)
    vlock = solve(fit, TARGET, vdd)
    print(f"band = {band}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {(fit['kv'] + 2 * fit['kv2'] * (vlock - 0.6)) / 1e6:.2f}")

    if args.full:
        kvco = fit["kv"] + 2 * fit["kv2"] * (vlock - 0.6)
        # The shunts move the oscillator by several MHz, so the start runs
        # and the whole run share one: where any of them finds no operating
        # point, all three run again on the next.
        for shunt in WHOLE_DECK_SHUNTS:
            try:
                tailgate, vstart = start_state(corner, band, vlock, kvco, shunts=(shunt,))
                waves, log = transistor(corner, band, vstart, args.stop, "full", both_halves=False,
                                        tailgate=tailgate, shunts=(shunt,))
                break
            except RuntimeError as error:
                if shunt == WHOLE_DECK_SHUNTS[-1] or not any(text in str(error) for text in OPERATING_POINT_FAILED):
                    raise
                print(f"full_no_operating_point_at_shunt_ohm = {shunt:.0e}")
        print(f"full_shunt_ohm = {shunt:.0e}")
        enable = logged(log, "enable_time")
        ref, div = edges(waves, "ref", vdd), edges(waves, "div", vdd)
        div = div[div > enable - 0.5 * PERIOD]
        times, errors = lock.time_errors(ref[ref > enable], div, PERIOD)
        # The reference is placed on the divider's mean phase, so the first
        # error also carries that cycle's modulator offset and is not judged.
        locked = report_lock(times, errors, transistor_cycles(waves, div), "full_", step=False)
        print(f"locked = {int(locked)}")
        if args.plot:
            plot_lock(waves, times, errors, args.plot, corner.name)
        print(f"full_cpu_s_per_us = {corner.cpu['full'] / (args.stop * 1e6):.1f}")
        print_times(corner, started)
        return

    # VARACTOR AND FILTER
    cvar = varactor(corner, band, vlock, klu=True)
    capacitance = filter_capacitance(corner)
    capacitance["vtune"] += cvar
    print(f"varactor_ff = {cvar * 1e15:.1f}")
    print(f"filter_c1_pf = {capacitance['n1'] * 1e12:.2f}")
    print(f"filter_c2_pf = {capacitance['vcp'] * 1e12:.3f}")
    print(f"filter_c3_pf = {(capacitance['vtune'] - cvar) * 1e12:.3f}")

    # The model's block runs, the logic's power, the transistor run and the
    # settling run go side by side.
    stop = ENABLE + (AVERAGED + CHECKED + 4) / FREF
    pool = ThreadPoolExecutor(max_workers=4)
    blocks = pool.submit(model_parameters, corner, tank_readings(measured, band, points), cvar)
    logic = pool.submit(logic_power, corner.folder / "logic") if corner.name == "tt" else None
    running = pool.submit(transistor, corner, band, vlock, stop, "transistor", klu=True)

    # SETTLING RUN
    # The stand-in takes the fit of the oscillator alone, with the real
    # dividers on vcobuf. The whole deck's oscillator runs faster, mostly
    # because of its 100 Mohm shunts (the oscillator deck alone at tt runs
    # 8 MHz faster with them than with 10 Gohm), so its frequency is printed
    # and not used.
    stand_in = settling(corner, fit, vlock, cvar, HOLD + args.stop)

    # TRANSISTOR RUN
    waves, log = running.result()
    enable = logged(log, "enable_time")
    halves, end = correction_check(waves, log, capacitance, vdd)
    miscounted, periods = count_check(waves, enable, vdd)
    print(f"count_errors = {miscounted}")
    print(f"transistor_count_periods = {periods}")
    for label, (half, errors, vcp_move) in halves.items():
        print(f"transistor_{label}_error_ps = {errors.mean() * 1e12:.1f}")
        print(f"transistor_{label}_vcp_mv = {vcp_move * 1e3:.2f}")
        print(f"transistor_{label}_charge_fc = {half.charge * 1e15:.1f}")
        print(f"transistor_{label}_expected_fc = {half.expected * 1e15:.1f}")
        print(f"transistor_{label}_charge_ratio = {half.ratio:.3f}")
        print(f"transistor_{label}_ok = {int(half.ok)}")
    correction_ok = int(all(half.ok for half, _, _ in halves.values()))
    print(f"correction_ok = {correction_ok}")

    # The specification states power at tt only, and the logic's gate-level
    # run takes minutes, so the other corners print the analog part alone.
    analog = power.supply_power(waves["time"], waves["i(vdd)"], vdd, enable, waves["time"][-1])
    print(f"transistor_analog_mw = {analog * 1e3:.3f}")
    if logic is not None:
        logic_watts = logic.result()
        print(f"transistor_logic_mw = {logic_watts * 1e3:.3f}")
        print(f"power_mw = {(analog + logic_watts) * 1e3:.3f}")

    # SETTLING FIGURES
    fitted = fit["f0"] + fit["kv"] * (vlock - 0.6) + fit["kv2"] * (vlock - 0.6) ** 2
    offset = frequency(waves, ENABLE, enable) - fitted
    print(f"whole_deck_offset_mhz = {offset / 1e6:.3f}")
    ref, div = edges(stand_in, "ref", vdd), edges(stand_in, "div", vdd)
    held = stand_in["time"] < ref[0]
    print(f"settling_vtune_hold_mv = {np.abs(stand_in['v(vtune)'][held] - vlock).max() * 1e3:.2f}")
    cycles = lock.cycles_at(stand_in["time"], stand_in["v(xvco.freq)"], div)
    times, errors = lock.time_errors(ref, div, PERIOD)
    settle_locked = report_lock(times, errors, cycles, "settling_")
    locked = settle_locked and miscounted == 0 and periods >= CHECKED and correction_ok == 1
    print(f"locked = {int(locked)}")

    # MODEL AGAINST THE SETTLING RUN
    params = blocks.result()
    pool.shutdown()
    error_pct, model_first, model_vlock = model_step(corner, params, band, errors, vlock)
    print(f"model_vlock_v = {model_vlock:.4f}")
    print(f"model_first_error_ps = {model_first * 1e12:.1f}")
    print(f"step_error_pct = {error_pct:.2f}")
    print_times(corner, started)


if __name__ == "__main__":
    main()
