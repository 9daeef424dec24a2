import json
import math
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# This script shares its name with the model package, so its own folder
# leaves the path until the package is imported.
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
sys.path.insert(0, str(ROOT))

from kakariki import oscillator  # noqa: E402
from kakariki.corner import Corner  # noqa: E402
from kakariki.loop_response import bandwidth, peaking_db  # noqa: E402
from kakariki.ngspice import children_cpu  # noqa: E402
from kakariki import provenance  # noqa: E402
from kakariki.phase_model import code_at, edges, level_at, readback, rises_within, settle_time  # noqa: E402
from model import budget, icp_trim, noise, runs  # noqa: E402
from model.characterise import characterise  # noqa: E402

FREF = runs.FREF
N, K = 29, 45056
WINDOW = runs.WINDOW
STEP = 0.25                             # ratio step of the settling row
WINDOW_VTUNE = (0.35, 0.6, 0.85)        # lock points of the window rows, V (design review, finding 4)
SETTLE_TOLERANCE = 50e3                 # Hz
SWEEP_GRID = np.round(np.arange(0.15, 0.851, 0.05), 2)     # shares of VDD read along the kept band
# Shifts of the steps deck's writes after calibration, in the order tried.
# Near a write, Newton can fail to close one of phase_vco's implicit unknowns
# at the short steps after a breakpoint ("Timestep too small"); whether it
# does depends on the loop's state, which moving the writes by a few
# nanoseconds changes (doc/notes/model-steps-time-step.md). A run that stops
# there is run again with every write moved; each stop is kept in the deck's
# stops.txt and counted in steps_stops. A few nanoseconds are some 2e-4 of the
# monitor window in which the writes are placed.
STEPS_OFFSETS = (0.0, 3e-9, 5e-9, 7e-9, 11e-9)
SETTLE_SPAN = 128 / FREF                # running mean that takes out the modulator's wander
OFFSET = 100e-12                        # open-loop phase offset read back

# SCHEDULE
# Calibration from reset takes about 0.44 ms (bias, preset, band search,
# trim), so every deck below starts from a lock that the run must show.
# The decks are independent and run three at a time, each ngspice on one
# thread, because CI runs this bench beside others on the same machine.
CALIBRATED = 0.48e-3                    # lock expected by then after reset or a new N
QUIET = 2.2 * WINDOW                    # locked and untouched, for the monitor's quiet count
OUTAGE = 5e-6                           # reference stopped
DROP_LIMIT = 0.3e-6
RELOCK = 60e-6                          # allowance for lock to return after the reference
ERROR_LENGTH = 2.5 * WINDOW             # held-pump frequency error, one whole window inside
ERROR_RECOVERY = 60e-6
ERROR_SHIFT = 0.005
WORKERS = 3                             # ngspice processes at once


class Figures:
    """Figures in the bench's output, and the ones that could not be computed."""

    def __init__(self):
        self.missing = []

    def put(self, name, value, digits=4):
        if value is None or (isinstance(value, float) and not math.isfinite(value)):
            self.missing.append(name)
            print(f"{name} never computed", file=sys.stderr)
            return
        print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}")

    def fail(self, names, error):
        for name in names:
            self.put(name, None)
        traceback.print_exception(error, file=sys.stderr)


def bits_at(waves, names, at, vdd):
    return code_at(waves["time"], [waves[f"v({name})"] for name in names], at, vdd / 2)


def first_rise(waves, name, vdd, start=0.0, stop=np.inf):
    times = edges(waves["time"], waves[f"v({name})"], vdd / 2)
    times = times[(times >= start) & (times <= stop)]
    return float(times[0]) if times.size else None


def locked_through(waves, vdd, start, stop):
    """1 when lock is high at start and never falls before stop."""
    if level_at(waves["time"], waves["v(lock)"], start, vdd / 2) != 1:
        return 0
    falls = edges(waves["time"], waves["v(lock)"], vdd / 2, rising=False)
    return int(not np.any((falls > start) & (falls < stop)))


