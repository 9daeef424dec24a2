import math
from dataclasses import dataclass

import numpy as np

from kakariki.waves import check, crossings


# CHARGE AND PULSES
def _cut(time, value, start, stop):
    time, value = check(time, value, repeated_times=True)
    if not stop > start:
        raise ValueError("the window must end after it starts")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


def net_charge(time, current, start, stop):
    """Charge carried by current from start to stop, by the trapezoid rule."""
    time, current = _cut(time, current, start, stop)
    return float(np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2))


def pulse_width(time, value, level, start):
    """Width of the first pulse that rises through level after start."""
    rises = crossings(time, value, level, rising=True, start=start, repeated_times=True)
    if rises.size == 0:
        raise ValueError(f"no pulse rises after {start:g} s")
    falls = crossings(time, value, level, rising=False, start=rises[0], repeated_times=True)
    if falls.size == 0:
        raise ValueError(f"the pulse that rises at {rises[0]:g} s never falls")
    return float(falls[0] - rises[0])


# ZERO-CHARGE SEARCH
@dataclass
class Point:
    offset: float   # t_div - t_ref at the detector's inputs, s
    charge: float   # net pump charge into the filter over one reference cycle, C


@dataclass
class Search:
    points: list
    offset: float     # zero of the last secant, s
    residual: float   # net charge of the last run, C
    slope: float      # charge per unit offset of the last secant, A

    @property
    def residual_time(self):
        return self.residual / self.slope


def zero_charge(evaluate, known, slope, steps, tolerance, spacing=20e-12, limit=2e-9):
    """Offset at which the pump's net charge per reference cycle is zero.

    evaluate(target) runs the bench with the divider target seconds behind the
    reference and returns the Point that it measured. Each of the fixed number
    of steps is a secant through the last point and the earlier point farthest
    from it, so that the charge's own noise does not set the slope. From a
    single known point the step follows the given slope and is at least
    spacing long. The answer is the zero of the same secant through the last
    point. A later divider must give more up charge, so a slope that is not
    positive fails, as does a last point whose charge is more than tolerance
    (in seconds of pump current) from zero.
    """
    points = [_checked(point) for point in known]
    if not points:
        raise ValueError("the search needs a first point")
    if not (math.isfinite(slope) and slope > 0):
        raise ValueError("the first slope must be positive")
    if steps < 1:
        raise ValueError("the search needs at least one step")

    for _ in range(steps):
        last = points[-1]
        if len(points) == 1:
            stride = -last.charge / slope
            target = last.offset + math.copysign(max(abs(stride), spacing), stride)
        else:
            target = last.offset - last.charge / _slope(_partner(points), last)
        if abs(target) > limit:
            raise ValueError(f"the search left the range of {limit:g} s at {target:g} s")
        points.append(_checked(evaluate(target)))

    slope = _slope(_partner(points), points[-1])
    found = Search(points, points[-1].offset - points[-1].charge / slope, points[-1].charge, slope)
    if abs(found.residual_time) > tolerance:
        raise ValueError(f"the search ended {found.residual_time:g} s of pump current from zero charge")
    return found


def _partner(points):
    last = points[-1]
    return max(points[:-1], key=lambda point: abs(point.offset - last.offset))


def _checked(point):
    if not (math.isfinite(point.offset) and math.isfinite(point.charge)):
        raise ValueError("a run gave an offset or a charge that is not finite")
    return point


def _slope(first, second):
    if first.offset == second.offset:
        raise ValueError("two runs at the same offset")
    slope = (second.charge - first.charge) / (second.offset - first.offset)
    if not slope > 0:
        raise ValueError("the net charge does not rise as the divider falls behind")
    return slope


def worst(values):
    """(key, value) of the value of largest magnitude, sign kept; ties go to the first."""
    items = list(values.items())
    if not items:
        raise ValueError("no values to choose from")
    if not all(math.isfinite(value) for _, value in items):
        raise ValueError("a value is not finite")
    return max(items, key=lambda item: abs(item[1]))


# REFERENCE SPUR
def fourier_amplitude(time, value, frequency, start, cycles=1):
    """Peak amplitude of the component of value at frequency, over whole cycles from start.

    The line through the window's end values is taken off first, so a slow
    drift does not leak into the component while a periodic part keeps it.
    """
    if not (frequency > 0 and cycles >= 1 and int(cycles) == cycles):
        raise ValueError("a positive frequency and a whole number of cycles are needed")
    stop = start + cycles / frequency
    time, value = _cut(time, value, start, stop)
    value = value - value[0] - (value[-1] - value[0]) * (time - start) / (stop - start)
    angle = 2 * np.pi * frequency * (time - start)
    product = value * np.exp(-1j * angle)
    integral = np.sum(np.diff(time) * (product[1:] + product[:-1]) / 2)
    return float(2 * abs(integral) / (stop - start))


def fm_spur_dbc(kvco, amplitude, modulation):
    """Sideband of narrowband FM, in dBc: a tone of peak amplitude (V) at modulation (Hz) on gain kvco (Hz/V)."""
    for name, number in (("kvco", kvco), ("amplitude", amplitude), ("modulation", modulation)):
        if not (math.isfinite(number) and number > 0):
            raise ValueError(f"{name} must be positive and finite")
    return 20 * math.log10(kvco * amplitude / (2 * modulation))


# OSCILLATOR GAIN
def oscillator_gain(low, high):
    """Kvco in Hz/V from two (vtune, frequency) readings."""
    (v_low, f_low), (v_high, f_high) = low, high
    if not all(math.isfinite(number) for number in (v_low, f_low, v_high, f_high)):
        raise ValueError("a reading is not finite")
    if not v_high > v_low:
        raise ValueError("the second reading must be at the higher vtune")
    gain = (f_high - f_low) / (v_high - v_low)
    if not gain > 0:
        raise ValueError("the frequency does not rise with vtune")
    return gain


def band_for(target, first, second, bands=32):
    """Band code whose frequency lies nearest target, from two (band, frequency) readings.

    The bank adds capacitance in equal steps, so 1/f^2 is taken as linear in
    the code.
    """
    (b1, f1), (b2, f2) = first, second
    if not all(math.isfinite(number) and number > 0 for number in (target, f1, f2)):
        raise ValueError("frequencies must be positive and finite")
    if b1 == b2:
        raise ValueError("the two readings must be of different bands")
    per_code = (f2 ** -2 - f1 ** -2) / (b2 - b1)
    if per_code == 0:
        raise ValueError("the two bands read the same frequency")
    code = b1 + (target ** -2 - f1 ** -2) / per_code
    return int(min(max(round(code), 0), bands - 1))
