import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kakariki import raw  # noqa: E402
from kakariki.ngspice import run  # noqa: E402

FREF = 125e6
PERIOD = 1 / FREF
WINDOW = 2048 * PERIOD                  # monitor window
CENTRE = 0.6                            # V, where the tank's varactor polynomial is taken
START = 0.72                            # divider phase at t = 0, phase_vco's start
OSDI = ("phase_vco", "phase_pump", "loop_filter", "phase_edges", "preset_source")
LOGIC_OUTPUTS = ("b4 b3 b2 b1 b0 c4 c3 c2 c1 c0 bias_en cp_en force sel1 sel0 p3 p2 p1 p0 s1 s0 "
                 "lock fault fc3 fc2 fc1 fc0 mon_flag").split()
LATE = 0.15 * PERIOD                    # the detector's delay lines behind ref and div
# Every bridge output costs time at each iteration, so the outputs that no
# block or figure reads stay digital.
UNBRIDGED = ("bias_en", "fc3", "fc2", "fc1", "fc0")
# While the pump is off, div only clocks the modulator, so P and S are held
# from phase_vco, which then divides by the mean ratio: every change of P and
# S is a breakpoint, and nothing reads the divider's phase then.
RATIO_PINS = ("p3", "p2", "p1", "p0", "s1", "s0")
# Largest time step while the pump is off (calibration, outage, held pump).
# The loop is open then and the logic only counts edges; the narrowest pulse
# it must see, div low for 0.3 of a cycle, lasts 2.4 ns.
OPEN_STEP = 2e-9
SAVED = ("phr", "phd", "err", "fout", "vtune", "vcp", "lock", "fault", "mon_flag", "cp_en", "force",
         "b4", "b3", "b2", "b1", "b0", "c4", "c3", "c2", "c1", "c0")


# BLOCK PARAMETERS
def blocks(params):
    """Verilog-A parameters of the model from the characterisation of one corner."""
    missing = [key for key in ("vdd_v", "tank_l_h", "tank_c_fixed_f", "tank_c_unit_f", "tank_c_droop_f_per_band2",
                               "tank_c_vtune1_f_per_v", "tank_c_vtune2_f_per_v2", "tank_c_vtune3_f_per_v3",
                               "icp_vcp_v", "icp_up_a", "icp_dn_a", "lpf_r1_ohm", "lpf_c1_f", "lpf_c2_f",
                               "lpf_r3_ohm", "lpf_c3_f", "c_vtune_running_f", "vpreset_tap_v", "vpreset_r_ohm")
               if key not in params]
    if missing:
        raise ValueError(f"the characterisation lacks {', '.join(missing)}")
    inductance = params["tank_l_h"]
    tank = {
        "q0": inductance * params["tank_c_fixed_f"],
        "qunit": -inductance * params["tank_c_unit_f"],
        "qdroop": inductance * params["tank_c_droop_f_per_band2"],
        "q1": inductance * params["tank_c_vtune1_f_per_v"],
        "q2": inductance * params["tank_c_vtune2_f_per_v2"],
        "q3": inductance * params["tank_c_vtune3_f_per_v3"],
        "vfit": CENTRE,
    }
    icp0, weights, updown = pump_weights(params["icp_vcp_v"], params["icp_up_a"], params["icp_dn_a"])
    taps = [float(value) for value in params["vpreset_tap_v"]]
    if len(taps) != 4:
        raise ValueError("the preset needs four taps")
    return {
        "vdd": float(params["vdd_v"]),
        "tank": tank,
        "pump": {"icp0": icp0, **{f"w{bit}": weight for bit, weight in zip((4, 3, 2, 1, 0), weights)},
                 "updown": updown},
        "filter": {"r1": params["lpf_r1_ohm"], "c1": params["lpf_c1_f"], "c2": params["lpf_c2_f"],
                   "r3": params["lpf_r3_ohm"], "c3": params["lpf_c3_f"]},
        # one capacitance on vtune, of the running varactor at the lock band and vtune
        "varactor": float(params["c_vtune_running_f"]),
        "preset": {"tap0": taps[0], "tap1": taps[1], "tap2": taps[2], "tap3": taps[3],
                   "rout": float(np.mean(params["vpreset_r_ohm"]))},
    }


