"""The oscillator with its buffers as the benches load it, its frequency and its varactor's capacitance."""
import numpy as np

from kakariki.corner import bits, tie, tran
from kakariki.lock import rising_edges
from kakariki.waves import crossings, window_mean
from kakariki.pfdcp import net_charge

RAMP_START, RAMP_STOP = 10e-9, 24e-9     # s, the varactor run's slow vtune ramp
RAMP = 0.1                               # V, the varactor run's vtune swing
KICK = 0.2                               # V a side, the running start's kick
VARACTOR_GATES = (("gp", "gn"), ("gpl", "gnl"))   # plus and minus side of each varactor half
COMMON_STOP = 15e-9                      # s, the common-mode run
HOLD = 14e-9                             # s at a chord's low end before its step
SETTLE = 40e-9                           # s after the step over which the chord's charge is summed
READ_FROM = 6e-9                         # s, start of the frequency reading of a running start


def deck_lines(band_pins, vtune_source, tailgate=None, dividers=False, start=None):
    """Netlist lines of the oscillator, its bias, coil, buffers and loads.

    band_pins are the five band nodes, most significant first. tailgate, if
    given, presets the oscillator's filtered tail gate (V). start, if given,
    is a running start (see running_start) in place of the plain kick. With dividers, the
    prescaler (mc low) with its converter and the monitor divider load
    vcobuf, and the deck must include the divider and monitor_div levels;
    without, 150 fF a side stands for them.
    """
    lines = [
        vtune_source,
        "vserial vserial 0 {vdd}",
        "xbias vdd ib_vco ib_vcobuf ib_pre ib_c2c ib_div32 ib_out ib_cp vdd 0 bias",
        f"xvco lp ln vtune {band_pins} ib_vco vdd 0 vco",
        "xcoil lp ln 0 coil",
        "xvcobuf lp ln ckp ckn ib_vcobuf vdd 0 vcobuf",
        "xoutbuf lp ln clk_p clk_n ib_out vdd 0 outbuf",
        "xserial clk_p clk_n vserial 0 serializer_input",
        "clp lp 0 16f", "cln ln 0 16f",
    ]
    if dividers:
        lines += [
            "xprescaler ckp ckn 0 outp outn ib_pre vdd 0 prescaler",
            "xconvert outp outn clk ib_c2c vdd 0 cml2cmos",
            "xmonitor ckp ckn mon ib_div32 vdd 0 monitor_div",
            "cckp ckp 0 30f", "cckn ckn 0 30f", "coutp outp 0 4f", "coutn outn 0 4f", "cclk clk 0 6f",
        ]
    else:
        lines += ["* the prescaler's and div32's clock inputs, about 120 fF a side, and 30 fF of wire",
                  "cckp ckp 0 150f", "cckn ckn 0 150f"]
    lines.append(start_line(start) if start is not None else ".ic v(lp)=0.8 v(ln)=0.4")
    if tailgate is not None:
        lines.append(f".ic v(xvco.tailgate)={tailgate:.6f}")
    return lines


def ramp_source(low, high):
    return f"vtune vtune 0 pwl(0 {low:.4f} {RAMP_START:.4g} {low:.4f} {RAMP_STOP:.4g} {high:.4f})"


def varactor_capacitance(time, differential, vtune, current):
    """Capacitance on vtune as charge over swing across whole oscillator cycles of the ramp.

    Whole cycles let the ripple at twice the oscillator's frequency average out.
    current is the vtune source's current (into its positive node).
    """
    cycles = crossings(time, differential, 0.0, start=RAMP_START + 1e-9, repeated_times=True)
    cycles = cycles[cycles < RAMP_STOP - 0.5e-9]
    if cycles.size < 20:
        raise ValueError("the varactor run gave too few oscillator cycles")
    start, stop = cycles[0], cycles[-1]
    charge = -net_charge(time, current, start, stop)
    swing = float(np.diff(np.interp([start, stop], time, vtune))[0])
    if swing <= 0:
        raise ValueError("vtune did not rise across the measured cycles")
    capacitance = charge / swing
    if not 0.05e-12 < capacitance < 5e-12:
        raise ValueError(f"the varactor run reads {capacitance * 1e15:.1f} fF on vtune")
    return capacitance


