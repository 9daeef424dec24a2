import numpy as np

WEIGHTS = (32, 16, 8, 4, 2, 1)  # p3 p2 p1 p0 s1 s0, so the word is 4 P + S


def ratios_at(time, bits, times, vdd, setup=50e-12):
    """The ratio 4 P + S on the P and S pins a little before each of the given times.

    bits holds the waveforms of p3 p2 p1 p0 s1 s0 in that order.
    """
    time = np.asarray(time, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(bits) != len(WEIGHTS):
        raise ValueError(f"six bit waveforms are needed, got {len(bits)}")
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must be an ordered one-dimensional array")
    if times.size and (times.min() - setup < time[0] or times.max() > time[-1]):
        raise ValueError("a sampling time lies outside the record")
    ratio = np.zeros(times.size, dtype=int)
    for weight, wave in zip(WEIGHTS, bits):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise ValueError("a bit waveform is garbled")
        ratio += weight * (np.interp(times - setup, time, wave) > vdd / 2)
    return ratio


def period_counts(div_edges, clock_edges):
    """Oscillator cycles counted in each period between successive divider edges."""
    div_edges = np.asarray(div_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if div_edges.size < 2:
        raise ValueError("two or more divider edges are needed")
    if np.any(np.diff(div_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise ValueError("edge times must increase")
    if clock_edges.size < 2 or clock_edges[0] >= div_edges[0] or clock_edges[-1] < div_edges[-1]:
        raise ValueError("the oscillator's record does not span the divider's")

    # The divider's edges follow oscillator edges by a fixed delay. Each
    # window is moved to fall half an oscillator period from any edge, so
    # jitter cannot carry an edge across a window's end.
    # The phase is averaged on the circle, because edges that jitter across an
    # oscillator edge read near 0 and near 1 at once.
    period = np.median(np.diff(clock_edges))
    before = clock_edges[np.searchsorted(clock_edges, div_edges) - 1]
    angle = 2 * np.pi * (div_edges - before) / period
    phase = (np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi)) % 1.0
    windows = div_edges - (phase - 0.5) * period
    return np.diff(np.searchsorted(clock_edges, windows))


def miscounts(counted, wanted):
    """Periods whose count differs from the ratio that was loaded for them."""
    counted = np.asarray(counted)
    wanted = np.asarray(wanted)
    if counted.shape != wanted.shape or counted.size == 0:
        raise ValueError("counts and ratios differ in number, or there are none")
    return int(np.count_nonzero(counted != wanted))
