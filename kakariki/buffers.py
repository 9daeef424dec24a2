import math

import numpy as np

from kakariki import waves


def window(t, signals, freq, start, cycles):
    """Time and signals over exactly `cycles` periods from `start`, both ends interpolated."""
    if cycles < 1:
        raise ValueError("the window needs one cycle or more")
    t, *cut = waves.window(t, start, start + cycles / freq, *signals)
    return t, cut


def swing(v):
    """Peak-to-peak value."""
    v = np.asarray(v, dtype=float)
    if v.size == 0:
        raise ValueError("empty signal")
    return float(v.max() - v.min())


def average(t, v):
    """Time average, trapezoidal."""
    t, v = waves.check(t, v)
    return waves.window_mean(t, v, t[0], t[-1])


def rise_time(t, v, low=0.2, high=0.8):
    """Mean 20-80 % rise time of the rising edges, levels taken from the minimum and maximum."""
    t, v = waves.check(t, v)
    bottom, top = v.min(), v.max()
    if top <= bottom:
        raise ValueError("flat signal has no edge")
    level_low = bottom + low * (top - bottom)
    level_high = bottom + high * (top - bottom)
    starts, ends = waves.crossings(t, v, level_low), waves.crossings(t, v, level_high)
    times = []
    for begin in starts:
        later = ends[ends > begin]
        if later.size == 0:
            break
        # a new low crossing before the high one means a runt, not an edge
        if np.any((starts > begin) & (starts < later[0])):
            continue
        times.append(later[0] - begin)
    if not times:
        raise ValueError("no complete rising edge")
    return float(np.mean(times))


def phasor(t, x, freq):
    """Complex amplitude of the component at freq, over a whole number of cycles."""
    t, x = waves.check(t, x)
    cycles = (t[-1] - t[0]) * freq
    if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1) or round(cycles) < 1:
        raise ValueError("the span is not a whole number of cycles")
    kernel = np.exp(-2j * math.pi * freq * t)
    return 2 * np.trapezoid(x * kernel, t) / (t[-1] - t[0])


def shunt(voltage, current, freq):
    """Parallel capacitance and resistance of an admittance current/voltage at freq."""
    admittance = complex(current) / complex(voltage)
    if admittance.real <= 0:
        raise ValueError("admittance has no positive conductance")
    return admittance.imag / (2 * math.pi * freq), 1 / admittance.real


def worst(cases, name, pick):
    """The lowest or highest value of a figure over the cases."""
    if pick not in ("min", "max"):
        raise ValueError(f"pick must be min or max, not {pick}")
    values = [case[name] for case in cases]
    if not values:
        raise ValueError(f"no case has {name}")
    return min(values) if pick == "min" else max(values)
