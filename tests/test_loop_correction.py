import numpy as np
import pytest

from kakariki import correction

ICP = 160e-6
CAPACITANCE = {"vcp": 0.85e-12, "n1": 86e-12, "vtune": 1.45e-12}
LATE = np.full(5, 300e-12)


def moved(charge):
    """Node moves that share a charge among the filter's capacitors at one voltage."""
    volts = charge / sum(CAPACITANCE.values())
    before = {node: 0.6 for node in CAPACITANCE}
    return before, {node: 0.6 + volts for node in CAPACITANCE}


def test_charge_from_node_moves():
    before = {"vcp": 0.6, "n1": 0.6, "vtune": 0.6}
    after = {"vcp": 0.65, "n1": 0.601, "vtune": 0.598}
    charge = correction.filter_charge(CAPACITANCE, before, after)
    assert charge == pytest.approx(0.85e-12 * 0.05 + 86e-12 * 0.001 - 1.45e-12 * 0.002)


def test_late_divider_with_vcp_rising_passes():
    charge = correction.filter_charge(CAPACITANCE, *moved(ICP * LATE.sum()))
    half = correction.judge_half(LATE, charge, ICP, late=True)
    assert half.ok
    assert half.ratio == pytest.approx(1.0)


def test_early_divider_with_vcp_falling_passes():
    charge = correction.filter_charge(CAPACITANCE, *moved(-0.8 * ICP * LATE.sum()))
    assert correction.judge_half(-LATE, charge, ICP, late=False).ok


def test_early_divider_with_vcp_rising_fails():
    charge = correction.filter_charge(CAPACITANCE, *moved(ICP * LATE.sum()))
    half = correction.judge_half(-LATE, charge, ICP, late=False)
    assert not half.ok
    assert half.reason == "sign"


@pytest.mark.parametrize("factor, ok", [(0.1, False), (0.45, False), (0.55, True), (1.9, True), (2.1, False),
                                        (10.0, False)])
def test_size_of_the_move(factor, ok):
    charge = correction.filter_charge(CAPACITANCE, *moved(factor * ICP * LATE.sum()))
    assert correction.judge_half(LATE, charge, ICP, late=True).ok is ok
    assert correction.judge_half(-LATE, -charge, ICP, late=False).ok is ok


def test_summed_error_counts_each_cycle():
    # a modulator pattern about a late mean: the charge follows the sum
    errors = np.array([500e-12, -100e-12, 400e-12, 250e-12, 450e-12])
    charge = ICP * errors.sum()
    assert correction.judge_half(errors, charge, ICP, late=True).ratio == pytest.approx(1.0)
    assert not correction.judge_half(errors, ICP * 5 * 500e-12 * 2.2, ICP, late=True).ok


@pytest.mark.parametrize("errors, late", [(LATE, False), (-LATE, True), (np.full(5, 50e-12), True)])
def test_a_half_placed_the_wrong_way_fails(errors, late):
    half = correction.judge_half(errors, ICP * errors.sum(), ICP, late)
    assert not half.ok
    assert half.reason == "placement"


@pytest.mark.parametrize("errors, charge, icp", [
    ([], 1e-13, ICP), (np.array([3e-10, np.nan]), 1e-13, ICP), (LATE, np.nan, ICP), (LATE, 2.4e-13, 0.0),
    (np.ones((2, 2)) * 3e-10, 2.4e-13, ICP),
])
def test_missing_or_garbled_input_fails(errors, charge, icp):
    with pytest.raises(ValueError):
        correction.judge_half(errors, charge, icp, late=True)


@pytest.mark.parametrize("capacitance, after", [
    ({"vcp": 0.85e-12, "n1": 86e-12}, {"vcp": 0.7, "n1": 0.6, "vtune": 0.6}),
    (CAPACITANCE, {"vcp": 0.7, "n1": 0.6}),
    (CAPACITANCE, {"vcp": np.nan, "n1": 0.6, "vtune": 0.6}),
    ({"vcp": 0.0, "n1": 86e-12, "vtune": 1.45e-12}, {"vcp": 0.7, "n1": 0.6, "vtune": 0.6}),
])
def test_missing_or_garbled_node_fails(capacitance, after):
    before = {"vcp": 0.6, "n1": 0.6, "vtune": 0.6}
    with pytest.raises(ValueError):
        correction.filter_charge(capacitance, before, after)