def pump_weights(vcp, up, down, at=CENTRE):
    """Current at code 0 and of each trim bit (MSB first), fitted over every code, with the
    up/down asymmetry at code 16, from held currents at vcp = at."""
    vcp = list(vcp)
    if at not in vcp:
        raise ValueError(f"the pump was not measured at vcp = {at} V")
    column = vcp.index(at)
    up, down = np.asarray(up, dtype=float)[:, column], np.asarray(down, dtype=float)[:, column]
    if up.shape != down.shape or up.size != 32 or not np.all(np.isfinite(up + down)):
        raise ValueError("the pump table needs finite currents for each of the 32 codes")
    codes = np.arange(32)
    mean = (up + down) / 2
    design = np.column_stack([np.ones(32)] + [(codes >> bit) & 1 for bit in (4, 3, 2, 1, 0)])
    fitted, *_ = np.linalg.lstsq(design, mean, rcond=None)
    if not np.all(fitted[1:] > 0):
        raise ValueError("a trim bit of the pump does not add current")
    return float(fitted[0]), [float(weight) for weight in fitted[1:]], float((up[16] - down[16]) / mean[16])


def frequency(blocks, band, vtune):
    """The model oscillator's frequency, as phase_vco computes it."""
    tank = blocks["tank"]
    x = np.asarray(vtune, dtype=float) - tank["vfit"]
    q = tank["q0"] + tank["qunit"] * band + tank["qdroop"] * band**2 + tank["q1"] * x + tank["q2"] * x**2 \
        + tank["q3"] * x**3
    return 1 / (2 * np.pi * np.sqrt(q))


def kvco(blocks, band, vtune, delta=1e-3):
    return float((frequency(blocks, band, vtune + delta) - frequency(blocks, band, vtune - delta)) / (2 * delta))


def icp(blocks, code):
    pump = blocks["pump"]
    return pump["icp0"] + sum(pump[f"w{bit}"] * ((code >> bit) & 1) for bit in range(5))


def local_blocks(blocks_, band, vtune, hertz, gain, capacitance, code, current):
    """The blocks with a tank linear about vtune at the frequency and gain given, that capacitance on vtune,
    and the pump scaled so that the code gives that current."""
    tank = blocks_["tank"]
    q = 1 / (2 * np.pi * hertz) ** 2
    local = dict(tank, q0=q - tank["qunit"] * band - tank["qdroop"] * band**2, q1=-2 * q * gain / hertz,
                 q2=0.0, q3=0.0, vfit=vtune)
    scale = current / icp(blocks_, code)
    pump = dict(blocks_["pump"], icp0=blocks_["pump"]["icp0"] * scale,
                **{f"w{bit}": blocks_["pump"][f"w{bit}"] * scale for bit in range(5)})
    return dict(blocks_, tank=local, pump=pump, varactor=float(capacitance))


def pump_current(params, code, vcp, reach=0.1):
    """Mean of the held up and down currents of a code at vcp, linear between the characterised points and
    along the end segments up to reach (V) beyond them."""
    up, down = np.asarray(params["icp_up_a"], dtype=float), np.asarray(params["icp_dn_a"], dtype=float)
    points = np.asarray(params["icp_vcp_v"], dtype=float)
    if points.size < 2 or np.any(np.diff(points) <= 0):
        raise ValueError("the pump's vcp points must rise")
    if not points[0] - reach <= vcp <= points[-1] + reach:
        raise ValueError(f"the pump was characterised from {points[0]} to {points[-1]} V, not near {vcp:.3f} V")
    mean = (up[code] + down[code]) / 2
    segment = int(np.clip(np.searchsorted(points, vcp) - 1, 0, points.size - 2))
    share = (vcp - points[segment]) / (points[segment + 1] - points[segment])
    return float(mean[segment] + share * (mean[segment + 1] - mean[segment]))


