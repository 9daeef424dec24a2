from dataclasses import dataclass

import numpy as np

from kakariki.waves import check, crossings


def word(time, bits, at, vdd):
    """Integer held on the bit waveforms (most significant first) at time at."""
    value = 0
    for bit in bits:
        time_checked, bit = check(time, bit)
        value = 2 * value + int(np.interp(at, time_checked, bit) > vdd / 2)
    return value


@dataclass
class Period:
    load: float         # clk edge that loaded the counters, s
    cycles: int         # clk cycles to the next load
    mc: tuple           # mc high through each of those cycles
    div: tuple          # div high through each of those cycles
    p: int              # P on the pins at the load
    s: int              # S on the pins at the load

    @property
    def expected(self):
        return 4 * self.p + self.s

    @property
    def seen(self):
        return 4 * self.cycles + sum(self.mc)

    @property
    def wrong(self):
        pattern = (True,) * self.s + (False,) * (self.p - self.s)
        return self.cycles != self.p or self.mc != pattern

    @property
    def div_wrong(self):
        return self.div != (True, True) + (False,) * (self.cycles - 2)


def periods(waves, vdd, start):
    """Every div period whose load edge comes at or after start.

    A period runs from one div rise to the next, each rise belonging to the
    latest clk rise before it. mc and div are read at each later clk rise,
    just before that edge can move them.
    """
    for name in ("time", "clk", "div", "mc", "p3", "p2", "p1", "p0", "s1", "s0"):
        if name not in waves:
            raise ValueError(f"waveform {name} missing")
    time = waves["time"]
    clock = crossings(time, waves["clk"], vdd / 2)
    rises = crossings(time, waves["div"], vdd / 2)
    if clock.size < 2:
        raise ValueError("clk does not toggle")
    owner = np.searchsorted(clock, rises) - 1
    found = []
    for first, second in zip(owner[:-1], owner[1:]):
        if first < 0 or clock[first] < start:
            continue
        sample = clock[first + 1:second + 1]
        mc = tuple(bool(v > vdd / 2) for v in np.interp(sample, time, waves["mc"]))
        div = tuple(bool(v > vdd / 2) for v in np.interp(sample, time, waves["div"]))
        load = float(clock[first])
        p = word(time, [waves[n] for n in ("p3", "p2", "p1", "p0")], load, vdd)
        s = word(time, [waves["s1"], waves["s0"]], load, vdd)
        found.append(Period(load, int(second - first), mc, div, p, s))
    return found


def delays(clock, output, start):
    """Delay of every output edge at or after start from the latest clk edge before it.

    An output that holds still gives no delays; the caller decides whether
    that is an error.
    """
    clock = np.asarray(clock, dtype=float)
    output = np.asarray(output, dtype=float)
    output = output[output >= start]
    owner = np.searchsorted(clock, output) - 1
    if np.any(owner < 0):
        raise ValueError("an output edge comes before every clk edge")
    return output - clock[owner]


def worst(values):
    """Largest of the values; an empty list is an error, not a zero."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return max(values)
