from dataclasses import dataclass

import numpy as np

CENTRE = 0.6          # V, middle of the tuning window


@dataclass
class Tank:
    inductance: float          # H
    fixed: float               # F, band 0 at the window centre
    unit: float                # F taken away by one band step
    droop: float               # F/band^2, the steps shrinking towards the top band
    varactor: np.ndarray       # F/V^n, coefficients of (vtune - CENTRE)^n for n = 1, 2, ...
    residual: float            # Hz, worst error over the fitted points

    def capacitance(self, band, vtune):
        band = np.asarray(band, dtype=float)
        offset = np.asarray(vtune, dtype=float) - CENTRE
        swing = sum(value * offset ** (power + 1) for power, value in enumerate(self.varactor))
        return self.fixed - self.unit * band + self.droop * band ** 2 + swing

    def frequency(self, band, vtune):
        return 1 / (2 * np.pi * np.sqrt(self.inductance * self.capacitance(band, vtune)))


def _points(bands, vtunes, frequencies):
    bands, vtunes, frequencies = (np.asarray(values, dtype=float) for values in (bands, vtunes, frequencies))
    if bands.ndim != 1 or bands.shape != vtunes.shape or bands.shape != frequencies.shape:
        raise ValueError("bands, vtunes and frequencies must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(bands)) and np.all(np.isfinite(vtunes)) and np.all(np.isfinite(frequencies))):
        raise ValueError("a band, vtune or frequency is not finite")
    if np.any(frequencies <= 0):
        raise ValueError("a frequency is not positive")
    if np.any(bands < 0) or np.any(bands != np.round(bands)):
        raise ValueError("a band code is not a whole number of zero or more")
    return bands, vtunes, frequencies


def fit_tank(bands, vtunes, frequencies, inductance, order=3):
    """Tank capacitance, quadratic in the band code and a polynomial in vtune, fitted to measured frequencies.

    Each frequency gives the tank's capacitance as 1/((2 pi f)^2 L). The fit
    is linear least squares in that capacitance. A band bit switches its
    capacitors out, so the bank must take capacitance away with every step
    over the fitted bands, and in every fitted band the frequency must rise
    with vtune over the fitted span.
    """
    bands, vtunes, frequencies = _points(bands, vtunes, frequencies)
    if not inductance > 0:
        raise ValueError("the inductance must be positive")
    if np.unique(bands).size < 3:
        raise ValueError("three or more bands are needed")
    if np.unique(vtunes).size < order + 1:
        raise ValueError(f"{order + 1} or more vtune points are needed")

    capacitance = 1 / ((2 * np.pi * frequencies) ** 2 * inductance)
    offset = vtunes - CENTRE
    columns = [np.ones_like(bands), -bands, bands ** 2] + [offset ** power for power in range(1, order + 1)]
    matrix = np.column_stack(columns)
    scale = np.abs(matrix).max(axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, capacitance, rcond=None)
    solution = solution / scale
    tank = Tank(inductance, float(solution[0]), float(solution[1]), float(solution[2]), solution[3:].copy(), 0.0)
    codes = np.arange(bands.min(), bands.max() + 1)
    if np.any(np.diff(tank.capacitance(codes, CENTRE)) >= 0):
        raise ValueError("the fitted bank capacitance does not fall with the band code")
    tank.residual = float(np.max(np.abs(tank.frequency(bands, vtunes) - frequencies)))
    # A varactor that flattens at one end of the span leaves the cubic a dip
    # there of about the fit's own error, which is accepted.
    span = np.linspace(vtunes.min(), vtunes.max(), 101)
    for band in np.unique(bands):
        curve = tank.frequency(band, span)
        if curve[-1] <= curve[0] or np.max(np.maximum.accumulate(curve) - curve) > tank.residual:
            raise ValueError(f"the fitted frequency of band {band:.0f} does not rise with vtune")
    return tank


def band_polynomials(tank, bands, low, high, order=3, points=81):
    """Coefficients of every band's frequency in powers of (vtune - CENTRE), lowest power first.

    Returns the coefficients, one row a band, and the worst difference
    between the polynomials and the tank over low to high.
    """
    if not low < high:
        raise ValueError("the vtune span is empty")
    offset = np.linspace(low, high, points) - CENTRE
    rows, worst = [], 0.0
    for band in bands:
        exact = tank.frequency(band, offset + CENTRE)
        row = np.polynomial.polynomial.polyfit(offset, exact, order)
        worst = max(worst, float(np.max(np.abs(np.polynomial.polynomial.polyval(offset, row) - exact))))
        rows.append(row)
    return np.array(rows), worst


def band_frequency(row, vtune):
    """Frequency of one band's polynomial at vtune."""
    return np.polynomial.polynomial.polyval(np.asarray(vtune, dtype=float) - CENTRE, np.asarray(row, dtype=float))


def band_gain(row, vtune):
    """Kvco of one band's polynomial at vtune, Hz/V."""
    derivative = np.polynomial.polynomial.polyder(np.asarray(row, dtype=float))
    return np.polynomial.polynomial.polyval(np.asarray(vtune, dtype=float) - CENTRE, derivative)
