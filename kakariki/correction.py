from dataclasses import dataclass

import numpy as np

# A pump delivers Icp for the length of each detector pulse, so over a run of
# cycles the filter takes Icp times the summed time error. A half that moves
# the filter by less than half or more than twice that is not a working pump.
FACTOR = 2.0
LEAST_ERROR = 100e-12   # s, mean error a half needs before its sign counts
NODES = ("vcp", "n1", "vtune")


def filter_charge(capacitance, before, after):
    """Charge taken by the filter between two instants, from its node voltages.

    capacitance maps each node of NODES to its capacitance to ground in F
    (vcp: C2, n1: C1, vtune: C3 with the varactor); before and after map the
    same nodes to volts.
    """
    charge = 0.0
    for node in NODES:
        values = [table.get(node) for table in (capacitance, before, after)]
        if any(value is None for value in values):
            raise ValueError(f"no value for node {node}")
        farads, start, end = (float(value) for value in values)
        if not (np.isfinite(farads) and np.isfinite(start) and np.isfinite(end)) or farads <= 0:
            raise ValueError(f"node {node} has a garbled value")
        charge += farads * (end - start)
    return charge


@dataclass
class Half:
    ok: bool
    charge: float     # C, into the filter
    expected: float   # C, Icp times the summed error
    ratio: float
    reason: str


def judge_half(errors, charge, icp, late):
    """The correction of one half of the run.

    errors are the detector time errors t_div - t_ref of the half's cycles;
    late says that the divider was placed late, so the filter must take charge
    (vcp rises), or else early, so it must give charge up.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("the half's time errors are missing or garbled")
    if not (np.isfinite(charge) and np.isfinite(icp)) or icp <= 0:
        raise ValueError("the charge or the pump current is garbled")
    expected = icp * float(errors.sum())
    ratio = charge / expected if expected else float("nan")
    mean = float(errors.mean())
    placed = mean >= LEAST_ERROR if late else mean <= -LEAST_ERROR
    if not placed:
        return Half(False, charge, expected, ratio, "placement")
    if ratio <= 0:
        return Half(False, charge, expected, ratio, "sign")
    if not 1 / FACTOR <= ratio <= FACTOR:
        return Half(False, charge, expected, ratio, "size")
    return Half(True, charge, expected, ratio, "")
