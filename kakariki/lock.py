from dataclasses import dataclass

import numpy as np

from kakariki.waves import crossings

# The modulator moves every divider edge by up to 2.5 oscillator periods, so
# lock is judged on means of the detector's time error over many cycles.
WINDOW = 128          # reference cycles
MEAN_LIMIT = 50e-12   # s, mean of the window
DRIFT_LIMIT = 10e-12  # s, between the means of the window's halves


def rising_edges(time, voltage, threshold):
    """Times at which the voltage rises through the threshold, linearly interpolated."""
    return crossings(time, voltage, threshold, repeated_times=True)


def time_errors(ref_edges, div_edges, period):
    """Pair every reference edge with the nearest divider edge.

    Returns the reference edge times and the time errors t_div - t_ref, so a
    positive error means that the divider lags. Reference edges with no divider
    edge within half a period are dropped at the ends only; a gap inside the
    record is an error.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 1 or div_edges.size < 2:
        raise ValueError("too few edges to compare")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(div_edges))):
        raise ValueError("an edge time is not finite")
    if period <= 0:
        raise ValueError("the reference period must be positive")
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    after, before = div_edges[index], div_edges[index - 1]
    nearest = np.where(np.abs(before - ref_edges) < np.abs(after - ref_edges), before, after)
    errors = nearest - ref_edges
    paired = np.abs(errors) < period / 2
    if not paired.any():
        raise ValueError("no divider edge lies within half a period of any reference edge")
    first, last = np.argmax(paired), paired.size - 1 - np.argmax(paired[::-1])
    if not paired[first:last + 1].all():
        raise ValueError("the divider missed a reference cycle inside the record")
    return ref_edges[first:last + 1], errors[first:last + 1]


@dataclass
class Lock:
    locked: bool
    mean: float     # mean time error of the last window, s
    drift: float    # last half's mean less the first half's, s


def judge(errors, window=WINDOW):
    """The lock criterion on the last window of time errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < window:
        raise ValueError(f"lock needs {window} or more time errors, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a time error is not finite")
    last = errors[-window:]
    half = window // 2
    mean = float(last.mean())
    drift = float(last[half:].mean() - last[:half].mean())
    return Lock(abs(mean) <= MEAN_LIMIT and abs(drift) < DRIFT_LIMIT, mean, drift)


def first_lock_time(ref_times, errors, window=WINDOW):
    """End time of the first window that meets the criterion, or None."""
    ref_times = np.asarray(ref_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_times.shape != errors.shape:
        raise ValueError("times and errors differ in length")
    for end in range(window, errors.size + 1):
        if judge(errors[:end], window).locked:
            return float(ref_times[end - 1])
    return None


# RATIO AND STARTING ERROR
# A loop that loads the wrong ratio bits still locks in phase, at another
# frequency, so the settled ratio is judged on the oscillator cycles counted
# between divider edges.
RATIO_LIMIT = 0.02      # oscillator cycles per divider period
STEP = 300e-12          # s, the first detector error wanted
STEP_TOLERANCE = 30e-12


def counted_ratio(cycles, window=WINDOW):
    """Mean oscillator cycles per divider period over the last window periods.

    cycles holds the oscillator's running cycle count at each divider edge.
    """
    cycles = np.asarray(cycles, dtype=float)
    if cycles.ndim != 1 or cycles.size < window + 1:
        raise ValueError(f"the ratio needs {window + 1} or more divider edges, got {cycles.size}")
    if not np.all(np.isfinite(cycles)) or np.any(np.diff(cycles) <= 0):
        raise ValueError("the cycle counts are not finite and rising")
    return float((cycles[-1] - cycles[-1 - window]) / window)


def cycles_at(time, frequency, edges):
    """The oscillator's running cycle count at each edge, from its frequency integrated over time."""
    time = np.asarray(time, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != frequency.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time and frequency must be equal one-dimensional arrays in time order")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(edges))):
        raise ValueError("a frequency sample or an edge is not finite")
    if edges.size and (edges.min() < time[0] or edges.max() > time[-1]):
        raise ValueError("an edge lies outside the record")
    count = np.concatenate([[0.0], np.cumsum(np.diff(time) * (frequency[1:] + frequency[:-1]) / 2)])
    return np.interp(edges, time, count)


@dataclass
class Settled:
    locked: bool
    phase: Lock
    ratio: float          # counted over the last window
    first_error: float    # s
    reasons: list


def settled(errors, cycles, wanted_ratio, window=WINDOW, step=True):
    """Lock in phase, at the wanted ratio, and with step, from a first error of STEP."""
    phase = judge(errors, window)
    ratio = counted_ratio(cycles, window)
    first = float(np.asarray(errors, dtype=float)[0])
    reasons = []
    if not phase.locked:
        reasons.append("phase")
    if not abs(ratio - wanted_ratio) <= RATIO_LIMIT:
        reasons.append("ratio")
    if step and not abs(first - STEP) <= STEP_TOLERANCE:
        reasons.append("first_error")
    return Settled(not reasons, phase, ratio, first, reasons)
