import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kakariki import raw  # noqa: E402
from kakariki import provenance  # noqa: E402
from kakariki.frequency import band_set, frequency, nearest_band, peak_amplitude, pushing  # noqa: E402
from kakariki.waves import crossings, read_wrdata, window_mean  # noqa: E402

BANDS = 32
LOW, HIGH = 0.3, 0.9
KVCO_LOW, KVCO_HIGH = 0.55, 0.65
TARGET = 3.668e9
STEP = 5e-12            # 50 points a cycle at 4 GHz, where trap reads about 0.1 % low
SETTLE = 2.5e-9         # start-up left out of every frequency
CYCLES = 2              # periods repeat within 5 fs once settled
STOP = SETTLE + (CYCLES + 1) / 3.0e9
RAMP = 0.2              # vtune ramp of the capacitance run, V
RAMP_SETTLE = 5e-9      # the ramp's own start, window and end
RAMP_CYCLES = 12
RAMP_STOP = 9.5e-9
PUSH_VTUNE = 0.6
PUSH = 0.5e-6           # test current into ib_vco, about 5 % of the bias output
HEATING = 30.0          # temperature step of the drift run, C
HOTTEST = 125.0         # the drift run steps down from a corner this hot
KICK = 0.01             # half the differential .ic step, V
COLUMNS = ("time", "v(outp)", "v(outn)", "i(vdd)", "v(vtune_pin)", "i(vsense)")
TAIL = "@n.xdut.xm6.nsg13_lv_nmos"
PARTS = 4               # ngspice runs at once

DECK = """\
oscillator bench: {title}
.include {header}
.include {netlist}
.include {coil}
.include {serializer}
.include {monitor}

xdut outp outn vtune_pin band4 band3 band2 band1 band0 ib_vco vdd 0 vco
xcoil outp outn 0 coil

* SUPPLIES
* vdd feeds the oscillator alone, so i(vdd) is its own current.
vdd vdd 0 {{vdd}}
vbuf vbuf 0 {{vdd}}
vbias vbias 0 {{vdd}}

* BIAS
xbias vbias ib_vco ib_vcobuf ib_pre ib_c2c ib_div32 ib_out ib_cp vbias 0 bias
* Test current for the pushing run only, zero everywhere else.
ipush vbias ib_vco 0

* LOOP FILTER STAND-IN
* 1 kOhm source and 1 pF of the filter's third capacitor; vsense reads the
* current into the oscillator's own vtune pin.
vtune vtune_src 0 pwl(0 0.6 1n 0.6)
rtune vtune_src vtune 1k
ctune vtune 0 1p
vsense vtune vtune_pin 0

* BAND CODE
* Static logic levels through 1 kOhm, about a small standard-cell output.
vband4 code4 0 0
vband3 code3 0 0
vband2 code2 0 0
vband1 code1 0 0
vband0 code0 0 0
rband4 code4 band4 1k
rband3 code3 band3 1k
rband2 code2 band2 1k
rband1 code1 band1 1k
rband0 code0 band0 1k

* BUFFERS AND THEIR LOADS
* vcobuf drives the prescaler with its converter and the monitor divider, as
* in the synthesizer; outbuf drives the serializer's clock input. The
* prescaler divides by a fixed modulus because the swallow counter adds no
* load on vcobuf.
xvcobuf outp outn ckp ckn ib_vcobuf vbuf 0 vcobuf
xoutbuf outp outn clk_p clk_n ib_out vbuf 0 outbuf
xserial clk_p clk_n vbuf 0 serializer_input
xprescaler ckp ckn 0 pre_p pre_n ib_pre vbuf 0 prescaler
xconvert pre_p pre_n pre_clk ib_c2c vbuf 0 cml2cmos
xmonitor ckp ckn mon ib_div32 vbuf 0 monitor_div

* WIRE ESTIMATES
* 0.2 fF/um: tank to the buffers 80 um, vcobuf to both dividers 150 um
cwirep outp 0 16f
cwiren outn 0 16f
cckp ckp 0 30f
cckn ckn 0 30f
cpre_p pre_p 0 4f
cpre_n pre_n 0 4f
cpre_clk pre_clk 0 6f

{initial}
{nodeset}
.options method=trap
.control
set num_threads=1
set wr_singlescale
{runs}
quit
.endc
.end
"""


