from pathlib import Path

import numpy as np


# WRDATA FILES
def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale, by vector name.

    A file written with wr_vecnames starts with a line of names, and any names
    given must then be among them. A file without that line needs names for
    every column, the scale first.
    """
    path = Path(path)
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")

    if _number(lines[0][1][0]):
        if names is None:
            raise ValueError(f"{path}: no line of vector names, so the names must be given")
        header = list(names)
    else:
        header = lines.pop(0)[1]
        missing = [name for name in names or () if name not in header]
        if missing:
            raise ValueError(f"{path}: no vector {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: vector names repeat in {header}")
    if "time" in header and header[0] != "time":
        raise ValueError(f"{path}: time is not the first column of {header}")

    rows = []
    for number, fields in lines:
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: unparsed line {' '.join(fields)!r}") from error
        if len(values) != len(header):
            raise ValueError(f"{path}:{number}: {len(values)} fields, expected {len(header)}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if header[0] == "time" and (data.shape[0] < 2 or np.any(np.diff(data[:, 0]) <= 0)):
        raise ValueError(f"{path}: time does not rise through two or more rows")
    return {name: data[:, column] for column, name in enumerate(header)}


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# WAVEFORMS
def check(time, *values, repeated_times=False):
    """Time and values as float arrays, or ValueError for a waveform that cannot be measured.

    Time must be 1-D, finite and strictly rising (or only not falling, with
    repeated_times), with three or more points, and every value as long.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise ValueError("time must be a 1-D array of three or more points")
    if not np.all(np.isfinite(time)):
        raise ValueError("time holds NaN or infinity")
    step = np.diff(time)
    if np.any(step < 0):
        raise ValueError("time runs backwards")
    if not repeated_times and np.any(step == 0):
        raise ValueError("time repeats a point")
    checked = [time]
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise ValueError("a value and time differ in length")
        if not np.all(np.isfinite(value)):
            raise ValueError("a value holds NaN or infinity")
        checked.append(value)
    return tuple(checked)


def crossings(time, value, level=0.0, rising=True, start=None, hysteresis=0.0, repeated_times=False):
    """Times at which value crosses level in one direction, linearly interpolated.

    With hysteresis, a crossing counts only if the value has been below
    level - hysteresis (above level + hysteresis for a falling one) since the
    last crossing counted, so ringing at the level gives one edge. Crossings
    before start are dropped.
    """
    time, value = check(time, value, repeated_times=repeated_times)
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if rising:
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
        armed = value < level - hysteresis
    else:
        index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
        armed = value > level + hysteresis

    if hysteresis > 0:
        # latest armed sample at or before each point, -1 where none yet
        latest = np.maximum.accumulate(np.where(armed, np.arange(value.size), -1))
        kept, last = [], -1
        for candidate in index:
            if latest[candidate] > last:
                kept.append(candidate)
                last = candidate
        index = np.array(kept, dtype=int)

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    found = time[index] + fraction * (time[index + 1] - time[index])
    return found if start is None else found[found >= start]


# WINDOWS
def window(time, start, stop, *values):
    """Time and values over [start, stop], with both ends interpolated."""
    time, *values = check(time, *values)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    cut = [np.concatenate(([start], time[inside], [stop]))]
    for value in values:
        ends = np.interp([start, stop], time, value)
        cut.append(np.concatenate(([ends[0]], value[inside], [ends[1]])))
    return tuple(cut)


def window_mean(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule."""
    time, value = window(time, start, stop, value)
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2) / (stop - start))


def duty_cycles(rises, falls):
    """High time over period for every whole period that starts on a rising edge."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the period from {start:g} s")
        duties.append((inside[0] - start) / (stop - start))
    return np.array(duties)
