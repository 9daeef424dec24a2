import re

import numpy as np


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop], in W.

    current is ngspice's branch current of the supply source, which is negative
    while the source delivers power.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("a sample is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    drawn = -np.interp(grid, time, current)
    power = vdd * np.trapezoid(drawn, grid) / (stop - start)
    if power <= 0:
        raise ValueError("the supply delivers no power: check the source's sign")
    return float(power)


TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M)


def sta_total(report):
    """Total power in W from OpenSTA's report_power."""
    found = TOTAL.findall(report)
    if len(found) != 1:
        raise ValueError("report_power holds no single Total line")
    internal, switching, leakage, total = (float(word) for word in found[0])
    if total < 0 or abs(internal + switching + leakage - total) > 0.02 * max(total, 1e-12):
        raise ValueError("the Total line does not add up")
    return total
