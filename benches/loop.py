"""Closed loop at one corner, as the command of the loop bench.

The whole transistor loop takes longer than 30 minutes a corner to settle, so
two runs stand in for it, as the specification allows:
  settling    the transistor reference buffer, detector, pump, bias, preset
              and loop filter around a phase-domain oscillator and divider
              fitted to the transistor oscillator at this corner, with the
              modulator through d_cosim, started 300 ps out of phase; it gives
              lock and the lock time.
  transistor  every block as transistors and the modulator through d_cosim,
              started near lock; over ten reference cycles every divider period
              must hold the ratio that the modulator loaded, and the pump must
              move vcp the way the measured phase error asks.
locked is 1 only where the settling run locks and the transistor run counts
right and corrects with the right sign. With --full the transistor deck runs
from a 300 ps phase error until it has settled, and plots the lock transient.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kakariki import divider, lock, power, raw  # noqa: E402
from logic_power import logic_power  # noqa: E402

FREF = 125e6
N, K = 29, 45056
TARGET = FREF * (N + K / 2**17)
ICODE = 16
PHASE_ERROR = 300e-12
FIT_POINTS = (0.3, 0.45, 0.6, 0.75, 0.9)
ENABLE = 24e-9                      # oscillator and counters running by then
AVERAGED = 6                        # divider periods that place the reference
CHECKED = 10                        # reference cycles of the transistor run
PARTS = ["spice/divider.spice", "spice/monitor_div.spice", "spice/synth.spice", "model/logic.spice",
         "model/standins.spice"]
PS_PINS = ("p3", "p2", "p1", "p0", "s1", "s0")


def bits(value, count):
    return [(value >> index) & 1 for index in reversed(range(count))]


def tie(values):
    return " ".join("vdd" if value else "0" for value in values)


def logic_drivers(supply):
    """The modulator's outputs through kit buffers, as synthesised logic drives them."""
    lines = [f"xlogic div q3 q2 q1 q0 r1 r0 {supply} 0 dsm3_logic n={N} k={K}"]
    for pin, source in zip(PS_PINS, ("q3", "q2", "q1", "q0", "r1", "r0")):
        lines.append(f"xdrive_{pin} {pin} {source} {supply} 0 sg13g2_buf_1")
    return lines


