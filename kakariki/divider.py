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
    div_edges, clock_edges = _checked_edges(div_edges, clock_edges)

    # The divider's edges follow oscillator edges by a fixed delay. Each
    # window is moved to fall half an oscillator period from any edge, so
    # jitter cannot carry an edge across a window's end.
    period, phase = _mean_phase(div_edges, clock_edges)
    windows = div_edges - (phase - 0.5) * period
    return np.diff(np.searchsorted(clock_edges, windows))


def _checked_edges(div_edges, clock_edges):
    div_edges = np.asarray(div_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if div_edges.size < 2 or not np.all(np.isfinite(div_edges)) or not np.all(np.isfinite(clock_edges)):
        raise ValueError("two or more finite divider edges are needed")
    if np.any(np.diff(div_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise ValueError("edge times must increase")
    if clock_edges.size < 2 or clock_edges[0] >= div_edges[0] or clock_edges[-1] < div_edges[-1]:
        raise ValueError("the clock's record does not span the divider's")
    return div_edges, clock_edges


def _mean_phase(div_edges, clock_edges):
    # The phase is averaged on the circle, because edges that jitter across an
    # oscillator edge read near 0 and near 1 at once.
    period = np.median(np.diff(clock_edges))
    before = clock_edges[np.searchsorted(clock_edges, div_edges) - 1]
    angle = 2 * np.pi * (div_edges - before) / period
    phase = (np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi)) % 1.0
    return period, phase


def edge_delays(div_edges, clock_edges):
    """Delay from the prescaler's clock edge to each divider edge, less whole clock periods.

    Every divider edge is measured from the clock edge nearest to its mean
    delay, so delays that move by less than half a clock period never wrap.
    """
    div_edges, clock_edges = _checked_edges(div_edges, clock_edges)
    period, phase = _mean_phase(div_edges, clock_edges)
    nearest = np.searchsorted(clock_edges, div_edges - (phase + 0.5) * period)
    if nearest.min() < 1:
        raise ValueError("the clock's record starts too late")
    return div_edges - clock_edges[nearest]


def modulus_history(ratios, depth=2):
    """The ratios of the last depth periods before each divider edge.

    ratios[i] is the ratio of the period from edge i to edge i + 1, so one more
    label than ratios is returned, and the first depth labels are None.
    """
    ratios = [int(ratio) for ratio in ratios]
    if depth < 1:
        raise ValueError("the history needs one period or more")
    return [None] * depth + [tuple(ratios[i - depth:i]) for i in range(depth, len(ratios) + 1)]


def delay_spread(delays, labels, least=3):
    """Largest minus smallest mean delay over the groups of equal label, and the means.

    Edges labelled None are left out. Two groups or more are needed, each of
    least edges or more.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size != len(labels):
        raise ValueError("delays and labels differ in number")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a delay is not finite")
    groups = {}
    for delay, label in zip(delays, labels):
        if label is not None:
            groups.setdefault(label, []).append(delay)
    if len(groups) < 2:
        raise ValueError("two or more groups of edges are needed")
    short = [label for label, members in groups.items() if len(members) < least]
    if short:
        raise ValueError(f"groups with fewer than {least} edges: {short}")
    means = {label: float(np.mean(members)) for label, members in groups.items()}
    return max(means.values()) - min(means.values()), means


def miscounts(counted, wanted):
    """Periods whose count differs from the ratio that was loaded for them."""
    counted = np.asarray(counted)
    wanted = np.asarray(wanted)
    if counted.shape != wanted.shape or counted.size == 0:
        raise ValueError("counts and ratios differ in number, or there are none")
    return int(np.count_nonzero(counted != wanted))