def spice_number(value):
    return f"{value:.6g}"


def deck(title, initial, runs, nodeset=""):
    return DECK.format(
        title=title,
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        coil=ROOT / "spice" / "coil.spice",
        serializer=ROOT / "spice" / "serializer_input.spice",
        monitor=ROOT / "spice" / "monitor_div.spice",
        initial=initial,
        nodeset=nodeset,
        runs="\n".join(runs),
    )


def ngspice(work, name, text):
    path = work / f"{name}.sp"
    path.write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=work, stdout=output,
                                stderr=subprocess.STDOUT)
    content = log.read_text()
    trouble = [line for line in content.splitlines()
               if re.search(r"\berror\b|timestep too small|singular matrix|no such vector"
                            r"|not found|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or trouble:
        sys.exit(f"{name}: ngspice failed (exit {result.returncode}), see {log}\n"
                 + "\n".join(trouble[:10]))
    return content


def timing(ramp):
    return (RAMP_SETTLE, RAMP_CYCLES, RAMP_STOP) if ramp else (SETTLE, CYCLES, STOP)


def setting(band, vt, ramp, push, vdd, temp):
    """Control lines that set a case's sources and temperature, so the deck is never parsed again."""
    bits = [f"alter vband{bit} dc = {spice_number(vdd * ((band >> bit) & 1))}" for bit in range(5)]
    settle, _, stop = timing(ramp)
    ramp_points = (0, vt, settle, vt, stop, vt + ramp)
    return bits + [f"alter @vtune[pwl] = [ {' '.join(spice_number(point) for point in ramp_points)} ]",
                   f"alter ipush dc = {spice_number(push)}",
                   f"option temp = {spice_number(temp)}"]


def common_mode(work, vdd, temp):
    """Tank common mode at band 16, and the operating point as node sets for every later run."""
    runs = setting(16, 0.6, 0.0, 0.0, vdd, temp) + ["op", "echo cm = $&v(outp) $&v(outn)", "write op.raw"]
    log = ngspice(work, "op", deck("operating point", "", runs))
    match = re.search(r"^cm = (\S+) (\S+)", log, re.MULTILINE)
    if not match:
        sys.exit(f"operating point not printed, see {work / 'op.log'}")
    plus, minus = float(match.group(1)), float(match.group(2))

    # The dividers' latches leave a cold start to gmin stepping, over a
    # thousand iterations for every case. Started from this solution, an
    # operating point takes about ten and lands on the same state.
    (work / "nodeset.spice").write_text(node_sets(raw.read(work / "op.raw"), ("outp", "outn")))
    return (plus + minus) / 2


def node_sets(voltages, held):
    """.nodeset lines for every circuit node of an operating point, but the held ones.

    Device-internal nodes (with # in their names) and branch currents are left
    out, because a node set cannot name them.
    """
    lines = []
    for name, value in voltages.items():
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name or name[2:-1] in held:
            continue
        value = np.atleast_1d(np.asarray(value, dtype=float))
        if value.size != 1 or not np.isfinite(value[0]):
            raise ValueError(f"{name} is not one finite operating-point value")
        lines.append(f".nodeset {name}={value[0]:.9g}")
    if not lines:
        raise ValueError("no node voltage in the operating point")
    return "\n".join(lines) + "\n"


def sweep(work, name, cases, cm, vdd, tail=False):
    """Every case from its own operating point; the cases go in PARTS decks side by side.

    A case is (band, vtune, ramp, push current, temperature). With tail, the
    tail device's current, drain-source voltage and saturation voltage at each
    case's operating point are returned too.
    """
    initial = (f".ic v(outp)={spice_number(cm + KICK)} v(outn)={spice_number(cm - KICK)}")
    nodeset = f".include {work / 'nodeset.spice'}"
    parts = [[] for _ in range(min(PARTS, len(cases)))]
    for index, (band, vt, ramp, push, temp) in enumerate(cases):
        runs = setting(band, vt, ramp, push, vdd, temp)
        # The kit's device figures are read at the operating point only, because
        # a saved copy stays at its first value through the transient.
        if tail:
            runs += ["op", f"let itail = {TAIL}[ids]", f"let vtail = {TAIL}[vds]", f"let vsat = {TAIL}[vdss]",
                     f"echo tail {index} = $&itail $&vtail $&vsat", "destroy all"]
        stop = timing(ramp)[2]
        runs += [f"tran {spice_number(STEP)} {spice_number(stop)} 0 {spice_number(STEP)}",
                 f"wrdata {name}_{index:03d}.txt {' '.join(COLUMNS[1:])}",
                 "destroy all"]
        parts[index % len(parts)] += runs
    names = [name if len(parts) == 1 else f"{name}_part{part}" for part in range(len(parts))]
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        logs = list(pool.map(lambda part: ngspice(work, names[part], deck(name, initial, parts[part], nodeset)),
                             range(len(parts))))
    log = "\n".join(logs)
    waves = []
    for index in range(len(cases)):
        data = read_wrdata(work / f"{name}_{index:03d}.txt", COLUMNS)
        time, plus, minus, supply, vtune, sense = (data[column] for column in COLUMNS)
        settle, cycles, _ = timing(cases[index][2])
        waves.append(dict(time=time, diff=plus - minus, cm=(plus + minus) / 2, supply=-supply,
                          vtune=vtune, sense=sense, settle=settle, cycles=cycles))
    if not tail:
        return waves
    figures = {}
    for match in re.finditer(r"^tail (\d+) = (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        figures[int(match.group(1))] = tuple(float(value) for value in match.groups()[1:])
    if sorted(figures) != list(range(len(cases))):
        sys.exit(f"{name}: tail figures not printed for every case, see the logs of {work / name}*")
    return waves, [figures[index] for index in range(len(cases))]


def measure(wave):
    return frequency(wave["time"], wave["diff"], wave["settle"], wave["cycles"])


def whole_cycles(wave):
    crossing = crossings(wave["time"], wave["diff"], start=wave["settle"])
    if crossing.size < wave["cycles"] + 1:
        raise ValueError("too few cycles for the operating point")
    return crossing[0], crossing[wave["cycles"]]


def operating_point(wave):
    start, stop = whole_cycles(wave)
    return (peak_amplitude(wave["time"], wave["diff"], start, stop),
            window_mean(wave["time"], wave["supply"], start, stop),
            window_mean(wave["time"], wave["cm"], start, stop))


def main():
    provenance.record()
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # BAND SET
    cm = common_mode(work, vdd, temp)
    cases = [(band, vt, 0.0, 0.0, temp) for band in range(BANDS) for vt in (LOW, HIGH)]
    cases.append((BANDS - 1, vdd, 0.0, 0.0, temp))
    waves = sweep(work, "bands", cases, cm, vdd)
    freq = np.array([measure(wave) for wave in waves])
    low = freq[0:2 * BANDS:2]
    high = freq[1:2 * BANDS:2]
    top = freq[-1]
    bands = band_set(low, high)
    chosen = nearest_band(bands.centre, TARGET)

    # GAIN AND OPERATING POINT
    middle = (KVCO_LOW + KVCO_HIGH) / 2
    cases = [(chosen, KVCO_LOW, 0.0, 0.0, temp), (chosen, KVCO_HIGH, 0.0, 0.0, temp),
             (chosen, middle - RAMP / 2, RAMP, 0.0, temp)]
    waves = sweep(work, "gain", cases, cm, vdd)
    f_low, f_high = measure(waves[0]), measure(waves[1])
    kvco = (f_high - f_low) / (KVCO_HIGH - KVCO_LOW)
    amplitude, current, tank_cm = np.mean([operating_point(wave) for wave in waves[:2]], axis=0)

    # The ramp holds vtune's slope; charge over the swing gives the large-signal capacitance.
    ramp = waves[2]
    start, stop = whole_cycles(ramp)
    charge = window_mean(ramp["time"], ramp["sense"], start, stop) * (stop - start)
    swing = np.diff(np.interp([start, stop], ramp["time"], ramp["vtune"]))[0]
    if swing < RAMP / 4:
        raise ValueError(f"vtune moved only {swing:g} V in the capacitance run")
    c_vtune = charge / swing

    # PUSHING, TAIL MARGIN AND DRIFT
    # Each run starts from its own operating point, so the filtered tail gate
    # has settled to the stepped current and the drift run to its own bias.
    # The drift run stays inside -40 to 125 C, so the hot corner steps down.
    step = HEATING if temp + HEATING <= HOTTEST else -HEATING
    cases = [(chosen, PUSH_VTUNE, 0.0, 0.0, temp), (chosen, PUSH_VTUNE, 0.0, PUSH, temp),
             (chosen, PUSH_VTUNE, 0.0, 0.0, temp + step)]
    waves, tail = sweep(work, "pushing", cases, cm, vdd, tail=True)
    f_base, f_pushed, f_other = (measure(wave) for wave in waves)
    push = pushing(f_base, f_pushed, tail[0][0], tail[1][0])
    margin = [vds - vdsat for _, vds, vdsat in tail]
    drift = (f_other - f_base) * HEATING / step

    with open(work / "bands.csv", "w") as table:
        table.write("band,f_low_ghz,f_high_ghz,centre_ghz\n")
        for band in range(BANDS):
            table.write(f"{band},{low[band] / 1e9:.5f},{high[band] / 1e9:.5f},"
                        f"{bands.centre[band] / 1e9:.5f}\n")

    print(f"f_min_ghz = {low[0] / 1e9:.4f}")
    print(f"f_max_ghz = {high[-1] / 1e9:.4f}")
    print(f"overlap_pct = {bands.least_overlap_pct:.1f}")
    print(f"kvco = {kvco / 1e6:.1f}")
    print(f"kvco_band = {chosen}")
    print(f"overlap_band = {bands.worst_pair}")
    print(f"step_min_mhz = {bands.step.min() / 1e6:.2f}")
    print(f"step_max_mhz = {bands.step.max() / 1e6:.2f}")
    print(f"f_top_ghz = {top / 1e9:.4f}")
    print(f"amp_v = {amplitude:.3f}")
    print(f"vcm_v = {tank_cm:.3f}")
    print(f"i_ma = {current * 1e3:.3f}")
    print(f"c_vtune_ff = {c_vtune * 1e15:.1f}")
    print(f"pushing_khz_per_ua = {push * 1e-9:.2f}")
    print(f"tail_ma = {tail[0][0] * 1e3:.3f}")
    print(f"tail_step_ua = {(tail[1][0] - tail[0][0]) * 1e6:.1f}")
    print(f"tail_vds_v = {tail[0][1]:.3f}")
    print(f"tail_vdsat_v = {tail[0][2]:.3f}")
    print(f"tail_margin_v = {margin[0]:.3f}")
    print(f"tail_margin_drift_v = {margin[2]:.3f}")
    print(f"tail_drift_ma = {tail[2][0] * 1e3:.3f}")
    print(f"drift_band = {chosen}")
    print(f"drift_temp_c = {temp + step:g}")
    print(f"f_drift_base_mhz = {f_base / 1e6:.2f}")
    print(f"f_drift_other_mhz = {f_other / 1e6:.2f}")
    print(f"drift_signed_mhz = {drift / 1e6:.2f}")
    print(f"drift_mhz = {abs(drift) / 1e6:.2f}")


if __name__ == "__main__":
    main()
