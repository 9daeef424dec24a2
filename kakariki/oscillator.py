"""The oscillator with its buffers as the benches load it, and its varactor's capacitance."""
import numpy as np

from kakariki.waves import crossings
from kakariki.pfdcp import net_charge

RAMP_START, RAMP_STOP = 10e-9, 24e-9     # s, the varactor run's slow vtune ramp


def deck_lines(band_pins, vtune_source, tailgate=None, dividers=False):
    """Netlist lines of the oscillator, its bias, coil, buffers and loads.

    band_pins are the five band nodes, most significant first. tailgate, if
    given, presets the oscillator's filtered tail gate (V). With dividers, the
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
    lines.append(".ic v(lp)=0.8 v(ln)=0.4")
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