def ratio_word(n, k):
    return (n << 17) | k


# COLD START, OUTAGE AND MONITOR CASES
def cold_start(n, k, cases=False):
    """Reset, N and K written, a quiet stretch in lock and, with cases, the outage and the two held-pump errors."""
    quiet = (CALIBRATED, CALIBRATED + QUIET)
    plan = dict(quiet=quiet, n=n)
    stop = quiet[1]
    stops, errors = [], []
    if cases:
        outage = quiet[1]
        errors = [(outage + OUTAGE + RELOCK, ERROR_LENGTH, ERROR_SHIFT)]
        errors.append((errors[0][0] + ERROR_LENGTH + ERROR_RECOVERY, ERROR_LENGTH, -ERROR_SHIFT))
        stops = [(outage, OUTAGE)]
        stop = errors[1][0] + ERROR_LENGTH
        plan.update(outage=outage, errors=errors)
    case = runs.Case(f"cold{n}", stop, ratio=n + k / 2**17, step=2e-9, open_maximum=runs.OPEN_STEP,
                     writes=[(0.5e-6, 1, ratio_word(n, k))], stops=stops, errors=errors)
    return case, plan


# STEPS WITHIN ONE BAND
def nearest_band(model, target):
    middle = model["preset"]["tap1"]
    return int(np.argmin([abs(runs.frequency(model, band, middle) - target) for band in range(32)]))


def low_start(model, band):
    """A target that calibration puts in band, low in the window, from which +0.25 stays in the window.

    The band search keeps the band whose mid-window frequency is nearest, so
    the target sits 15 % of a band step above the midpoint to the band below.
    """
    middle = model["preset"]["tap1"]
    here, below = runs.frequency(model, band, middle), runs.frequency(model, band - 1, middle)
    target = (here + below) / 2 + 0.15 * (here - below)
    ratio = target / FREF
    n = int(math.floor(ratio))
    k = int(round((ratio - n) * 2**17))
    start = runs.vtune_for(model, band, FREF * (n + k / 2**17))
    end = runs.vtune_for(model, band, FREF * (n + k / 2**17 + STEP))
    return n, k, start, end


def steps(n, k, offset=0.0):
    """Steps of 0.25 written 0.1, 0.9 and 0.5 of a monitor window after the last accepted write.

    Every accepted write restarts the window, so a rewrite of the same ratio
    comes before the last step, which leaves each step at least 0.9 of a
    window to settle. offset moves every write after calibration by a few
    nanoseconds (see STEPS_OFFSETS).
    """
    up = k + int(STEP * 2**17)
    low, high = n + k / 2**17, n + up / 2**17
    rewrite = CALIBRATED + 0.5 * WINDOW + offset
    first = rewrite + 0.1 * WINDOW
    second = first + 0.9 * WINDOW
    again = second + 0.9 * WINDOW
    third = again + 0.5 * WINDOW
    stop = third + 2.2 * WINDOW
    # A 1 ns largest step adds a floor of white frequency noise of some
    # 500 Hz^2/Hz, which moves the running mean by about 15 kHz rms after a
    # step; at 0.7 ns the floor is gone and the deck still runs through.
    case = runs.Case("steps", stop, ratio=low, step=2e-9, maximum=0.7e-9, open_maximum=runs.OPEN_STEP,
                     centres=[(first, high), (second, low), (third, high)],
                     writes=[(0.5e-6, 1, ratio_word(n, k)), (rewrite, 1, ratio_word(n, k)),
                             (first, 1, ratio_word(n, up)), (second, 1, ratio_word(n, k)),
                             (again, 1, ratio_word(n, k)), (third, 1, ratio_word(n, up))])
    targets = [FREF * high, FREF * low, FREF * high]
    # The running mean is centred, so each step is judged until one span
    # before the next write and the next step's own move stays out of it.
    ends = [second - SETTLE_SPAN, again - SETTLE_SPAN, stop]
    return case, dict(rewrite=rewrite, steps=list(zip([first, second, third], ends, targets)), stop=stop)