class Corner:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.cpu = {}

    def preamble(self, title):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / part}" for part in PARTS]
        lines += [f'.model dsm3_model d_cosim(simulation="{ROOT}/build/cosim/dsm3_cosim.so")', "vdd vdd 0 {vdd}"]
        return lines

    def simulate(self, name, lines, vectors, control):
        """Run a deck; control holds the analysis commands. Returns the vectors and the log."""
        # ngspice cuts trtol to 1 wherever XSPICE devices are present, which
        # doubles the time points. The bridges here only clock the modulator
        # and latch its ratio, so the usual trtol serves. With the pump off,
        # vcp and vtune have no DC path; 10 Gohm shunts on every node (0.9 s
        # on the filter, 60 pA at vtune) let the operating point solve at
        # every corner.
        lines = lines + [".option method=trap xtrtol=7 rshunt=1e10", f".save {' '.join(vectors)}", ".control", "set num_threads=1",
                         *control, f"write {name}.raw {' '.join(vectors)}", ".endc", ".end"]
        (self.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        before = children_cpu()
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        self.cpu[name] = children_cpu() - before
        text = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(text)
        failed = [line for line in text.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
        if done.returncode or failed or not (self.folder / f"{name}.raw").exists():
            raise RuntimeError(f"ngspice failed in {name}: {failed[:2]}, see {self.folder / name}.log")
        return raw.read(self.folder / f"{name}.raw"), text


def tran(stop, maximum):
    return [f"tran {maximum} {stop:.6e} 0 {maximum}"]


def logged(text, name):
    """A value that the deck echoed as 'name = value'."""
    found = re.findall(rf"^{name} = (\S+)", text, re.M)
    if len(found) != 1:
        raise RuntimeError(f"the deck did not report {name} once")
    return float(found[0])


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# OSCILLATOR AT THIS CORNER
def oscillator(corner, band, vtune):
    """Frequency of the transistor oscillator with its buffers, at a held vtune."""
    lines = corner.preamble("oscillator with its buffers")
    lines += [
        f"vtune vtune 0 {vtune}",
        "vserial vserial 0 {vdd}",
        "xbias vdd ib_vco ib_vcobuf ib_pre ib_c2c ib_div32 ib_out ib_cp vdd 0 bias",
        f"xvco lp ln vtune {tie(bits(band, 5))} ib_vco vdd 0 vco",
        "xcoil lp ln 0 coil",
        "xvcobuf lp ln ckp ckn ib_vcobuf vdd 0 vcobuf",
        "xoutbuf lp ln clk_p clk_n ib_out vdd 0 outbuf",
        "xserial clk_p clk_n vserial 0 serializer_input",
        # the prescaler's and div32's clock inputs, about 120 fF a side, and 30 fF of wire
        "clp lp 0 16f", "cln ln 0 16f", "cckp ckp 0 150f", "cckn ckn 0 150f",
        ".ic v(lp)=0.8 v(ln)=0.4",
    ]
    waves, _ = corner.simulate(f"vco_b{band}_v{vtune:.2f}", lines, ["v(lp)", "v(ln)"], tran(20e-9, "5p"))
    return frequency(waves, 10e-9)


def frequency(waves, start, stop=None):
    edges = lock.rising_edges(waves["time"], waves["v(lp)"] - waves["v(ln)"], 0.0)
    edges = edges[(edges > start) & (edges < (stop if stop is not None else np.inf))]
    if edges.size < 20:
        raise RuntimeError("the oscillator gave too few cycles to measure")
    return (edges.size - 1) / (edges[-1] - edges[0])


def choose_band(corner):
    """The band whose mid-window frequency is nearest the target, by successive approximation."""
    code, measured = 0, {}
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        measured[trial] = oscillator(corner, trial, 0.6)
        if measured[trial] <= TARGET:
            code = trial
    for band in (code, code + 1):
        if band <= 31 and band not in measured:
            measured[band] = oscillator(corner, band, 0.6)
    band = min((b for b in (code, code + 1) if b in measured), key=lambda b: abs(measured[b] - TARGET))
    return band, measured[band]


def fit_band(corner, band, at_mid):
    points = {vtune: at_mid if vtune == 0.6 else oscillator(corner, band, vtune) for vtune in FIT_POINTS}
    volts = np.array(sorted(points))
    hertz = np.array([points[v] for v in volts])
    if np.any(np.diff(hertz) <= 0):
        raise RuntimeError("the oscillator's frequency does not rise with vtune")
    kv2, kv, f0 = np.polyfit(volts - 0.6, hertz, 2)
    return {"f0": f0, "kv": kv, "kv2": kv2}


def solve(fit, frequency_wanted, vdd):
    roots = np.roots([fit["kv2"], fit["kv"], fit["f0"] - frequency_wanted])
    found = [r.real + 0.6 for r in roots if abs(r.imag) < 1e-9 and 0.0 <= r.real + 0.6 <= vdd]
    if not found:
        raise RuntimeError("the chosen band cannot reach the target")
    return min(found, key=lambda v: abs(v - 0.6))


# TRANSISTOR LOOP
def transistor(corner, band, vlock, stop, name):
    """Every block as transistors, with the pump off until the reference is placed.

    The run stops once the divider has run AVERAGED periods after start-up,
    moves the reference so that it leads the divider's mean phase over the
    checked periods by the phase error, and enables the pump one clean period
    later.
    """
    vdd, half = corner.vdd, corner.vdd / 2
    pause = ENABLE + AVERAGED / FREF + 1e-9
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
    ]
    vectors = ["v(ref_in)", "v(ref)", "v(div)", "v(lp)", "v(ln)", *(f"v({pin})" for pin in PS_PINS),
               "v(xsynth.vcp)", "v(xsynth.vtune)", "i(vdd)"]
    control = [
        f"stop when time > {pause:.6e}",
        f"tran 5p {stop:.6e} 0 5p",
        f"meas tran ref_in_edge when v(ref_in)={half} rise=2",
        f"meas tran ref_edge when v(ref)={half} rise=2",
        "let total = 0",
        "let count = 1",
        f"while count <= {AVERAGED}",
        "  set rank = \"$&count\"",
        f"  meas tran edge when v(div)={half} rise=$rank from={ENABLE:.6e}",
        f"  let total = total + edge - (count - 1) * {1 / FREF:.6e}",
        "  let count = count + 1",
        "end",
        f"let phase = total / {AVERAGED}",
        # The oscillator's own frequency error moves the divider by drift
        # between the averaged periods and the middle of the checked ones, so
        # the reference leads by that much more.
        f"meas tran cycle_first when v(lp)=v(ln) rise=20 from={ENABLE:.6e}",
        f"meas tran cycle_last when v(lp)=v(ln) rise=120 from={ENABLE:.6e}",
        f"let drift = {8 + CHECKED / 2 - (AVERAGED - 1) / 2:.1f} / {FREF:.6e} * (100 / (cycle_last - cycle_first) / {TARGET:.9e} - 1)",
        # the pulse crosses mid-supply halfway up its 200 ps edge
        f"let start = phase - {PHASE_ERROR:.6e} - drift - (ref_edge - ref_in_edge) - 100p",
        f"let start = start - floor(start / {1 / FREF:.6e}) * {1 / FREF:.6e}",
        f"let enable = phase + (floor(({pause:.6e} - phase) / {1 / FREF:.6e}) + 3) * {1 / FREF:.6e} - 5n",
        "set start_text = \"$&start\"",
        "set enable_text = \"$&enable\"",
        "let enable_end = enable + 50p",
        "set enable_end_text = \"$&enable_end\"",
        f"alter @vref[pulse] = [ 0 {vdd} $start_text 200p 200p 3.8n 8n ]",
        f"alter @ven[pwl] = [ 0 0 $enable_text 0 $enable_end_text {vdd} ]",
        "echo enable_time = $&enable",
        "echo reference_start = $&start",
        "delete all",
        "resume",
    ]
    return corner.simulate(name, lines, vectors, control)


def edges(waves, name, vdd):
    return lock.rising_edges(waves["time"], waves[f"v({name})"], vdd / 2)


def count_check(waves, start, vdd):
    div = edges(waves, "div", vdd)
    div = div[div > start]
    clock = lock.rising_edges(waves["time"], waves["v(lp)"] - waves["v(ln)"], 0.0)
    counted = divider.period_counts(div, clock)
    wanted = divider.ratios_at(waves["time"], [waves[f"v({pin})"] for pin in PS_PINS], div[:-1], vdd)
    return divider.miscounts(counted, wanted), counted.size


# SETTLING RUN
def settling(corner, fit, vlock, stop):
    """Transistor detector, pump, bias and filter around the phase-domain stand-in."""
    first_div = 0.75 * N / TARGET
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
        f"kv2={fit['kv2']:.6e}",
        "xdivbuf div divraw vdd 0 sg13g2_buf_4",
        "cdiv div 0 40f",
        "cref ref 0 30f",
        *logic_drivers("vlogic"),
        f".ic v(xvco.x)=0 v(xvco.y)=1 v(vcp)={vlock:.4f} v(vtune)={vlock:.4f} v(xlpf.n1)={vlock:.4f}",
    ]
    vectors = ["v(ref)", "v(div)", "v(vtune)", "v(vcp)"]

    # A short run finds the buffers' delays, so that the first comparison
    # sees the divider 300 ps late.
    short, _ = corner.simulate("settling_start", [line.replace("{tref}", "2n") for line in lines], vectors,
                               tran(12e-9, "10p"))
    ref, div = edges(short, "ref", corner.vdd), edges(short, "div", corner.vdd)
    tref = 2e-9 + (div[0] - PHASE_ERROR) - ref[0]
    tref -= np.floor(tref * FREF) / FREF
    waves, _ = corner.simulate("settling", [line.replace("{tref}", f"{tref:.6e}") for line in lines], vectors,
                               tran(stop, "20p"))
    return waves


