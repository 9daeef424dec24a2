from dataclasses import dataclass, field

import numpy as np

from kakariki.waves import crossings

RATIO = 32
TOLERANCE = 0.25          # input cycles; a miscount is off by one


def cycles_per_period(input_edges, output_edges):
    """Input cycles in each output period, from the mean input period over the same span."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.size < 2:
        return np.array([])
    inside = input_edges[(input_edges >= output_edges[0]) & (input_edges <= output_edges[-1])]
    if inside.size < 3:
        raise ValueError("too few input edges under the output periods")
    input_period = (inside[-1] - inside[0]) / (inside.size - 1)
    return np.diff(output_edges) / input_period


def ratio_errors(cycles, expected_periods, ratio=RATIO, tolerance=TOLERANCE):
    """Periods off the ratio, with every period missing from expected_periods counted as one."""
    if expected_periods < 1:
        raise ValueError("expected_periods must be at least 1")
    cycles = np.asarray(cycles, dtype=float)
    wrong = int(np.count_nonzero(np.abs(cycles - ratio) > tolerance))
    return wrong + max(0, expected_periods - cycles.size)


def transition_times(time, value, low, high, rising=True):
    """Time from the low to the high level on each rising edge (high to low on each falling one)."""
    if not low < high:
        raise ValueError("low must lie below high")
    span = high - low
    if rising:
        starts = crossings(time, value, low)
        stops = crossings(time, value, high, hysteresis=span)
    else:
        starts = crossings(time, value, high, rising=False)
        stops = crossings(time, value, low, rising=False, hysteresis=span)
    times = []
    for stop in stops:
        before = starts[starts < stop]
        if before.size:
            times.append(stop - before[-1])
    return np.array(times)


@dataclass
class Summary:
    """Figures of several runs: errors add up, every other figure keeps its worst run."""
    ratio_errors: int = 0
    periods: int = 0
    runs: int = 0
    current: float = -np.inf
    swing_first: float = np.inf
    swing_second: float = np.inf
    duty_low: float = np.inf
    duty_high: float = -np.inf
    rise: float = -np.inf
    fall: float = -np.inf
    errors_by_frequency: dict = field(default_factory=dict)

    def add(self, frequency, errors, periods, current, swing_first, swing_second, duties, rises, falls):
        """Take one run. A run whose output never toggled brings no duty or edge figures."""
        self.runs += 1
        self.ratio_errors += errors
        self.periods += periods
        self.errors_by_frequency[frequency] = self.errors_by_frequency.get(frequency, 0) + errors
        self.current = max(self.current, current)
        self.swing_first = min(self.swing_first, swing_first)
        self.swing_second = min(self.swing_second, swing_second)
        if len(duties):
            self.duty_low = min(self.duty_low, float(np.min(duties)))
            self.duty_high = max(self.duty_high, float(np.max(duties)))
        if len(rises):
            self.rise = max(self.rise, float(np.max(rises)))
        if len(falls):
            self.fall = max(self.fall, float(np.max(falls)))

    @property
    def has_edges(self):
        return np.isfinite(self.duty_low) and np.isfinite(self.rise) and np.isfinite(self.fall)