# FIGURES OF EACH DECK
def cold_figures(figures, waves, plan, vdd, name):
    time = waves["time"]
    locked = first_rise(waves, "lock", vdd)
    figures.put(f"{name}_lock_us", locked * 1e6 if locked is not None else None, 2)
    if locked is None:
        return None
    band = bits_at(waves, ("b4", "b3", "b2", "b1", "b0"), locked, vdd)
    icode = bits_at(waves, ("c4", "c3", "c2", "c1", "c0"), locked, vdd)
    vlock = float(np.interp(plan["quiet"][1], time, waves["v(vtune)"]))
    figures.put(f"{name}_band", band)
    figures.put(f"{name}_icode", icode)
    figures.put(f"{name}_vtune_v", vlock, 4)
    figures.put(f"{name}_fault", level_at(time, waves["v(fault)"], locked, vdd / 2))
    begin, end = plan["quiet"]
    flags = (rises_within(time, waves["v(mon_flag)"], vdd / 2, begin, end)
             + level_at(time, waves["v(mon_flag)"], begin, vdd / 2))
    figures.put(f"{name}_monitor_flags", flags)
    figures.put(f"{name}_locked", locked_through(waves, vdd, begin, end))
    return dict(band=band, icode=icode, vlock=vlock, flags=flags, held=locked_through(waves, vdd, begin, end))


def case_figures(figures, waves, plan, vdd):
    time = waves["time"]

    # reference outage
    outage = plan["outage"]
    fall = [t for t in edges(time, waves["v(lock)"], vdd / 2, rising=False) if t > outage]
    if fall:
        figures.put("outage_drop_us", (fall[0] - outage) * 1e6, 3)
    figures.put("outage_drops", int(bool(fall) and fall[0] - outage <= DROP_LIMIT))
    back = first_rise(waves, "lock", vdd, outage + OUTAGE, plan["errors"][0][0])
    if back is not None:
        figures.put("outage_relock_us", (back - outage - OUTAGE) * 1e6, 2)
    figures.put("outage_relocks", int(back is not None))

    # held-pump frequency errors
    return sum(int(rises_within(time, waves["v(mon_flag)"], vdd / 2, begin, begin + length) > 0)
               for begin, length, _ in plan["errors"])


def step_figures(figures, waves, plan, vdd, band):
    time = waves["time"]
    settled = []
    for (begin, end, target), label in zip(plan["steps"], ("up_at_0p1", "down_at_0p9", "up_at_0p5")):
        value = settle_time(time, waves["v(fout)"] * 1e9, begin, end, target, SETTLE_TOLERANCE, SETTLE_SPAN)
        # unsettled before the next write: printed as the whole span, a lower bound that fails the row
        settled.append(value if value is not None else end - begin)
        figures.put(f"settle_{label}_us", settled[-1] * 1e6, 3)
        figures.put(f"settled_{label}", int(value is not None))
    figures.put("settle_us", max(settled) * 1e6, 3)
    figures.put("steps_lock_held", locked_through(waves, vdd, plan["rewrite"], plan["stop"]))
    kept = bits_at(waves, ("b4", "b3", "b2", "b1", "b0"), plan["stop"], vdd)
    figures.put("steps_band", kept)
    figures.put("steps_band_kept", int(kept == band
                                       and bits_at(waves, ("b4", "b3", "b2", "b1", "b0"), plan["rewrite"], vdd) == band))
    figures.put("steps_monitor_flags", rises_within(time, waves["v(mon_flag)"], vdd / 2, plan["rewrite"], plan["stop"]))


