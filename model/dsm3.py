"""Bit-exact model of rtl/dsm3.sv, in the same units of 2^-19."""

import numpy as np

ONE = 1 << 19
HALF = 1 << 18
SEED = 0x5A3C1F


def dither(count, seed=SEED):
    """The 23-bit generator's output bit, one a step, as +1 or -1."""
    state, bits = seed, np.empty(count, dtype=np.int64)
    for index in range(count):
        bits[index] = 1 if state & 1 else -1
        state = ((state << 1) | (((state >> 22) ^ (state >> 17)) & 1)) & 0x7FFFFF
    return bits


def quantize(v):
    level = (v + HALF) // ONE
    return int(min(3, max(-2, level)))


def run(k, count, dither_on=True, seed=SEED):
    """Modulator outputs y[0..count-1] for a constant fraction K / 2^17."""
    d = dither(count, seed) if dither_on else np.zeros(count, dtype=np.int64)
    x1 = x2 = y1 = y2 = e1 = e2 = e3 = 0
    out = np.empty(count, dtype=np.int64)
    for index in range(count):
        x = 4 * k + 2 * int(d[index])
        v = x + (y1 - x1) - ((y2 - x2) >> 1) - 3 * e1 + 3 * e2 - e3
        level = quantize(v)
        e = level * ONE - v
        out[index] = level
        x1, x2, y2, y1 = x, x1, y1, level * ONE
        e1, e2, e3 = e, e1, e2
    return out


def ntf(z):
    """Noise transfer function of the loop above."""
    w = 1 / z
    return (1 - w) ** 3 / (1 - w + 0.5 * w**2)
