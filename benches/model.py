import json
import math
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# This script shares its name with the model package, so its own folder
# leaves the path until the package is imported.
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
sys.path.insert(0, str(ROOT))

from kakariki.loop_response import bandwidth, peaking_db  # noqa: E402
from kakariki.phase_model import code_at, edges, level_at, readback, rises_within, settle_time  # noqa: E402
from model import budget, noise, runs  # noqa: E402
from model.characterise import characterise  # noqa: E402

sys.path.append(str(BENCHES))
from loop import Corner, children_cpu  # noqa: E402

FREF = runs.FREF
N, K = 29, 45056
WINDOW = runs.WINDOW
STEP = 0.25                             # ratio step of the settling row
SETTLE_TOLERANCE = 50e3                 # Hz
SETTLE_SPAN = 128 / FREF                # running mean that takes out the modulator's wander
OFFSET = 100e-12                        # open-loop phase offset read back

# SCHEDULE
# Calibration from reset takes about 0.44 ms (bias, preset, band search,
# trim), so every case below starts from a lock that the run must show.
CALIBRATED = 0.48e-3                    # lock expected by then after reset or a new N
QUIET = 2.2 * WINDOW                    # locked and untouched, for the monitor's quiet count
OUTAGE = 5e-6                           # reference stopped
DROP_LIMIT = 0.3e-6
RELOCK = 60e-6                          # allowance for lock to return after the reference
ERROR_LENGTH = 2.5 * WINDOW             # held-pump frequency error, one whole window inside
ERROR_RECOVERY = 60e-6
ERROR_SHIFT = 0.005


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


# COLD START, OUTAGE, MONITOR CASES, N = 28 AND 30
def long_run(model, folder, vdd):
    start = CALIBRATED
    quiet_end = start + QUIET
    outage = quiet_end
    errors = [(outage + OUTAGE + RELOCK, ERROR_LENGTH, ERROR_SHIFT)]
    errors.append((errors[0][0] + ERROR_LENGTH + ERROR_RECOVERY, ERROR_LENGTH, -ERROR_SHIFT))
    write_28 = errors[1][0] + ERROR_LENGTH + ERROR_RECOVERY
    write_30 = write_28 + CALIBRATED + QUIET
    stop = write_30 + CALIBRATED + QUIET
    case = runs.Case("long", stop, ratio=N + K / 2**17, step=2e-9,
                     writes=[(0.5e-6, 1, ratio_word(N, K)), (write_28, 1, ratio_word(28, K)),
                             (write_30, 1, ratio_word(30, K))],
                     centres=[(write_28, 28 + K / 2**17), (write_30, 30 + K / 2**17)],
                     stops=[(outage, OUTAGE)], errors=errors)
    waves, cpu = runs.simulate(folder, case, model)
    return waves, cpu, dict(quiet=(start, quiet_end), outage=outage, errors=errors,
                            locks=[(write_28 + CALIBRATED, write_28 + CALIBRATED + QUIET),
                                   (write_30 + CALIBRATED, write_30 + CALIBRATED + QUIET)])


# STEPS WITHIN ONE BAND
def low_start(model, band, vdd):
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


def step_run(model, folder, n, k):
    rewrite = CALIBRATED + 0.5 * WINDOW
    first = rewrite + 0.1 * WINDOW
    second = first + 0.5 * WINDOW
    third = second + 0.9 * WINDOW
    stop = third + 2.2 * WINDOW
    up = k + int(STEP * 2**17)
    low, high = n + k / 2**17, n + up / 2**17
    case = runs.Case("steps", stop, ratio=low, step=2e-9,
                     centres=[(first, high), (second, low), (third, high)],
                     writes=[(0.5e-6, 1, ratio_word(n, k)), (rewrite, 1, ratio_word(n, k)),
                             (first, 1, ratio_word(n, up)), (second, 1, ratio_word(n, k)),
                             (third, 1, ratio_word(n, up))])
    waves, cpu = runs.simulate(folder, case, model)
    return waves, cpu, dict(rewrite=rewrite, writes=[first, second, third], stop=stop, up=up)