def window_response(figures, pool, params, model, band, icode, folder):
    """Bandwidth and peaking with lock moved across the window by ratio writes.

    A write whose predicted vtune stays within 1/4 to 3/4 of VDD keeps the band
    and the trimmed pump code, so the loop runs on at the Kvco of wherever it
    locks. Each point's ratio is the one that puts the model's band on
    WINDOW_VTUNE there.
    """
    jobs = {}
    for vtune in WINDOW_VTUNE:
        ratio = float(runs.frequency(model, band, vtune)) / FREF
        jobs[vtune] = pool.submit(runs.ac_response, params, band, icode, vtune, ratio,
                                  folder / f"ac_{vtune * 100:03.0f}")
    widths, peaks = [], []
    for vtune, job in jobs.items():
        frequency, response = job.result()
        tag = f"{vtune * 100:03.0f}"
        widths.append(bandwidth(frequency, response) / 1e6)
        peaks.append(peaking_db(frequency, response))
        figures.put(f"kvco_v{tag}_mhz_per_v", runs.kvco(model, band, vtune) / 1e6, 2)
        figures.put(f"bw_v{tag}_mhz", widths[-1], 3)
        figures.put(f"peaking_v{tag}_db", peaks[-1], 3)
    figures.put("bw_window_min_mhz", min(widths), 3)
    figures.put("bw_window_max_mhz", max(widths), 3)
    figures.put("peaking_window_db", max(peaks), 3)


# PEAKING ACROSS THE WRITE BOUND
# The model's tank is a cubic fitted over 0.2 to 1.0 V, which flattens the
# varactor's peak in Kvco, and it takes one capacitance on vtune. So the
# sweep reads the transistor oscillator itself along the band, in chords of
# 0.05 VDD, and each chord's gain and capacitance set the loop there.
def sweep_runs(pool, corner, band):
    """Each chord's low-end frequency and capacitance, and the frequency at the grid's top, as jobs in the pool."""
    vdd = corner.vdd
    start = oscillator.running_start(corner, band, 0.5 * vdd)
    chords = [pool.submit(oscillator.chord, corner, band, low * vdd, high * vdd, start)
              for low, high in zip(SWEEP_GRID[:-1], SWEEP_GRID[1:])]
    return chords, pool.submit(oscillator.held, corner, band, SWEEP_GRID[-1] * vdd, start)


def trim_window(grid, hertz, taps):
    """The trim's code, its difference and the vtune span of locks that writes inside the bound reach.

    The trim reads the frequencies at the low and high taps, and the bound is
    taken about the mid tap, where the band search kept its count.
    """
    at_taps = np.interp(taps, grid, hertz)
    difference = icp_trim.tap_difference(at_taps[0], at_taps[2])
    ratio = at_taps[1] / FREF
    n = int(math.floor(ratio))
    code = icp_trim.code(difference, n, int(round((ratio - n) * 2**17)))
    reach = icp_trim.bound_hz(difference)
    ends = (at_taps[1] - reach, at_taps[1] + reach)
    if not (hertz[0] <= ends[0] and ends[1] <= hertz[-1]):
        raise RuntimeError(f"writes at the bound lock at {ends[0] / 1e9:.4f} and {ends[1] / 1e9:.4f} GHz, "
                           f"outside the sweep's {hertz[0] / 1e9:.4f} to {hertz[-1] / 1e9:.4f} GHz")
    return code, difference, tuple(float(value) for value in np.interp(ends, hertz, grid))


