import numpy as np

from kakariki.waves import check, crossings


def edges(time, value, threshold, rising=True):
    """Times at which a logic waveform crosses the threshold in one direction."""
    return crossings(time, value, threshold, rising=rising, repeated_times=True)


def level_at(time, value, at, threshold):
    """Logic level (0 or 1) of a waveform at a time inside the record."""
    time, value = check(time, value, repeated_times=True)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:.4e} s lies outside the record")
    return int(np.interp(at, time, value) > threshold)


def code_at(time, bits, at, threshold):
    """Value of a bus, most significant bit first, at a time."""
    if len(bits) == 0:
        raise ValueError("the bus has no bits")
    code = 0
    for bit in bits:
        code = 2 * code + level_at(time, bit, at, threshold)
    return code


def moving_mean(time, value, span):
    """Centred running mean over span, on a uniformly sampled record."""
    time, value = check(time, value)
    step = np.diff(time)
    if np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("the record is not uniformly sampled")
    count = int(round(span / step.mean()))
    if count < 1 or count > value.size:
        raise ValueError("the span does not fit the record")
    kernel = np.ones(count) / count
    mean = np.convolve(value, kernel, mode="valid")
    return time[(count - 1) // 2:(count - 1) // 2 + mean.size], mean


def settle_time(time, frequency, start, stop, target, tolerance, span):
    """Time after start from which the running mean of frequency stays within tolerance of target until stop.

    Returns None when it never settles inside the record. The running mean
    over span takes out the modulator's cycle-to-cycle wander.
    """
    if not start < stop:
        raise ValueError("the settling interval is empty")
    centres, mean = moving_mean(time, frequency, span)
    inside = (centres >= start) & (centres <= stop)
    if inside.sum() < 2:
        raise ValueError("the running mean does not cover the settling interval")
    centres, error = centres[inside], np.abs(mean[inside] - target)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == error.size - 1:
        return None
    return float(centres[outside[-1] + 1] - start)


def rises_within(time, value, threshold, start, stop):
    """Number of rising crossings from start to stop."""
    times = edges(time, value, threshold)
    return int(np.count_nonzero((times >= start) & (times <= stop)))


def readback(time, current, start, stop, icp, period):
    """Time offset that an averaged detector reports: its mean current over Icp, times the period."""
    time, current = check(time, current)
    if not icp > 0 or not period > 0:
        raise ValueError("Icp and the period must be positive")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError("no samples between start and stop")
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return float(mean / icp * period)
