from dataclasses import dataclass

import numpy as np

from kakariki.waves import crossings, window


def frequency(time, value, start, cycles):
    """Mean frequency over `cycles` whole periods that follow the first rising zero crossing after start."""
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    crossing = crossings(time, value, 0.0, start=start)
    if crossing.size < cycles + 1:
        raise ValueError(f"{max(crossing.size - 1, 0)} cycles after {start:g} s, {cycles} needed")
    return cycles / (crossing[cycles] - crossing[0])


@dataclass
class BandSet:
    centre: np.ndarray        # window centre of every band, Hz
    step: np.ndarray          # centre of band b+1 less centre of band b
    overlap_pct: np.ndarray   # overlap of bands b and b+1, share of step
    worst_pair: int           # b of the least overlap

    @property
    def least_overlap_pct(self):
        return float(self.overlap_pct[self.worst_pair])


def band_set(low, high):
    """Centres, steps and overlaps of bands tuned at both ends of their window.

    low[b] and high[b] are the frequencies of band b at the low and high end
    of the tuning window, band 0 being the lowest.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape:
        raise ValueError("low and high must be 1-D arrays of equal length")
    if low.size < 2:
        raise ValueError("at least two bands are needed")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("band frequencies hold NaN or infinity")
    centre = (low + high) / 2
    step = np.diff(centre)
    if np.any(step <= 0):
        bad = int(np.argmax(step <= 0))
        raise ValueError(f"band {bad + 1} is not above band {bad}")
    overlap = 100 * (high[:-1] - low[1:]) / step
    return BandSet(centre, step, overlap, int(np.argmin(overlap)))


def nearest_band(centre, target):
    """Band whose window centre lies nearest the target frequency."""
    centre = np.asarray(centre, dtype=float)
    if centre.ndim != 1 or centre.size == 0 or not np.all(np.isfinite(centre)):
        raise ValueError("centres must be a non-empty array of finite numbers")
    return int(np.argmin(np.abs(centre - target)))


def peak_amplitude(time, value, start, stop):
    """Half the peak-to-peak excursion of value from start to stop."""
    _, value = window(time, start, stop, value)
    return float((value.max() - value.min()) / 2)


def pushing(f_base, f_pushed, i_base, i_pushed):
    """Frequency change per ampere of tail current between two runs that differ only in that current."""
    values = np.array([f_base, f_pushed, i_base, i_pushed], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a frequency or current is not finite")
    if f_base <= 0 or f_pushed <= 0 or i_base <= 0:
        raise ValueError("frequencies and the base current must be positive")
    if i_pushed <= i_base:
        raise ValueError(f"the tail current did not rise ({i_base:g} A to {i_pushed:g} A)")
    return (f_pushed - f_base) / (i_pushed - i_base)