def sweep_figures(figures, pool, params, model, band, jobs, folder):
    chords, top = jobs
    vdd = model["vdd"]
    found = [job.result() for job in chords]
    grid = SWEEP_GRID * vdd
    hertz = np.array([value for value, _ in found] + [top.result()])
    capacitance = np.array([value for _, value in found])
    if np.any(np.diff(hertz) <= 0):
        raise RuntimeError("the oscillator's frequency does not rise along the sweep")
    code, difference, (low, high) = trim_window(grid, hertz, params["vpreset_tap_v"])
    figures.put("sweep_band", band)
    figures.put("sweep_icode", code)
    figures.put("sweep_tap_difference", difference)
    figures.put("sweep_lock_low_v", low, 4)
    figures.put("sweep_lock_high_v", high, 4)

    centres = (grid[:-1] + grid[1:]) / 2
    gains = np.diff(hertz) / np.diff(grid)
    responses = {}
    for index, centre in enumerate(centres):
        tag = f"s{SWEEP_GRID[index] * 1000 + 25:04.0f}"
        figures.put(f"sweep_{tag}_kvco_mhz_per_v", gains[index] / 1e6, 2)
        figures.put(f"sweep_{tag}_cvtune_ff", capacitance[index] * 1e15, 1)
        if grid[index + 1] <= low or grid[index] >= high:
            continue
        current = runs.pump_current(params, code, centre)
        middle = (hertz[index] + hertz[index + 1]) / 2
        local = runs.local_blocks(model, band, centre, middle, gains[index], capacitance[index], code, current)
        figures.put(f"sweep_{tag}_icp_ua", current * 1e6, 2)
        responses[tag] = pool.submit(runs.ac_response, params, band, code, centre, middle / FREF,
                                     folder / f"sweep_{tag}", model=local)
    widths, peaks = [], []
    for tag, job in responses.items():
        frequency, response = job.result()
        widths.append(bandwidth(frequency, response) / 1e6)
        peaks.append(peaking_db(frequency, response))
        figures.put(f"sweep_{tag}_bw_mhz", widths[-1], 3)
        figures.put(f"sweep_{tag}_peaking_db", peaks[-1], 3)
    figures.put("bw_sweep_min_mhz", min(widths), 3)
    figures.put("bw_sweep_max_mhz", max(widths), 3)
    figures.put("peaking_sweep_db", max(peaks), 3)


def jitter_budget(params, model, band, icode, vlock, ratio):
    """The budget at the lock point, and again with the pump's curve and Kvco at each end of the window.

    The device sources stay those of the lock point at the window's ends, so
    the window figures show what the pump's curvature and the gain do there.
    """
    corner = noise.Corner.from_environment()
    cvar = model["varactor"]
    found = noise.sources(corner, band, vlock, vlock, icode, cvar, runs.frequency(model, band, vlock))
    (corner.folder / "noise_sources.json").write_text(json.dumps(found, indent=1) + "\n")
    loop = dict(icp=runs.icp(model, icode), r1=params["lpf_r1_ohm"], c1=params["lpf_c1_f"], c2=params["lpf_c2_f"],
                r3=params["lpf_r3_ohm"], c3=params["lpf_c3_f"] + cvar,
                kvco=runs.kvco(model, band, vlock), ratio=ratio, fref=FREF)
    (corner.folder / "loop.json").write_text(json.dumps(loop, indent=1) + "\n")
    lines = budget.describe(budget.budget(found, loop))
    lines += [f"curve_lock_{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:.0f}_fc = {charge * 1e15:.3f}"
              for offset, charge in zip(noise.CURVE, found["pump_curve"]["charge_c"])]

    for vtune in (WINDOW_VTUNE[0], WINDOW_VTUNE[-1]):
        tag = f"v{vtune * 100:03.0f}"
        curve = noise.pump_curve(corner, icode, vtune, cvar, found["detector_skew_s"], noise.EDGE_CURVE)
        edge = dict(found, pump_curve=curve)
        result = budget.budget(edge, dict(loop, kvco=runs.kvco(model, band, vtune)))
        lines += [f"rj_{tag}_ps = {result['rj_ps']:.4f}", f"frac_spur_{tag}_dbc = {result['frac_spur_dbc']:.2f}",
                  f"budget_mean_error_{tag}_ps = {result['mean_error_ps']:.2f}"]
    return lines