# RUNS AT A CORNER
# The loop bench's own readings load vcobuf with the real dividers, as the
# whole deck does. The model's characterisation keeps the 150 fF stand-ins
# (dividers=False).
def oscillator_deck(corner, title, band, vtune_source, tailgate=None, dividers=True, start=None):
    """The oscillator with its buffers; tailgate, if given, presets its filtered tail gate (V)."""
    return corner.preamble(title) + deck_lines(tie(bits(band, 5)), vtune_source, tailgate, dividers, start)


def frequency(waves, start, stop=None):
    edges = rising_edges(waves["time"], waves["v(lp)"] - waves["v(ln)"], 0.0)
    edges = edges[(edges > start) & (edges < (stop if stop is not None else np.inf))]
    if edges.size < 20:
        raise RuntimeError("the oscillator gave too few cycles to measure")
    return (edges.size - 1) / (edges[-1] - edges[0])


def oscillator(corner, band, vtune, tailgate=None, dividers=True, start=10e-9, stop=20e-9, klu=False):
    """Frequency of the transistor oscillator with its buffers, at a held vtune, read from start to stop."""
    lines = oscillator_deck(corner, "oscillator with its buffers", band, f"vtune vtune 0 {vtune}", tailgate, dividers)
    name = f"{'osc' if dividers else 'vco'}_b{band}_v{vtune:.2f}"
    waves, _ = corner.simulate(name, lines, ["v(lp)", "v(ln)"], tran(stop, "5p"), klu=klu)
    return frequency(waves, start)


def varactor(corner, band, vtune, dividers=True, klu=False):
    """Capacitance on vtune of the running oscillator, as charge over swing of a slow ramp."""
    source = ramp_source(vtune - RAMP / 2, vtune + RAMP / 2)
    lines = oscillator_deck(corner, "varactor capacitance on vtune", band, source, dividers=dividers)
    waves, _ = corner.simulate("varactor" if dividers else "varactor_standin", lines,
                               ["v(lp)", "v(ln)", "v(vtune)", "i(vtune)"], tran(RAMP_STOP, "5p"), klu=klu)
    return varactor_capacitance(waves["time"], waves["v(lp)"] - waves["v(ln)"], waves["v(vtune)"], waves["i(vtune)"])


# RUNNING START
# The plain kick leaves each varactor gate some 50 mV off its bias once the
# tank settles about its running common mode, and the gates relax through
# their 42 kohm for hundreds of nanoseconds. That shifts the tuning curve read
# in the first 20 ns and adds the gates' charge to any charge read on vtune.
# A kick about the running common mode, with each gate kicked with its side
# of the tank from its bias, starts the coupling capacitors as they run.
def start_line(start):
    """The .ic line of a running start."""
    common = start["common"]
    nodes = {"lp": common + KICK, "ln": common - KICK}
    for (plus, minus), bias in zip(VARACTOR_GATES, start["biases"]):
        nodes[f"xvco.{plus}"] = bias + KICK
        nodes[f"xvco.{minus}"] = bias - KICK
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in nodes.items())


