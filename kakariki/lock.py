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
