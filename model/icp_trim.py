"""The pump-current trim and the sequencer's write bound, as the logic computes them, from oscillator frequencies."""
FREF = 125e6
WINDOWS = 8                     # monitor windows summed at each tap
COUNTS_PER_HZ = 64 / FREF       # div32 cycles counted in one 2048-cycle window, per Hz
GAIN_SCALE = 217                # icp_trim's aim is (64 N + K / 2^11) 217 / 256
BOUND = 280                     # the sequencer accepts |T - c| up to 280 d in 1/2048 count
CODES = range(1, 32)


def tap_difference(low, high):
    """The trim's difference: eight windows at the high tap less eight at the low tap, from the two frequencies (Hz)."""
    return int(round(WINDOWS * COUNTS_PER_HZ * (high - low)))


def code(difference, n, k):
    """The code whose product with the difference lies nearest the aim; the lowest such code on a tie."""
    if difference <= 0:
        raise ValueError(f"the trim's difference is {difference}, so the gain is out of its reach")
    aim = ((64 * n + (k >> 11)) * GAIN_SCALE) >> 8
    return min(CODES, key=lambda value: abs(value * difference - aim))


def bound_hz(difference):
    """Largest frequency offset from the kept band's count at mid-window that a write may ask without a recalibration."""
    return BOUND * difference / 2048 / COUNTS_PER_HZ