def running_start(corner, band, vtune, dividers=False):
    """The tank's running common mode at vtune, from a short run with the plain kick, and each varactor half's bias.

    The operating point holds every gate on its bias, so the biases are read
    at the run's first point.
    """
    lines = oscillator_deck(corner, "oscillator common mode", band, f"vtune vtune 0 {vtune:.4f}", dividers=dividers)
    vectors = ["v(lp)", "v(ln)"] + [f"v(xvco.{plus})" for plus, _ in VARACTOR_GATES]
    waves, _ = corner.simulate(f"common_b{band}", lines, vectors, tran(COMMON_STOP, "5p"))
    time = waves["time"]
    common = (window_mean(time, waves["v(lp)"], COMMON_STOP / 2, COMMON_STOP)
              + window_mean(time, waves["v(ln)"], COMMON_STOP / 2, COMMON_STOP)) / 2
    biases = [float(waves[f"v(xvco.{plus})"][0]) for plus, _ in VARACTOR_GATES]
    if not 0 < common < corner.vdd or not all(0 < bias <= corner.vdd * 1.001 for bias in biases):
        raise RuntimeError(f"the running start reads a common mode of {common:.3f} V and biases {biases} V")
    return {"common": float(common), "biases": biases}


def step_capacitance(time, differential, vtune, current, step, stop, start=READ_FROM):
    """Capacitance on vtune as charge over swing of a vtune step, across whole oscillator cycles.

    The charge is summed from the last whole cycle before the step to the last
    one before stop, less the mean current of the whole cycles from start to
    the step. current is the vtune source's current (into its positive node).
    """
    cycles = crossings(time, differential, 0.0, start=start, repeated_times=True)
    before, after = cycles[cycles < step], cycles[(cycles > step) & (cycles < stop)]
    if before.size < 10 or after.size < 20:
        raise ValueError("the step run gave too few oscillator cycles")
    leak = net_charge(time, current, before[0], before[-1]) / (before[-1] - before[0])
    charge = -(net_charge(time, current, before[-1], after[-1]) - leak * (after[-1] - before[-1]))
    swing = float(np.diff(np.interp([before[-1], after[-1]], time, vtune))[0])
    if abs(swing) < 1e-3:
        raise ValueError("vtune did not step across the measured cycles")
    capacitance = charge / swing
    if not 0.05e-12 < capacitance < 5e-12:
        raise ValueError(f"the step run reads {capacitance * 1e15:.1f} fF on vtune")
    return capacitance


def refined(corner, name, lines, vectors, stop):
    """A run at the 5 ps step, again at 4 ps and then 3 ps where ngspice loses its step.

    At ff and -40 C some runs near vtune 0.2 V stop on a node of the
    varactor's coupling capacitor at 5 ps and go through at a finer step.
    """
    for step in ("5p", "4p", "3p"):
        try:
            waves, _ = corner.simulate(name if step == "5p" else f"{name}_{step}", lines, vectors, tran(stop, step))
            return waves
        except RuntimeError as error:
            if step == "3p" or "Timestep too small" not in str(error):
                raise


def chord(corner, band, low, high, start, dividers=False):
    """Frequency held at low, and capacitance on vtune over the step from low to high, from a running start."""
    source = f"vtune vtune 0 pwl(0 {low:.4f} {HOLD:.4g} {low:.4f} {HOLD + 1e-9:.4g} {high:.4f})"
    lines = oscillator_deck(corner, "oscillator chord", band, source, dividers=dividers, start=start)
    waves = refined(corner, f"chord_b{band}_v{low:.3f}", lines, ["v(lp)", "v(ln)", "v(vtune)", "i(vtune)"],
                    HOLD + SETTLE)
    differential = waves["v(lp)"] - waves["v(ln)"]
    capacitance = step_capacitance(waves["time"], differential, waves["v(vtune)"], waves["i(vtune)"], HOLD,
                                   HOLD + SETTLE)
    return frequency(waves, READ_FROM, HOLD), capacitance


def held(corner, band, vtune, start, dividers=False):
    """Frequency at a held vtune from a running start, read as a chord reads its low end."""
    lines = oscillator_deck(corner, "oscillator held", band, f"vtune vtune 0 {vtune:.4f}", dividers=dividers,
                            start=start)
    waves = refined(corner, f"held_b{band}_v{vtune:.3f}", lines, ["v(lp)", "v(ln)"], HOLD)
    return frequency(waves, READ_FROM)
