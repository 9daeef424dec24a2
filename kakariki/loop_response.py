import numpy as np


def _response(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise ValueError("frequency and response must be 1-D arrays of three or more points, equal in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("a frequency or response point is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    magnitude = np.abs(response)
    if magnitude[0] == 0:
        raise ValueError("the response is zero at the lowest frequency")
    return frequency, magnitude / magnitude[0]


def bandwidth(frequency, response):
    """-3 dB frequency of a low-pass closed-loop response, relative to its lowest-frequency point.

    The first fall through 1/sqrt(2) after the peak counts, interpolated in
    log frequency and dB.
    """
    frequency, magnitude = _response(frequency, response)
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-30))
    below = np.nonzero(decibels < -10 * np.log10(2))[0]
    below = below[below > np.argmax(decibels)]
    if below.size == 0:
        raise ValueError("the response does not fall 3 dB within the sweep")
    index = below[0]
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    level = -10 * np.log10(2)
    share = (decibels[index - 1] - level) / (decibels[index - 1] - decibels[index])
    return float(10 ** (low + share * (high - low)))


def peaking_db(frequency, response):
    """Largest rise of the response above its lowest-frequency point, dB (0 for none)."""
    _, magnitude = _response(frequency, response)
    return float(max(20 * np.log10(magnitude.max()), 0.0))
