import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kakariki import oscillator, pfdcp, raw  # noqa: E402
from kakariki.ngspice import children_cpu  # noqa: E402
from kakariki.waves import crossings  # noqa: E402

FREF = 125e6
ICODE = 16
ICP = 10e-6 * ICODE               # design value, for the first step of each search
VCP = (0.3, 0.6, 0.9)
SPUR_VCP = 0.6
STEPS = 2                         # secant steps after the run at zero offset
TOLERANCE = 2e-12                 # residual charge allowed at the end, in s of pump current
TARGET = 3.75e9                   # top of the output range, where Kvco is largest
PROBE_BANDS = (8, 24)
SAMPLE_BAND = 20                  # the varactor's band in a mismatch sample, the one tt's probes choose
TUNE = (0.55, 0.65)               # vtune of the two Kvco runs, around the lock point
FIRST = 1e-9                      # first reference edge at the source
ENABLE = 3e-9                     # pump enabled, between the first cycle's pulses and the measured cycle
WINDOW = (5e-9, 13e-9)            # the second reference cycle, edge in the middle
STEP = "20p"                      # with trtol=1: 0.3 ps of charge error against 2 ps steps, a sixth of the CPU time

DETECTOR = """\
detector and pump into the loop filter
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}

* REFERENCE
* 50 ohm source with 200 ps edges, 150 um of wire from the buffer to the detector
vref ref_src 0 pulse(0 {{vdd}} {first:.6e} 200p 200p 3.8n 8n)
rref ref_src ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
cref ref 0 30f

* DIVIDER OUTPUT
* The swallow counter ends in a 4u/2u inverter. A kit inverter of about that
* strength drives div, with 200 um of wire to the detector and the logic.
vdiv div_src 0 pulse({{vdd}} 0 {divider_first:.6e} 100p 100p 3.9n 8n)
xdiv div div_src vdd 0 sg13g2_inv_4
cdiv div 0 40f

* BIAS, DETECTOR, PUMP AND FILTER
xbias vdd ib_vco ib_vcobuf ib_pre ib_c2c ib_div32 ib_out ib_cp vdd 0 bias
xpfd ref div up upb dn dnb ref_late div_late vdd 0 pfd
xcp up upb dn dnb {icode} en ib_cp pump vdd 0 cp
vcharge pump vcp 0
xlpf vcp vtune 0 lpf
* The oscillator's varactor, as the capacitance measured on vtune above.
cvar vtune 0 {varactor:.4e}

* PUMP ENABLE
* A flip-flop of the detector can leave the operating point set, and its pulse
* would then run until the first edge. The pump's switches are enabled only
* after the first edge pair has reset the detector.
ven enable_src 0 pwl(0 0 {enable:.6e} 0 {enable_end:.6e} {{vdd}})
xen en enable_src vdd 0 sg13g2_buf_1

* SWITCH LINES AND LOCK DETECTOR
* 50 um of wire from the detector to the pump's switches. lock_detect samples
* up at ref_late and dn at div_late with kit flip-flops.
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
xlock_up lock_up lock_upb ref_late up vdd vdd 0 sg13g2_dfrbp_1
xlock_dn lock_dn lock_dnb div_late dn vdd vdd 0 sg13g2_dfrbp_1
cref_late ref_late 0 10f
cdiv_late div_late 0 10f

* The filter's own 87 pF holds vcp: the net charge of two cycles moves it by
* well under a millivolt, while the pump still sees the ripple of the real C2.
.ic v(vcp)={vcp:.4f} v(xlpf.n1)={vcp:.4f} v(vtune)={vcp:.4f}
* trtol=1 refines the steps at the switch edges, where the charge is decided,
* and lets the quiet part of the cycle take long steps. The detector's
* flip-flops have two stable states, and some mismatch samples left the
* operating point without a solution, so every node gets 100 pS to ground.
* That is 90 pA at vcp 0.9 V, far below the search's charge tolerance.
.options method=trap trtol=1 rshunt=1e10
.control
set num_threads=1
tran {step} {stop:.6e} 0 {step}
write {name}.raw v(ref) v(div) v(up) v(dn) i(vcharge) v(vcp) v(vtune)
.endc
.end
"""

