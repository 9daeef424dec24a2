from dataclasses import dataclass

import numpy as np


@dataclass
class LoopFilter:
    r1: float      # ohm, in series with C1 from vcp
    c1: float      # F
    c2: float      # F, vcp to ground
    r3: float      # ohm, vcp to vtune
    c3: float      # F, vtune to ground
    error: float   # worst relative error of the fitted admittances

    def admittances(self, frequency):
        """y11, y21 and y22 of the network, port 1 at vcp and port 2 at vtune."""
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)
        y11 = omega * self.c2 + omega * self.c1 / (1 + omega * self.r1 * self.c1) + 1 / self.r3
        y21 = -np.ones_like(omega) / self.r3
        y22 = 1 / self.r3 + omega * self.c3
        return y11, y21, y22


def fit_lpf(frequency, y11, y21, y22):
    """R1, C1, C2, R3 and C3 of the third-order filter from its short-circuit admittances.

    R3 comes from y21 at the lowest frequency and C3 from y22 + y21. The shunt
    branch at vcp, y11 + y21 = jw C2 + jw C1 / (1 + jw R1 C1), is fitted by
    linear least squares in C1 + C2, R1 C1 C2 and R1 C1, refined once with the
    weights of the first solution.
    """
    frequency = np.asarray(frequency, dtype=float)
    y11, y21, y22 = (np.asarray(values, dtype=complex) for values in (y11, y21, y22))
    if frequency.ndim != 1 or frequency.size < 6 or any(values.shape != frequency.shape for values in (y11, y21, y22)):
        raise ValueError("frequency and admittances must be 1-D arrays of six or more equal points")
    if not all(np.all(np.isfinite(values)) for values in (frequency, y11, y21, y22)):
        raise ValueError("a frequency or admittance is not finite")
    if np.any(frequency <= 0) or np.unique(frequency).size != frequency.size:
        raise ValueError("frequencies must be positive and distinct")
    order = np.argsort(frequency)
    frequency, y11, y21, y22 = frequency[order], y11[order], y21[order], y22[order]
    omega = 2 * np.pi * frequency

    r3 = -1 / y21[0].real
    c3 = float(np.sum(omega * (y22 + y21).imag) / np.sum(omega ** 2))

    # SHUNT BRANCH AT VCP
    branch = y11 + y21
    weight = 1 / np.abs(branch)
    for _ in range(2):
        real_rows = np.column_stack([np.zeros_like(omega), omega ** 2, -omega * branch.imag])
        imag_rows = np.column_stack([-omega, np.zeros_like(omega), omega * branch.real])
        matrix = np.vstack([real_rows * weight[:, None], imag_rows * weight[:, None]])
        target = np.concatenate([-branch.real * weight, -branch.imag * weight])
        scale = np.abs(matrix).max(axis=0)
        if np.any(scale == 0):
            raise ValueError("the admittances do not determine the shunt branch")
        solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
        total, product, tau = solution / scale
        weight = 1 / (np.abs(branch) * np.abs(1 + 1j * omega * tau))
    if tau <= 0:
        raise ValueError("the shunt branch at vcp has no series resistance")
    c2 = product / tau
    c1 = total - c2
    r1 = tau / c1 if c1 > 0 else -1.0

    values = (r1, c1, c2, r3, c3)
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"the fit gives a value that is not positive: {values}")
    fitted = LoopFilter(*(float(value) for value in values), 0.0)
    errors = [np.max(np.abs(model - measured) / np.abs(measured))
              for model, measured in zip(fitted.admittances(frequency), (y11, y21, y22))]
    fitted.error = float(max(errors))
    return fitted
