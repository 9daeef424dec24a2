import re

import numpy as np

from kakariki.waves import check, window


# DECK OUTPUT
def echoed(text, name, count=None):
    """Numbers that a deck echoed once as 'name = v1 v2 ...'."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"the deck reported {name} {len(found)} times, not once")
    try:
        values = [float(word) for word in found[0].split()]
    except ValueError as error:
        raise ValueError(f"unparsed values of {name}: {found[0]!r}") from error
    if not values or (count is not None and len(values) != count):
        raise ValueError(f"{name} holds {len(values)} values, {count} expected")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


# SETTLING
def settling_time(time, value, start, tolerance, final=None):
    """Time from start until value last leaves final +- tolerance.

    final defaults to the last sample. A value that settles in the last fifth
    of the record, or never leaves the band after start, is refused, because
    the record cannot show either.
    """
    time, value = check(time, value)
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")
    final = value[-1] if final is None else final
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        raise ValueError("the value never leaves the band, so no step was seen")
    last = outside[-1]
    if last + 1 >= time.size:
        raise ValueError("the value is outside the band at the end of the record")
    # interpolate the crossing of the band edge
    edge = final + np.sign(value[last] - final) * tolerance
    fraction = (value[last] - edge) / (value[last] - value[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    if settled > time[-1] - (time[-1] - start) / 5:
        raise ValueError("the value settles in the last fifth of the record")
    return float(settled - start)


# DC SOURCES
def thevenin(voltage, current, span=0.02):
    """Open-circuit voltage and output resistance of a source, from a forced sweep of its output.

    current is what the source delivers into the forcing node. The open-circuit
    voltage is where it crosses zero, and the resistance is minus the inverse
    slope fitted within +- span of that point.
    """
    voltage, current = (np.asarray(values, dtype=float) for values in (voltage, current))
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 3:
        raise ValueError("voltage and current must be 1-D arrays of three or more equal points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("a voltage or current is not finite")
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    if np.any(np.diff(voltage) == 0):
        raise ValueError("the sweep repeats a voltage")
    crossing = np.nonzero(np.sign(current[:-1]) != np.sign(current[1:]))[0]
    if crossing.size != 1:
        raise ValueError(f"the current changes sign {crossing.size} times in the sweep, once expected")
    index = crossing[0]
    open_voltage = voltage[index] - current[index] * (voltage[index + 1] - voltage[index]) / (
        current[index + 1] - current[index])
    near = np.abs(voltage - open_voltage) <= span
    if np.count_nonzero(near) < 3:
        raise ValueError("fewer than three sweep points lie near the open-circuit voltage")
    slope = np.polyfit(voltage[near], current[near], 1)[0]
    if slope >= 0:
        raise ValueError("the current rises with the forced voltage, so this is no source")
    return float(open_voltage), float(-1 / slope)


# PUMP CHARGE
def pulse_charges(time, current, starts, length):
    """Charge of current over [start, start + length] for every start."""
    charges = []
    for start in starts:
        cut_time, cut_current = window(time, start, start + length, current)
        charges.append(float(np.sum(np.diff(cut_time) * (cut_current[1:] + cut_current[:-1]) / 2)))
    return np.array(charges)


def charge_asymmetry(up, down):
    """(up - down) over their mean, in percent; down is the magnitude of the sunk charge."""
    if not (np.isfinite(up) and np.isfinite(down)):
        raise ValueError("a charge is not finite")
    if up <= 0 or down <= 0:
        raise ValueError("the up charge must be sourced and the down charge sunk")
    return 200 * (up - down) / (up + down)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("values must be a non-empty set of finite numbers")
    return float(values.flat[np.argmax(np.abs(values))])
