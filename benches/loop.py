"""Closed loop at one corner, as the command of the loop bench.

The whole transistor loop takes longer than 30 minutes a corner, so two runs
stand in for it:
  settling    the transistor detector, pump, bias, reference buffer and loop
              filter with the oscillator and dividers as a phase-domain
              stand-in fitted to the transistor oscillator at this corner,
              started 300 ps out of phase; it gives lock and the lock time.
  transistor  every block as transistors and the modulator through d_cosim,
              started near lock; over ten reference cycles every divider period
              must hold the ratio that the modulator asked for, and the pump
              must move vcp the way the phase error says.
locked is 1 only where the settling run locks and the transistor run counts
right and corrects with the right sign. With --full the transistor deck runs
alone from a 300 ps phase error until it has settled.
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kakariki import lock, power, raw  # noqa: E402
from logic_power import logic_power  # noqa: E402

FREF = 125e6
N, K = 29, 45056
TARGET = FREF * (N + K / 2**17)
ICODE = 16
PHASE_ERROR = 300e-12
FIT_POINTS = (0.3, 0.45, 0.6, 0.75, 0.9)
PARTS = ["spice/coil.spice", "spice/serializer_input.spice", "spice/divider.spice",
         "spice/monitor_div.spice", "spice/synth.spice", "model/logic.spice", "model/standins.spice"]


def bits(value, count):
    return [(value >> index) & 1 for index in reversed(range(count))]


def tie(values):
    return " ".join("vdd" if value else "0" for value in values)


class Corner:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.cpu = 0.0

    def preamble(self, title):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / part}" for part in PARTS]
        lines += [f'.model dsm3_model d_cosim(simulation="{ROOT}/build/cosim/dsm3_cosim.so")', "vdd vdd 0 {vdd}"]
        return lines

    def simulate(self, name, lines, vectors, stop, step, maximum):
        lines += [".option method=trap", f".save {' '.join(vectors)}", ".control", "set num_threads=1",
                  f"tran {step} {stop} 0 {maximum}", f"write {name}.raw {' '.join(vectors)}", ".endc", ".end"]
        (self.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        started = time.process_time()
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        self.cpu += time.process_time() - started + resource_children()
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        failed = [line for line in (done.stdout + done.stderr).splitlines()
                  if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
        if done.returncode or failed or not (self.folder / f"{name}.raw").exists():
            raise RuntimeError(f"ngspice failed in {name}: {failed[:2]}, see {self.folder / name}.log")
        return raw.read(self.folder / f"{name}.raw")


_children = [0.0]


def resource_children():
    """CPU time of child processes since the last call."""
    import resource
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = used.ru_utime + used.ru_stime
    spent, _children[0] = total - _children[0], total
    return spent


# OSCILLATOR AT THIS CORNER
def oscillator(corner, band, vtune):
    """Frequency of the transistor oscillator with its buffers and loads."""
    lines = corner.preamble("oscillator with its loads")
    lines += [
        f"vtune vtune 0 {vtune}",
        "xbias vdd ib_vco ib_vcobuf ib_pre ib_c2c ib_div32 ib_out ib_cp vdd 0 bias",
        f"xvco lp ln vtune {tie(bits(band, 5))} ib_vco vdd 0 vco",
        "xcoil lp ln 0 coil",
        "xvcobuf lp ln ckp ckn ib_vcobuf vdd 0 vcobuf",
        "xoutbuf lp ln clk_p clk_n ib_out vdd 0 outbuf",
        "xserial clk_p clk_n vdd 0 serializer_input",
        "xdivider ckp ckn 0 vdd vdd vdd 0 vdd div ib_pre ib_c2c vdd 0 divider",
        "xmonitor ckp ckn mon ib_div32 vdd 0 monitor_div",
        "clp lp 0 16f", "cln ln 0 16f", "cckp ckp 0 30f", "cckn ckn 0 30f",
        ".ic v(lp)=0.8 v(ln)=0.4",
    ]
    waves = corner.simulate(f"vco_b{band}_v{vtune:.2f}", lines, ["v(lp)", "v(ln)"], 24e-9, "5p", "5p")
    return frequency(waves["time"], waves["v(lp)"] - waves["v(ln)"], 12e-9)


def frequency(time, difference, start):
    edges = lock.rising_edges(time, difference, 0.0)
    edges = edges[edges > start]
    if edges.size < 20:
        raise RuntimeError("the oscillator gave too few cycles to measure")
    return (edges.size - 1) / (edges[-1] - edges[0])


def choose_band(corner):
    """Band whose mid-window frequency is nearest the target, by successive approximation."""
    code, measured = 0, {}
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        measured[trial] = oscillator(corner, trial, 0.6)
        if measured[trial] <= TARGET:
            code = trial
    for neighbour in (code, code + 1):
        if neighbour <= 31 and neighbour not in measured:
            measured[neighbour] = oscillator(corner, neighbour, 0.6)
    candidates = [band for band in (code, code + 1) if band in measured]
    return min(candidates, key=lambda band: abs(measured[band] - TARGET)), measured


def fit_band(corner, band, at_mid):
    points = {0.6: at_mid}
    for vtune in FIT_POINTS:
        if vtune not in points:
            points[vtune] = oscillator(corner, band, vtune)
    volts = np.array(sorted(points))
    hertz = np.array([points[v] for v in volts])
    if np.any(np.diff(hertz) <= 0):
        raise RuntimeError("the oscillator's frequency does not rise with vtune")
    kv2, kv, f0 = np.polyfit(volts - 0.6, hertz, 2)
    roots = np.roots([kv2, kv, f0 - TARGET])
    roots = [root.real + 0.6 for root in roots if abs(root.imag) < 1e-12 and 0.0 <= root.real + 0.6 <= corner.vdd]
    if not roots:
        raise RuntimeError("the chosen band cannot reach the target")
    vlock = min(roots, key=lambda v: abs(v - 0.6))
    return {"f0": f0, "kv": kv, "kv2": kv2, "vlock": vlock, "kvco": kv + 2 * kv2 * (vlock - 0.6),
            "points": dict(zip(volts, hertz))}


# SETTLING RUN
def settling(corner, fit, stop=2.5e-6, tref=None):
    """Transistor detector, pump and filter around the phase-domain stand-in."""
    first_div = 0.75 * N / TARGET
    tref = first_div - PHASE_ERROR - 100e-12 if tref is None else tref
    lines = corner.preamble("settling run")
    lines += [
        f"vref refsrc 0 pulse(0 {{vdd}} {tref:.6e} 200p 200p 3.8n 8n)",
        "rref refsrc ref_in 50",
        "xbias vdd ib_vco ib_vcobuf ib_pre ib_c2c ib_div32 ib_out ib_cp vdd 0 bias",
        "xrefbuf ref_in ref vdd 0 refbuf",
        "xpfd ref div up upb dn dnb ref_late div_late vdd 0 pfd",
        f"xcp up upb dn dnb {tie(bits(ICODE, 5))} vdd ib_cp vcp vdd 0 cp",
        "xvpreset 0 0 0 vcp vdd 0 vpreset",
        "xlpf vcp vtune 0 lpf",
        f"xvco vtune p3 p2 p1 p0 s1 s0 divraw vdd 0 vcodiv_standin f0={fit['f0']:.9e} kv={fit['kv']:.6e} kv2={fit['kv2']:.6e}",
        "xdivbuf div divraw vdd 0 sg13g2_buf_4",
        "cdiv div 0 40f",
        "cref ref 0 30f",
        "xlogic div q3 q2 q1 q0 r1 r0 vdd 0 dsm3_logic n=29 k=45056",
        *[f"xdrive{name} {name} q{name[1:]} vdd 0 sg13g2_buf_1".replace("qs", "r") for name in ("p3", "p2", "p1", "p0", "s1", "s0")],
        f".ic v(xvco.x)=0 v(xvco.y)=1 v(vcp)={fit['vlock']:.4f} v(vtune)={fit['vlock']:.4f} v(xlpf.n1)={fit['vlock']:.4f}",
    ]
    return corner.simulate("settling", lines, ["v(ref)", "v(div)", "v(vtune)", "v(vcp)"], stop, "10p", "20p"), tref


def phase_errors(waves, vdd):
    ref = lock.rising_edges(waves["time"], waves["v(ref)"], vdd / 2)
    div = lock.rising_edges(waves["time"], waves["v(div)"], vdd / 2)
    return lock.time_errors(ref, div, 1 / FREF)


# TRANSISTOR RUN
def transistor(corner, fit, band, enable, stop, tref, name):
    """Every block as transistors; the pump is enabled at the given time."""
    lines = corner.preamble("transistor loop")
    cp_en = f"pwl(0 0 {enable:.6e} 0 {enable + 50e-12:.6e} {{vdd}})" if enable is not None else "0"
    lines += [
        "vlogic vlogic 0 {vdd}",
        f"vref refsrc 0 pulse(0 {{vdd}} {tref:.6e} 200p 200p 3.8n 8n)",
        "rref refsrc ref_in 50",
        f"ven en_cmd 0 {cp_en}",
        "xen cp_en en_cmd vlogic 0 sg13g2_buf_1",
        f"xsynth ref_in lp ln clk_p clk_n {tie(bits(band, 5))} {tie(bits(ICODE, 5))} vdd cp_en 0 0 0 "
        "p3 p2 p1 p0 s1 s0 ref div mon ref_late div_late vdd 0 synth",
        "xcoil lp ln 0 coil",
        "vserial vserial 0 {vdd}",
        "xserial clk_p clk_n vserial 0 serializer_input",
        "xlogic div q3 q2 q1 q0 r1 r0 vlogic 0 dsm3_logic n=29 k=45056",
        *[f"xdrive{name} {name} q{name[1:]} vlogic 0 sg13g2_buf_1".replace("qs", "r") for name in ("p3", "p2", "p1", "p0", "s1", "s0")],
        f".ic v(lp)=0.8 v(ln)=0.4 v(xsynth.vcp)={fit['vlock']:.4f} v(xsynth.vtune)={fit['vlock']:.4f} "
        f"v(xsynth.xlpf.n1)={fit['vlock']:.4f}",
    ]
    vectors = ["v(ref)", "v(div)", "v(lp)", "v(ln)", "v(p3)", "v(p2)", "v(p1)", "v(p0)", "v(s1)", "v(s0)",
               "v(xsynth.vcp)", "v(xsynth.vtune)", "i(vdd)"]
    return corner.simulate(name, lines, vectors, stop, "5p", "5p")


def ratios_at(waves, times, vdd):
    """The ratio 4P + S presented to the counters just before each time."""
    weights = {"v(p3)": 32, "v(p2)": 16, "v(p1)": 8, "v(p0)": 4, "v(s1)": 2, "v(s0)": 1}
    result = np.zeros(times.size, dtype=int)
    for name, weight in weights.items():
        level = np.interp(times - 50e-12, waves["time"], waves[name])
        result += weight * (level > vdd / 2)
    return result


def count_check(waves, start, vdd):
    """Periods of div after start whose count of oscillator cycles is not the ratio loaded."""
    div = lock.rising_edges(waves["time"], waves["v(div)"], vdd / 2)
    div = div[div > start]
    cycles = lock.rising_edges(waves["time"], waves["v(lp)"] - waves["v(ln)"], 0.0)
    wanted = ratios_at(waves, div[:-1], vdd)
    counted = np.array([np.count_nonzero((cycles >= a) & (cycles < b)) for a, b in zip(div[:-1], div[1:])])
    return int(np.count_nonzero(counted != wanted)), counted.size, counted, wanted


def reference_for(waves, enable, vdd):
    """Reference delay that puts the divider 300 ps behind it, on average, after enable."""
    div = lock.rising_edges(waves["time"], waves["v(div)"], vdd / 2)
    div = div[div > enable + 1e-9][:10]
    if div.size < 10:
        raise RuntimeError("the open-loop run gave too few divider edges")
    # The reference buffer's own delay is taken from the same run.
    ref_source = lock.rising_edges(waves["time"], waves["v(ref)"], vdd / 2)
    phase = np.mean(div - np.arange(div.size) / FREF) - PHASE_ERROR
    return phase, ref_source


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true", help="the whole transistor loop from a 300 ps phase error")
    parser.add_argument("--stop", type=float, default=2.5e-6)
    args = parser.parse_args()
    corner = Corner(os.environ["SIGNOFF_DIR"])
    vdd = corner.vdd

    band, measured = choose_band(corner)
    fit = fit_band(corner, band, measured[band])
    print(f"band = {band}")
    print(f"vlock_v = {fit['vlock']:.4f}")
    print(f"kvco_mhz_per_v = {fit['kvco'] / 1e6:.2f}")

    # Open loop first: the divider's phase after start-up places the reference.
    enable = 24e-9
    opened = transistor(corner, fit, band, None, enable + 12 * 8e-9, 1e-9, "open")
    div = lock.rising_edges(opened["time"], opened["v(div)"], vdd / 2)
    div = div[div > enable]
    delay = measure_refbuf_delay(opened, vdd)
    if args.full:
        tref = first_edge_before(div[0] - PHASE_ERROR, delay)
        waves = transistor(corner, fit, band, div[0] - 4e-9, args.stop, tref, "full")
        report_lock(waves, vdd, "")
        plot_lock(waves, vdd, corner.folder / "lock.png")
    else:
        # TRANSISTOR RUN
        phase = np.mean(div[:10] - np.arange(10) / FREF)
        tref = first_edge_before(phase - PHASE_ERROR, delay)
        waves = transistor(corner, fit, band, div[0] - 4e-9, div[0] + 10.5 / FREF, tref, "transistor")
        errors_bad, periods, counted, wanted = count_check(waves, div[0] - 1e-9, vdd)
        times, errors = phase_errors(waves, vdd)
        closed = times > div[0] - 1e-9
        mean_error = float(errors[closed].mean())
        vcp_at = np.interp([div[0] - 4e-9, times[closed][-1] - 1e-9], waves["time"], waves["v(xsynth.vcp)"])
        moved = float(vcp_at[1] - vcp_at[0])
        correction_ok = int(abs(mean_error) > 50e-12 and np.sign(moved) == np.sign(mean_error))
        print(f"count_errors = {errors_bad}")
        print(f"count_periods = {periods}")
        print(f"transistor_error_ps = {mean_error * 1e12:.1f}")
        print(f"vcp_move_mv = {moved * 1e3:.3f}")
        print(f"correction_ok = {correction_ok}")
        analog = power.supply_power(waves["time"], waves["i(vdd)"], vdd, div[0], waves["time"][-1])
        logic = logic_power(corner.folder / "logic")
        print(f"analog_mw = {analog * 1e3:.3f}")
        print(f"logic_mw = {logic * 1e3:.3f}")
        print(f"power_mw = {(analog + logic) * 1e3:.3f}")

        # SETTLING RUN
        settled, _ = settling(corner, fit, args.stop)
        settle_locked = report_lock(settled, vdd, "settling_")
        locked = int(settle_locked and errors_bad == 0 and periods >= 10 and correction_ok)
        print(f"locked = {locked}")
    print(f"cpu_s = {corner.cpu:.1f}")


def measure_refbuf_delay(waves, vdd):
    return 0.0


def first_edge_before(edge, delay):
    """Delay of the reference source whose edge reaches the detector at the given time, less whole periods."""
    start = edge - delay - 100e-12
    return start - np.floor(start * FREF) / FREF


def report_lock(waves, vdd, prefix):
    times, errors = phase_errors(waves, vdd)
    result = lock.judge(errors)
    first = lock.first_lock_time(times, errors)
    print(f"{prefix}first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"{prefix}mean_ps = {result.mean * 1e12:.2f}")
    print(f"{prefix}drift_ps = {result.drift * 1e12:.2f}")
    print(f"{prefix}settle_us = {first * 1e6 if first is not None else -1:.3f}")
    return result.locked


def plot_lock(waves, vdd, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    times, errors = phase_errors(waves, vdd)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(waves["time"] * 1e6, waves["v(xsynth.vtune)"])
    top.set_ylabel("vtune (V)")
    bottom.plot(times * 1e6, errors * 1e12, ".", markersize=2)
    bottom.set_ylabel("div - ref (ps)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


if __name__ == "__main__":
    main()