OSCILLATOR = """\
oscillator with its buffers
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
{blocks}
.options method=trap
.control
set num_threads=1
tran 5p {stop:.6e} 0 5p
write {name}.raw v(lp) v(ln) v(vtune) i(vtune)
.endc
.end
"""


def tie(value, count):
    return " ".join("vdd" if (value >> index) & 1 else "0" for index in reversed(range(count)))


def label(vcp):
    return f"{vcp:.1f}".replace(".", "v")


class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.runs = 0

    def simulate(self, name, text):
        (self.folder / f"{name}.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        failed = [line for line in log.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
        if done.returncode or failed or not (self.folder / f"{name}.raw").exists():
            raise RuntimeError(f"ngspice failed in {name}: {failed[:2]}, see {self.folder / name}.log")
        self.runs += 1
        return raw.read(self.folder / f"{name}.raw")

    # OSCILLATOR
    def oscillator(self, name, band, source, stop):
        blocks = "\n".join(oscillator.deck_lines(tie(band, 5), source))
        text = OSCILLATOR.format(header=self.header, netlist=self.netlist, blocks=blocks, stop=stop, name=name)
        return self.simulate(name, text)

    def frequency(self, band, vtune):
        waves = self.oscillator(f"vco_b{band}_{vtune * 100:.0f}", band, f"vtune vtune 0 {vtune}", 20e-9)
        edges = crossings(waves["time"], waves["v(lp)"] - waves["v(ln)"], 0.0, start=10e-9, repeated_times=True)
        if edges.size < 20:
            raise RuntimeError(f"band {band} at {vtune} V gave too few oscillator cycles")
        return (edges.size - 1) / (edges[-1] - edges[0])

    def varactor(self, band, low, high):
        """Capacitance on vtune of the running oscillator, as charge over swing of a slow ramp."""
        waves = self.oscillator(f"varactor_b{band}", band, oscillator.ramp_source(low, high), oscillator.RAMP_STOP)
        return oscillator.varactor_capacitance(waves["time"], waves["v(lp)"] - waves["v(ln)"], waves["v(vtune)"],
                                               waves["i(vtune)"])

    # DETECTOR AND PUMP
    def detector(self, name, vcp, delay, varactor, stop):
        text = DETECTOR.format(header=self.header, netlist=self.netlist, first=FIRST, divider_first=FIRST + delay,
                               enable=ENABLE, enable_end=ENABLE + 50e-12, icode=tie(ICODE, 5), varactor=varactor,
                               vcp=vcp, step=STEP, stop=stop, name=name)
        return self.simulate(name, text)

    def edge(self, waves, node):
        found = crossings(waves["time"], waves[f"v({node})"], self.vdd / 2, start=WINDOW[0], repeated_times=True)
        if found.size == 0 or found[0] > WINDOW[1]:
            raise RuntimeError(f"{node} did not rise in the measured cycle")
        return found[0]


def mismatch_sample():
    """True in a run of the static phase row's mismatch samples, where signoff sets SIGNOFF_SEED
    to the sample's seed; it leaves it empty at a corner."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def main():
    bench = Bench()
    started = children_cpu()
    # The reference spur is judged at the corners alone, and the samples judge
    # the static phase, so a sample measures only the varactor that loads
    # vtune, on one band (its capacitance moves by about 1 % from band to band).
    sample = mismatch_sample()

    # OSCILLATOR GAIN AND VARACTOR
    if sample:
        band, kvco = SAMPLE_BAND, None
    else:
        probes = [(band, bench.frequency(band, 0.6)) for band in PROBE_BANDS]
        band = pfdcp.band_for(TARGET, *probes)
        low, high = ((vtune, bench.frequency(band, vtune)) for vtune in TUNE)
        kvco = pfdcp.oscillator_gain(low, high)
        for probe, hertz in probes:
            print(f"f_band{probe}_ghz = {hertz / 1e9:.4f}")
        print(f"f_low_ghz = {low[1] / 1e9:.4f}")
        print(f"f_high_ghz = {high[1] / 1e9:.4f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    varactor = bench.varactor(band, *TUNE)
    print(f"band = {band}")
    print(f"varactor_ff = {varactor * 1e15:.1f}")

    # DELAY BETWEEN THE SOURCES AND THE DETECTOR'S INPUTS
    # A short run with the sources aligned measures it, so that every later
    # offset is set and read at the detector's pins.
    waves = bench.detector("skew", SPUR_VCP, 0.0, varactor, FIRST + 1.5e-9)
    rising = [crossings(waves["time"], waves[f"v({node})"], bench.vdd / 2, repeated_times=True) for node in ("ref", "div")]
    if min(edges.size for edges in rising) == 0:
        raise RuntimeError("ref or div did not rise in the skew run")
    skew = rising[1][0] - rising[0][0]
    print(f"skew_ps = {skew * 1e12:.2f}")

    # ZERO-CHARGE SEARCH AT EACH VCP
    phases, last_waves, count = {}, {}, 0
    for vcp in VCP:
        def evaluate(target, vcp=vcp):
            nonlocal count
            count += 1
            waves = bench.detector(f"search_{label(vcp)}_{count}", vcp, target - skew, varactor, WINDOW[1] + 50e-12)
            last_waves[vcp] = waves
            offset = bench.edge(waves, "div") - bench.edge(waves, "ref")
            charge = pfdcp.net_charge(waves["time"], waves["i(vcharge)"], *WINDOW)
            return pfdcp.Point(offset, charge)

        zero = evaluate(0.0)
        widths = [pfdcp.pulse_width(last_waves[vcp]["time"], last_waves[vcp][f"v({node})"], bench.vdd / 2,
                                    WINDOW[0]) for node in ("up", "dn")]
        found = pfdcp.zero_charge(evaluate, [zero], ICP, STEPS, TOLERANCE)
        asymmetry = zero.charge / (found.slope * np.mean(widths))
        phases[vcp] = found.offset
        name = label(vcp)
        print(f"up_width_{name}_ps = {widths[0] * 1e12:.1f}")
        print(f"dn_width_{name}_ps = {widths[1] * 1e12:.1f}")
        print(f"zero_offset_{name}_ps = {zero.offset * 1e12:.2f}")
        print(f"charge_{name}_fc = {zero.charge * 1e15:.3f}")
        print(f"charge_slope_{name}_ua = {found.slope * 1e6:.1f}")
        print(f"asymmetry_{name}_pct = {asymmetry * 100:.2f}")
        print(f"phase_{name}_ps = {found.offset * 1e12:.2f}")
        print(f"residual_{name}_ps = {found.residual_time * 1e12:.3f}")

    where, phase = pfdcp.worst(phases)
    print(f"static_phase_vcp_v = {where:.1f}")
    print(f"static_phase_ps = {phase * 1e12:.2f}")

    # REFERENCE SPUR
    # The last run at vcp 0.6 V lies within the search's tolerance of the zero-charge offset.
    waves = last_waves[SPUR_VCP]
    amplitude = pfdcp.fourier_amplitude(waves["time"], waves["v(vtune)"], FREF, WINDOW[0])
    print(f"vtune_ripple_uv = {amplitude * 1e6:.3f}")
    if kvco is not None:
        print(f"ref_spur_dbc = {pfdcp.fm_spur_dbc(kvco, amplitude, FREF):.2f}")
    print(f"runs = {bench.runs}")
    print(f"cpu_s = {children_cpu() - started:.1f}")


if __name__ == "__main__":
    main()