def steps_run(folder, n, k, model):
    """The steps deck with the first shift of STEPS_OFFSETS that runs through, and its plan.

    A stopped run's figures are never used. Its ngspice message goes to
    stops.txt in the deck's folder, and the number of stops and the shift
    that ran through are printed as figures.
    """
    stops = []
    for offset in STEPS_OFFSETS:
        case, plan = steps(n, k, offset)
        try:
            result = runs.simulate(folder, case, model)
        except RuntimeError as error:
            if "Timestep too small" not in str(error) or offset == STEPS_OFFSETS[-1]:
                raise
            stops.append(f"writes moved by {offset * 1e9:.0f} ns: {error}")
            (Path(folder) / "stops.txt").write_text("\n".join(stops) + "\n")
            continue
        print(f"steps_stops = {len(stops)}")
        print(f"steps_offset_ns = {offset * 1e9:.0f}")
        return result, plan


def timed(function, *args):
    began = time.monotonic()
    result = function(*args)
    return result, time.monotonic() - began


def main():
    provenance.record()
    corner = Corner()
    vdd = corner.vdd
    folder = corner.folder
    figures = Figures()
    start_cpu = children_cpu()
    began = time.monotonic()

    # BLOCKS AT THIS CORNER
    params = characterise(corner, complete=False)
    (folder / "characterise.json").write_text(json.dumps(params, indent=1) + "\n")
    model = runs.blocks(params)
    for bit in (4, 3, 2, 1, 0):
        print(f"icp_bit{bit}_ua = {model['pump'][f'w{bit}'] * 1e6:.3f}")
    print(f"pump_updown_pct = {model['pump']['updown'] * 100:.2f}")
    print(f"characterise_wall_minutes = {(time.monotonic() - began) / 60:.1f}")

    ratio = N + K / 2**17
    band_here = nearest_band(model, FREF * ratio)
    step_n, step_k, step_low, step_high = low_start(model, band_here)
    figures.put("step_vtune_start_v", step_low, 4)
    figures.put("step_vtune_end_v", step_high, 4)

    # MODEL DECKS, SIDE BY SIDE
    decks = {"cold29": cold_start(N, K, cases=True), "steps": steps(step_n, step_k),
             "cold28": cold_start(28, K), "cold30": cold_start(30, K)}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        running = {name: pool.submit(timed, steps_run, folder / name, step_n, step_k, model) if name == "steps"
                   else pool.submit(timed, runs.simulate, folder / name, case, model)
                   for name, (case, _) in decks.items()}
        running["readback"] = pool.submit(timed, runs.readback_run, params, folder / "readback", OFFSET)
        try:
            sweep = sweep_runs(pool, corner, band_here)
        except (RuntimeError, ValueError) as error:
            figures.fail(["peaking_sweep_db"], error)
            sweep = None

        # cold start at N = 29, then the jitter budget at its lock point
        lock_point = None
        try:
            (waves, cpu), wall = running["cold29"].result()
            print(f"cold29_cpu_minutes = {cpu / 60:.1f}")
            print(f"cold29_wall_minutes = {wall / 60:.1f}")
            plan = decks["cold29"][1]
            found = cold_figures(figures, waves, plan, vdd, "cold")
            flagged = case_figures(figures, waves, plan, vdd)
            figures.put("monitor_error_flags", flagged)
            if found is not None:
                lock_point = (found["band"], found["icode"], found["vlock"])
            quiet = [found]
        except (RuntimeError, ValueError) as error:
            figures.fail(["cold_lock_us", "outage_drops", "monitor_error_flags"], error)
            quiet = [None]

        budget_job = None
        if lock_point is not None:
            budget_job = pool.submit(timed, jitter_budget, params, model, *lock_point, ratio)

        # detector readback and divider arithmetic
        try:
            (waves, icp), wall = running["readback"].result()
            read = readback(waves["time"], waves["i(vheld)"], 8e-6, waves["time"][-1], icp, 1 / FREF)
            offset = runs.edge_offset(waves, 8e-6)
            counted, loaded = runs.cycle_counts(waves, vdd)
            # The modulator's start moves the divider's mean phase, so the
            # readback is held to the edges' own mean offset rather than to the
            # offset set.
            figures.put("readback_ps", read * 1e12, 2)
            figures.put("edge_offset_ps", offset * 1e12, 2)
            figures.put("readback_error_ps", (read - offset) * 1e12, 2)
            figures.put("ratio_cycles", int(counted.size))
            figures.put("ratio_mean_error", float(counted.mean() - ratio), 6)
            figures.put("ratio_model_error", float(counted.mean() - loaded.mean()), 6)
        except (RuntimeError, ValueError) as error:
            figures.fail(["readback_ps", "readback_error_ps", "ratio_mean_error", "ratio_model_error"], error)

        # in-lock flags at N = 28 and 30
        for name in ("cold28", "cold30"):
            try:
                (waves, cpu), wall = running[name].result()
                print(f"{name}_cpu_minutes = {cpu / 60:.1f}")
                quiet.append(cold_figures(figures, waves, decks[name][1], vdd, name))
            except (RuntimeError, ValueError) as error:
                figures.fail([f"{name}_lock_us"], error)
                quiet.append(None)
        if all(entry is not None for entry in quiet):
            figures.put("monitor_lock_flags", sum(entry["flags"] for entry in quiet))
            figures.put("monitor_locked_cases", sum(entry["held"] for entry in quiet))
        else:
            figures.fail(["monitor_lock_flags"], RuntimeError("a cold start did not lock"))

        # ratio steps within one band
        try:
            ((waves, cpu), plan), wall = running["steps"].result()
            print(f"steps_cpu_minutes = {cpu / 60:.1f}")
            step_figures(figures, waves, plan, vdd, band_here)
        except (RuntimeError, ValueError) as error:
            figures.fail(["settle_us"], error)

        # bandwidth and peaking after trim
        window = ["bw_window_min_mhz", "bw_window_max_mhz", "peaking_window_db"]
        if lock_point is None:
            figures.fail(["bw_mhz", "peaking_db", *window], RuntimeError("no calibrated lock"))
        else:
            band, icode, vlock = lock_point
            try:
                frequency, response = pool.submit(runs.ac_response, params, band, icode, vlock, ratio,
                                                  folder / "ac").result()
                figures.put("kvco_lock_mhz_per_v", runs.kvco(model, band, vlock) / 1e6, 2)
                figures.put("icp_lock_ua", runs.icp(model, icode) * 1e6, 2)
                figures.put("bw_mhz", bandwidth(frequency, response) / 1e6, 3)
                figures.put("peaking_db", peaking_db(frequency, response), 3)
            except (RuntimeError, ValueError) as error:
                figures.fail(["bw_mhz", "peaking_db"], error)
            try:
                window_response(figures, pool, params, model, band, icode, folder)
            except (RuntimeError, ValueError) as error:
                figures.fail(window, error)

        # peaking across the write bound
        if sweep is not None:
            try:
                sweep_figures(figures, pool, params, model, band_here, sweep, folder)
            except (RuntimeError, ValueError) as error:
                figures.fail(["peaking_sweep_db"], error)

        # jitter budget and fractional spur
        if budget_job is None:
            figures.fail(["rj_ps", "frac_spur_dbc"], RuntimeError("no calibrated lock"))
        else:
            try:
                lines, wall = budget_job.result()
                for line in lines:
                    print(line)
                print(f"budget_wall_minutes = {wall / 60:.1f}")
            except (RuntimeError, ValueError, KeyError) as error:
                figures.fail(["rj_ps", "frac_spur_dbc"], error)

    figures.put("cpu_minutes", (children_cpu() - start_cpu) / 60, 1)
    figures.put("wall_minutes", (time.monotonic() - began) / 60, 1)
    if figures.missing:
        print(f"figures never computed: {', '.join(figures.missing)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