def vtune_for(blocks, band, target):
    """vtune at which a band reaches the target, by bisection over 0.05 to vdd - 0.05."""
    low, high = 0.05, blocks["vdd"] - 0.05
    if not frequency(blocks, band, low) <= target <= frequency(blocks, band, high):
        raise ValueError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if frequency(blocks, band, middle) < target else (low, middle)
    return (low + high) / 2


# DECK
def bits(value, count):
    return [(value >> index) & 1 for index in reversed(range(count))]


def model_line(name, module, values):
    return f".model {name} {module} " + " ".join(f"{key}={value:.9e}" for key, value in values.items())


def pwl(name, node, events, initial, vdd, edge=50e-12):
    """A source stepping between 0 and vdd (or to given levels) at the event times."""
    points, level = [(0.0, initial)], initial
    for time, value in sorted(events):
        if value == level:
            continue
        points += [(time, level), (time + edge, value)]
        level = value
    text = " ".join(f"{time:.10e} {value * vdd:.9g}" for time, value in points)
    return f"v{name} {node} 0 pwl({text})"


@dataclass
class Case:
    """One transient of the model."""
    name: str
    stop: float
    logic: bool = True                  # the whole logic, or the modulator alone with fixed codes
    ratio: float = 29 + 45056 / 2**17   # the run's mean ratio at the start, for the divider's arithmetic
    centres: list = field(default_factory=list)     # (time, ratio) where a write moves the mean ratio
    writes: list = field(default_factory=list)      # (time, addr, wdata) on the register port
    stops: list = field(default_factory=list)       # (time, length) of reference outages
    errors: list = field(default_factory=list)      # (time, length, shift) of held-pump frequency errors
    n: int = 29                         # modulator alone: N, K and fixed codes
    k: int = 45056
    band: int = 16
    icode: int = 16
    vstart: float = 0.6                 # V on the filter at the start
    delay: float = 0.0                  # s, reference edges after the divider's
    ffixed: float = 0.0                 # Hz, an oscillator that ignores vtune
    step: float = 2e-9                  # output interval
    maximum: float = 1e-9               # largest time step
    open_maximum: float = None          # largest time step while the pump is off; None keeps maximum
    library: Path = ROOT / "build/cosim/logic_cosim.so"
    hold_vcp: float = None              # V; a source holds vcp and takes the pump's current
    until: str = None                   # a condition that ends the run early, as ngspice's stop when