def report_lock(times, errors, prefix):
    result = lock.judge(errors)
    first = lock.first_lock_time(times, errors)
    print(f"{prefix}first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"{prefix}mean_ps = {result.mean * 1e12:.2f}")
    print(f"{prefix}drift_ps = {result.drift * 1e12:.2f}")
    print(f"{prefix}settle_us = {first * 1e6 if first is not None else -1:.3f}")
    return result.locked


def plot_lock(waves, times, errors, path):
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
    figure.suptitle("Whole transistor loop, tt, N = 29, fraction 0.34375 (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true", help="the whole transistor loop from a 300 ps phase error")
    parser.add_argument("--stop", type=float, default=2.0e-6, help="end of the settling or full run, s")
    parser.add_argument("--plot", help="where --full writes its lock-transient plot")
    args = parser.parse_args()
    corner = Corner()
    vdd = corner.vdd

    # PRESET BAND AND VTUNE
    band, at_mid = choose_band(corner)
    fit = fit_band(corner, band, at_mid)
    vlock = solve(fit, TARGET, vdd)
    print(f"band = {band}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {(fit['kv'] + 2 * fit['kv2'] * (vlock - 0.6)) / 1e6:.2f}")

    if args.full:
        waves, log = transistor(corner, band, vlock, args.stop, "full")
        enable = logged(log, "enable_time")
        ref, div = edges(waves, "ref", vdd), edges(waves, "div", vdd)
        times, errors = lock.time_errors(ref[ref > enable], div[div > enable - 0.5 / FREF], 1 / FREF)
        locked = report_lock(times, errors, "")
        print(f"locked = {int(locked)}")
        if args.plot:
            plot_lock(waves, times, errors, args.plot)
        print(f"cpu_s_per_us = {corner.cpu['full'] / (args.stop * 1e6):.1f}")
        return

    # TRANSISTOR RUN
    stop = ENABLE + (AVERAGED + CHECKED + 4) / FREF
    waves, log = transistor(corner, band, vlock, stop, "transistor")
    enable = logged(log, "enable_time")
    miscounted, periods = count_check(waves, enable, vdd)
    ref, div = edges(waves, "ref", vdd), edges(waves, "div", vdd)
    times, errors = lock.time_errors(ref[ref > enable], div[div > enable - 0.5 / FREF], 1 / FREF)
    mean_error = float(errors.mean())
    vcp = np.interp([enable, times[-1] - 1e-9], waves["time"], waves["v(xsynth.vcp)"])
    moved = float(vcp[1] - vcp[0])
    # a late divider (positive error) must raise vcp
    correction_ok = int(abs(mean_error) > 50e-12 and np.sign(moved) == np.sign(mean_error))
    print(f"count_errors = {miscounted}")
    print(f"count_periods = {periods}")
    print(f"transistor_error_ps = {mean_error * 1e12:.1f}")
    print(f"vcp_move_mv = {moved * 1e3:.3f}")
    print(f"correction_ok = {correction_ok}")

    analog = power.supply_power(waves["time"], waves["i(vdd)"], vdd, enable, waves["time"][-1])
    logic = logic_power(corner.folder / "logic")
    print(f"analog_mw = {analog * 1e3:.3f}")
    print(f"logic_mw = {logic * 1e3:.3f}")
    print(f"power_mw = {(analog + logic) * 1e3:.3f}")
    print(f"cpu_s_per_us = {corner.cpu['transistor'] / (stop * 1e6):.1f}")

    # SETTLING RUN
    # The stand-in takes the whole deck's own oscillator frequency at vlock,
    # measured before the pump was enabled.
    offset = frequency(waves, ENABLE, enable) - (fit["f0"] + fit["kv"] * (vlock - 0.6) + fit["kv2"] * (vlock - 0.6) ** 2)
    print(f"fit_offset_mhz = {offset / 1e6:.3f}")
    shifted = dict(fit, f0=fit["f0"] + offset)
    settled = settling(corner, shifted, solve(shifted, TARGET, vdd), args.stop)
    ref, div = edges(settled, "ref", vdd), edges(settled, "div", vdd)
    settle_locked = report_lock(*lock.time_errors(ref, div, 1 / FREF), "")
    locked = settle_locked and miscounted == 0 and periods >= CHECKED and correction_ok == 1
    print(f"settling_locked = {int(settle_locked)}")
    print(f"locked = {int(locked)}")


if __name__ == "__main__":
    main()