def main():
    corner = Corner()
    vdd = corner.vdd
    folder = corner.folder
    figures = Figures()
    start_cpu = children_cpu()

    # BLOCKS AT THIS CORNER
    params = characterise(corner)
    (folder / "characterise.json").write_text(json.dumps(params, indent=1) + "\n")
    model = runs.blocks(params)
    print(f"icp_unit_ua = {model['pump']['icpunit'] * 1e6:.3f}")
    print(f"pump_updown_pct = {model['pump']['updown'] * 100:.2f}")

    # DETECTOR READBACK AND DIVIDER ARITHMETIC
    try:
        waves, icp = runs.readback_run(params, folder / "readback", offset=OFFSET)
        # The modulator's start moves the divider's mean phase, so the readback
        # is held to the edges' own mean offset rather than to the offset set.
        read = readback(waves["time"], waves["i(vheld)"], 8e-6, waves["time"][-1], icp, 1 / FREF)
        offset = runs.edge_offset(waves, 8e-6)
        counted, loaded = runs.cycle_counts(waves, vdd)
        figures.put("readback_ps", read * 1e12, 2)
        figures.put("edge_offset_ps", offset * 1e12, 2)
        figures.put("readback_error_ps", (read - offset) * 1e12, 2)
        figures.put("ratio_cycles", int(counted.size))
        figures.put("ratio_mean_error", float(counted.mean() - (N + K / 2**17)), 6)
        figures.put("ratio_model_error", float(counted.mean() - loaded.mean()), 6)
    except (RuntimeError, ValueError) as error:
        figures.fail(["readback_ps", "readback_error_ps", "ratio_mean_error", "ratio_model_error"], error)

    # COLD START AND THE LONG RUN
    lock_point = None
    try:
        waves, _, plan = long_run(model, folder / "long", vdd)
        time = waves["time"]
        locked = first_rise(waves, "lock", vdd)
        figures.put("cold_lock_us", locked * 1e6 if locked is not None else None, 2)
        if locked is not None:
            band = bits_at(waves, ("b4", "b3", "b2", "b1", "b0"), locked, vdd)
            icode = bits_at(waves, ("c4", "c3", "c2", "c1", "c0"), locked, vdd)
            vlock = float(np.interp(plan["quiet"][1], time, waves["v(vtune)"]))
            lock_point = (band, icode, vlock)
            figures.put("cold_band", band)
            figures.put("cold_icode", icode)
            figures.put("cold_vtune_v", vlock, 4)
            figures.put("cold_fault", level_at(time, waves["v(fault)"], locked, vdd / 2))

        # reference outage
        outage = plan["outage"]
        fall = [t for t in edges(time, waves["v(lock)"], vdd / 2, rising=False) if t > outage]
        figures.put("outage_drop_us", (fall[0] - outage) * 1e6 if fall else None, 3)
        figures.put("outage_drops", int(bool(fall) and fall[0] - outage <= DROP_LIMIT))
        back = first_rise(waves, "lock", vdd, outage + OUTAGE, plan["errors"][0][0])
        figures.put("outage_relocks", int(back is not None))

        # monitor cases
        flagged = sum(int(rises_within(time, waves["v(mon_flag)"], vdd / 2, begin, begin + length) > 0)
                      for begin, length, _ in plan["errors"])
        quiet = [plan["quiet"], *plan["locks"]]
        lock_flags = sum(rises_within(time, waves["v(mon_flag)"], vdd / 2, begin, end)
                         + level_at(time, waves["v(mon_flag)"], begin, vdd / 2) for begin, end in quiet)
        held = [locked_through(waves, vdd, begin, end) for begin, end in quiet]
        figures.put("monitor_error_flags", flagged)
        figures.put("monitor_lock_flags", lock_flags)
        figures.put("monitor_locked_cases", sum(held))
    except (RuntimeError, ValueError) as error:
        figures.fail(["cold_lock_us", "monitor_error_flags", "monitor_lock_flags"], error)

    # BANDWIDTH AND PEAKING AFTER TRIM
    if lock_point is None:
        figures.fail(["bw_mhz", "peaking_db", "rj_ps", "frac_spur_dbc"], RuntimeError("no calibrated lock"))
    else:
        band, icode, vlock = lock_point
        ratio = N + K / 2**17
        try:
            frequency, response = runs.ac_response(params, band, icode, vlock, ratio, folder / "ac")
            figures.put("kvco_lock_mhz_per_v", runs.kvco(model, band, vlock) / 1e6, 2)
            figures.put("icp_lock_ua", runs.icp(model, icode) * 1e6, 2)
            figures.put("bw_mhz", bandwidth(frequency, response) / 1e6, 3)
            figures.put("peaking_db", peaking_db(frequency, response), 3)
        except (RuntimeError, ValueError) as error:
            figures.fail(["bw_mhz", "peaking_db"], error)

        # JITTER BUDGET AND FRACTIONAL SPUR
        try:
            sources = noise.sources(noise.Corner.from_environment(), band, vlock, vlock)
            loop = dict(icp=runs.icp(model, icode), kvco=runs.kvco(model, band, vlock), ratio=ratio, fref=FREF,
                        r1=params["lpf_r1_ohm"], c1=params["lpf_c1_f"], c2=params["lpf_c2_f"],
                        r3=params["lpf_r3_ohm"], c3=params["lpf_c3_f"] + runs.c_vtune(model, vlock))
            result = budget.budget(sources, loop)
            figures.put("rj_ps", result["rj_ps"], 4)
            for name in budget.SOURCES:
                figures.put(f"rj_{name}_ps", result[f"rj_{name}_ps"], 4)
            figures.put("frac_spur_dbc", result["frac_spur_dbc"], 2)
        except (RuntimeError, ValueError, KeyError) as error:
            figures.fail(["rj_ps", "frac_spur_dbc"], error)

    # RATIO STEPS WITHIN ONE BAND
    if lock_point is None:
        figures.fail(["settle_us"], RuntimeError("no calibrated lock to place the steps"))
    else:
        try:
            n, k, low, high = low_start(model, lock_point[0], vdd)
            figures.put("step_vtune_start_v", low, 4)
            figures.put("step_vtune_end_v", high, 4)
            waves, _, plan = step_run(model, folder / "steps", n, k)
            time = waves["time"]
            first, second, third = plan["writes"]
            target = FREF * (n + plan["up"] / 2**17)
            settled = settle_time(time, waves["v(fout)"] * 1e9, first, second, target, SETTLE_TOLERANCE,
                                  SETTLE_SPAN)
            figures.put("settle_us", settled * 1e6 if settled is not None else None, 3)
            figures.put("steps_lock_held", locked_through(waves, vdd, plan["rewrite"], plan["stop"]))
            figures.put("steps_band_kept", int(bits_at(waves, ("b4", "b3", "b2", "b1", "b0"), plan["stop"], vdd)
                                               == lock_point[0]))
            flags = rises_within(time, waves["v(mon_flag)"], vdd / 2, plan["rewrite"], plan["stop"])
            figures.put("steps_monitor_flags", flags)
        except (RuntimeError, ValueError) as error:
            figures.fail(["settle_us"], error)

    figures.put("cpu_minutes", (children_cpu() - start_cpu) / 60, 1)
    if figures.missing:
        print(f"figures never computed: {', '.join(figures.missing)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