def deck(blocks, case):
    vdd = blocks["vdd"]
    tank = dict(blocks["tank"], ffixed=case.ffixed, centre0=case.ratio)
    filt = dict(blocks["filter"], cvar=blocks["varactor"])
    # the divider starts at phase START, so the reference's delay is counted from its next edge
    pump = dict(blocks["pump"], fref=FREF, delay=case.delay - START / FREF)
    if case.open_maximum is not None:
        pump["bound"] = case.maximum
    lines = [
        f"phase-domain loop model: {case.name}",
        f"vdd vdd 0 {vdd}",
        "vlow low 0 0",
        model_line("vco_model", "phase_vco", tank),
        model_line("pump_model", "phase_pump", pump),
        model_line("filter_model", "loop_filter", filt),
        "nvco vtune b4 b3 b2 b1 b0 p3 p2 p1 p0 s1 s0 shift centre vdd 0 phv phd fout vco_model",
        "npump run phd c4 c3 c2 c1 c0 en vcp vdd 0 phr err pump_model",
        "nfilter vcp vtune mid 0 filter_model",
        "npreset force sel1 sel0 vcp vdd 0 preset_model",
        model_line("preset_model", "preset_source", blocks["preset"]),
        "nedges phr phd phv err ref div mon up dn vdd 0 edges_model",
        ".model edges_model phase_edges",
        ".model tobits adc_bridge(in_low={0} in_high={0} rise_delay=1e-12 fall_delay=1e-12)".format(vdd / 2),
        f".model tovolts dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)",
    ]

    # MEAN RATIO, FOLLOWING THE WRITES
    lines.append(centre_line(case.ratio, case.centres))

    # REFERENCE OUTAGES AND HELD-PUMP FREQUENCY ERRORS
    outages = [(time, 0) for time, _ in case.stops] + [(time + length, 1) for time, length in case.stops]
    lines.append(pwl("run", "run", outages, 1, vdd))
    shifts = [(time, shift) for time, _, shift in case.errors] + [(time + length, 0) for time, length, _ in case.errors]
    lines.append(pwl("shift", "shift", shifts, 0, 1))
    holds = [(time, 1) for time, _, _ in case.errors] + [(time + length, 0) for time, length, _ in case.errors]
    lines.append(pwl("hold", "hold", holds, 0, vdd))
    if case.errors:
        lines.append(f"ben en 0 v = v(cp_en) * (1 - v(hold) / {vdd})")
    else:
        lines.append("een en 0 cp_en 0 1")

    if case.logic:
        lines += logic_lines(case, vdd)
    else:
        lines += modulator_lines(case, vdd)

    saved = list(SAVED)
    if case.hold_vcp is not None:
        lines.append(f"vheld vcp 0 {case.hold_vcp}")
        saved += ["i(vheld)", "phv", "p3", "p2", "p1", "p0", "s1", "s0"]
    vectors = " ".join(name if name.startswith("i(") else f"v({name})" for name in saved)
    largest = case.open_maximum if case.open_maximum is not None else case.maximum
    lines += [
        f".ic v(vcp)={case.vstart} v(vtune)={case.vstart} v(mid)={case.vstart}",
        f".option method=trap xtrtol=7 interp",
        f".save {vectors}",
        ".control",
        "set num_threads=1",
        *[f"pre_osdi {osdi_path(name)}" for name in OSDI],
        *([f"stop when {case.until}"] if case.until else []),
        f"tran {case.step:.3e} {whole_steps(case.stop, case.step):.9e} 0 {largest:.3e}",
        f"write {case.name}.raw {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def whole_steps(stop, step):
    """stop rounded up to a whole number of output intervals, so that the last interval of an
    interpolated record is no shorter than the rest."""
    return float(np.ceil(stop / step - 1e-6)) * step


def centre_line(start, moves, rise=0.1e-6):
    """The run's mean ratio for phase_vco, moving smoothly at each write so that no breakpoint
    falls in the divider equation."""
    if not moves:
        return f"vcentre centre 0 {start:.9f}"
    terms, level = [f"{start:.9f}"], start
    for time, value in sorted(moves):
        terms.append(f"{value - level:.9f} * 0.5 * (1 + tanh((time - {time + 2 * rise:.10e}) / {rise:.3e}))")
        level = value
    return "bcentre centre 0 v = " + " + ".join(terms)


def osdi_path(name):
    return ROOT / "build/osdi" / f"{name}.osdi"


def logic_lines(case, vdd):
    """The whole logic through d_cosim, its register port driven by the case's writes.

    Reset and the register port are digital sources that feed d_cosim
    directly: a bus of 38 analog steps put a breakpoint on the loop's
    equations at each change, where the oscillator's implicit equation
    stopped the run at ss (doc/notes/model-steps-time-step.md).
    """
    if not Path(case.library).exists():
        raise FileNotFoundError(f"{case.library} is missing; make cosim builds it")
    inputs = ["ref", "div", "mon", "ref_late", "div_late", "up", "dn"]
    digital = [f"d{index}" for index in reversed(range(50))]
    logic_in = dict(zip(inputs, digital))
    port = digital[len(inputs):len(inputs) + 38]        # rst_n, write, a3..a0, w31..w0
    low = digital[len(inputs) + 38:]
    analog = [name for name in inputs if not name.endswith("_late")]
    outputs = [f"q{index}" for index in reversed(range(60))]
    found = dict(zip(LOGIC_OUTPUTS, outputs))
    bridged = [(f"{name}_on" if name in RATIO_PINS else found[name], name) for name in LOGIC_OUTPUTS
               if name not in UNBRIDGED]
    return [
        f"ain [{' '.join(analog + ['low'] * len(low))}] [{' '.join([logic_in[name] for name in analog] + low)}] tobits",
        # the detector's delay lines
        f"aref_late {logic_in['ref']} {logic_in['ref_late']} late_line",
        f"adiv_late {logic_in['div']} {logic_in['div_late']} late_line",
        f".model late_line d_buffer(rise_delay={LATE:.6e} fall_delay={LATE:.6e})",
        f"aport [{' '.join(port)}] port_source",
        f'.model port_source d_source(input_file="{case.name}_port.txt")',
        f"alogic [{' '.join(digital)}] [{' '.join(outputs)}] logic_model",
        f'.model logic_model d_cosim(simulation="{case.library}")',
        # P and S while the pump runs
        *(f"a{name}_on [{found[name]} {found['cp_en']}] {name}_on ratio_gate" for name in RATIO_PINS),
        ".model ratio_gate d_and(rise_delay=1e-12 fall_delay=1e-12)",
        f"aout [{' '.join(out for out, name in bridged)}] [{' '.join(name for out, name in bridged)}] tovolts",
    ]


def port_table(case):
    """The d_source table of rst_n, write, a3..a0 and w31..w0: a line at each change.

    Each change stands where the analog bus crossed half of vdd, 25 ps
    after its step began.
    """
    changes = [(100e-9 + 25e-12, "rst_n", 1)]
    for time, addr, data in case.writes:
        edge = round(time / PERIOD) * PERIOD            # the write is sampled on this reference edge
        changes += [(edge - 4e-9 + 25e-12, "bus", (addr, data)), (edge + 6e-9 + 25e-12, "bus", (0, 0)),
                    (edge - 2e-9 + 25e-12, "write", 1), (edge + 5e-9 + 25e-12, "write", 0)]
    state = dict(rst_n=0, write=0, bus=(0, 0))

    def line(time):
        addr, data = state["bus"]
        bits = [state["rst_n"], state["write"], *((addr >> bit) & 1 for bit in reversed(range(4))),
                *((data >> bit) & 1 for bit in reversed(range(32)))]
        return f"{time:.12e} " + " ".join(f"{bit}s" for bit in bits)

    rows = [line(0.0)]
    for time, name, value in sorted(changes, key=lambda change: change[0]):
        state[name] = value
        rows.append(line(time))
    return "\n".join(rows) + "\n"


def modulator_lines(case, vdd):
    """The modulator alone through d_cosim, N and K fixed, band, icode and the pump's enable tied."""
    lines = [pwl("rst", "rst_n", [(2e-9, 1)], 0, vdd), f"vdith dith 0 {vdd}"]
    lines += [f"vn{bit} n{bit} 0 {vdd * ((case.n >> bit) & 1)}" for bit in range(5)]
    lines += [f"vk{bit} k{bit} 0 {vdd * ((case.k >> bit) & 1)}" for bit in range(17)]
    lines += [f"v{name} {name} 0 {vdd * level}" for name, level in
              zip(("b4", "b3", "b2", "b1", "b0"), bits(case.band, 5))]
    lines += [f"v{name} {name} 0 {vdd * level}" for name, level in
              zip(("c4", "c3", "c2", "c1", "c0"), bits(case.icode, 5))]
    lines += [f"vcp_en cp_en 0 {vdd}", "vforce force 0 0", "vsel1 sel1 0 0", "vsel0 sel0 0 0",
              "vlock lock 0 0", "vfault fault 0 0", "vmon_flag mon_flag 0 0"]
    inputs = ["div", "rst_n", "dith", *(f"n{bit}" for bit in reversed(range(5))),
              *(f"k{bit}" for bit in reversed(range(17)))]
    digital = [f"m{index}" for index in reversed(range(25))]
    lines += [
        f"ain [{' '.join(inputs)}] [{' '.join(digital)}] tobits",
        "amodulator [" + " ".join(digital) + "] [mp3 mp2 mp1 mp0 ms1 ms0 my2 my1 my0] modulator_model",
        f'.model modulator_model d_cosim(simulation="{ROOT / "build/cosim/dsm3_cosim.so"}")',
        "aout [mp3 mp2 mp1 mp0 ms1 ms0] [p3 p2 p1 p0 s1 s0] tovolts",
    ]
    return lines


# RUNS
def run_ngspice(folder, name):
    """ngspice on name.sp in folder, its output in name.log; returns the exit code and its own CPU seconds.

    The CPU time is read from this child alone, so that decks run side by
    side in threads each report their own.
    """
    with open(Path(folder) / f"{name}.log", "w") as log:
        return run(folder, f"{name}.sp", log)


def simulate(folder, case, blocks_):
    """Run one case in folder; returns its vectors and the CPU seconds it took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{case.name}.sp").write_text(deck(blocks_, case))
    if case.logic:
        (folder / f"{case.name}_port.txt").write_text(port_table(case))
    (folder / f"{case.name}.raw").unlink(missing_ok=True)
    code, cpu = run_ngspice(folder, case.name)
    text = (folder / f"{case.name}.log").read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if code or failed or not (folder / f"{case.name}.raw").exists():
        raise RuntimeError(f"ngspice failed in {case.name}: {failed[:2]}, see {folder / case.name}.log")
    return raw.read(folder / f"{case.name}.raw"), cpu


def edge_errors(waves, start=0.0):
    """Detector time error (s) at every reference edge after start, positive when the divider lags."""
    phase = waves["v(phr)"]
    time = waves["time"]
    if np.any(np.diff(phase) < -1e-9):
        raise ValueError("the reference phase runs backwards")
    whole = np.arange(np.ceil(np.interp(start, time, phase)), np.floor(phase[-1]) + 1)
    if whole.size == 0:
        raise ValueError("no reference edge after the start")
    at = np.interp(whole, phase, time)
    return at, np.interp(at, time, waves["v(err)"]) * PERIOD


def step_response(params, band, icode, vlock, folder, phase_error=300e-12, stop=2e-6, ratio=None):
    """The model from a phase step at a lock point: reference edge times and detector time errors.

    The divider lags the reference by phase_error at the start, with vtune
    already at vlock, the modulator running and the pump enabled.
    """
    model = blocks(params)
    ratio = ratio if ratio is not None else 29 + 45056 / 2**17
    n = int(np.floor(ratio))
    k = int(round((ratio - n) * 2**17))
    case = Case("step", stop, logic=False, ratio=n + k / 2**17, n=n, k=k, band=band, icode=icode,
                vstart=vlock, delay=-phase_error, step=PERIOD / 8)
    waves, _ = simulate(folder, case, model)
    return edge_errors(waves)


def readback_run(params, folder, offset=100e-12, stop=200e-6, ratio=29 + 45056 / 2**17):
    """The loop opened: an oscillator fixed at the ratio times fref, vcp held at mid-window and the
    reference leading the divider by offset, with the modulator running. Returns the vectors."""
    model = blocks(params)
    n = int(np.floor(ratio))
    k = int(round((ratio - n) * 2**17))
    case = Case("readback", stop, logic=False, ratio=n + k / 2**17, n=n, k=k, delay=-offset,
                ffixed=(n + k / 2**17) * FREF, hold_vcp=CENTRE, step=PERIOD / 8)
    waves, _ = simulate(folder, case, model)
    return waves, icp(model, case.icode)


def edge_offset(waves, start):
    """Mean time of the divider's edges less the reference's, pairing the n-th edge of each after start."""
    time, divider, reference = waves["time"], waves["v(phd)"], waves["v(phr)"]
    first = max(np.interp(start, time, divider), np.interp(start, time, reference))
    whole = np.arange(np.ceil(first), np.floor(min(divider[-1], reference[-1])) + 1)
    if whole.size < 2:
        raise ValueError("too few edges after the start")
    return float(np.mean(np.interp(whole, divider, time) - np.interp(whole, reference, time)))


def cycle_counts(waves, vdd, skip=64):
    """Oscillator periods in each divider cycle, and the ratio that P and S set for it, from a
    readback run. Each cycle's ratio is read in the middle of its window, where P and S are stable."""
    phase, turns = waves["v(phd)"], waves["v(phv)"]
    whole = np.arange(np.ceil(phase[0]) + skip, np.floor(phase[-1]))
    if whole.size < 2:
        raise ValueError("the run holds too few divider cycles")
    counted = np.diff(np.interp(whole, phase, turns))
    time = np.interp(whole[:-1] + 0.28, phase, waves["time"])
    levels = [np.interp(time, waves["time"], waves[f"v({name})"]) > vdd / 2
              for name in ("p3", "p2", "p1", "p0", "s1", "s0")]
    loaded = sum(weight * level for weight, level in zip((32, 16, 8, 4, 2, 1), levels))
    return counted, loaded.astype(float)


def ac_response(params, band, icode, vlock, ratio, folder, start=1e4, stop=1e8, model=None):
    """Closed-loop response, divider phase over reference phase, from a linear .ac of the same blocks
    about the lock point. vtune is held at vlock through 1 Tohm for the operating point. model, if
    given, replaces the blocks of params."""
    model = blocks(params) if model is None else model
    vdd = model["vdd"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tank = dict(model["tank"], centre0=ratio, follow=0)
    filt = dict(model["filter"], cvar=model["varactor"])
    lines = [
        "phase-domain loop model: closed-loop response",
        f"vdd vdd 0 {vdd}",
        model_line("vco_model", "phase_vco", tank),
        model_line("pump_model", "phase_pump", dict(model["pump"], fref=FREF, delay=-START / FREF)),
        model_line("filter_model", "loop_filter", filt),
        "nvco vtune b4 b3 b2 b1 b0 p3 p2 p1 p0 s1 s0 0 centre vdd 0 phv phd fout vco_model",
        f"vcentre centre 0 {ratio:.9e}",
        "npump run phd c4 c3 c2 c1 c0 vdd vcp vdd 0 phr err pump_model",
        "nfilter vcp vtune mid 0 filter_model",
        f"vrun run 0 dc {vdd} ac {vdd}",
        f"vset set 0 {vlock}",
        "rset vtune set 1e12",
        # the ratio enters as one analog level, so a fraction needs no modulator here
        f"vp3 p3 0 {ratio / 32 * vdd:.9e}",
        *(f"v{name} {name} 0 0" for name in ("p2", "p1", "p0", "s1", "s0")),
        *(f"v{name} {name} 0 {vdd * level}" for name, level in zip(("b4", "b3", "b2", "b1", "b0"), bits(band, 5))),
        *(f"v{name} {name} 0 {vdd * level}" for name, level in zip(("c4", "c3", "c2", "c1", "c0"), bits(icode, 5))),
        ".control",
        "set num_threads=1",
        *[f"pre_osdi {osdi_path(name)}" for name in OSDI],
        "op",
        "echo vtune_op = $&v(vtune)",
        f"ac dec 50 {start:.3e} {stop:.3e}",
        "let response = v(phd) / v(phr)",
        "let real_part = real(response)",
        "let imaginary_part = imag(response)",
        "set wr_singlescale",
        "wrdata response.txt real_part imaginary_part",
        ".endc",
        ".end",
    ]
    (folder / "response.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "response.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "response.log").write_text(text)
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode or failed or not (folder / "response.txt").exists():
        raise RuntimeError(f"ngspice failed in the .ac run: {failed[:2]}, see {folder / 'response.log'}")
    from kakariki.waves import read_wrdata
    data = read_wrdata(folder / "response.txt", ["frequency", "real_part", "imaginary_part"])
    return data["frequency"], data["real_part"] + 1j * data["imaginary_part"]
