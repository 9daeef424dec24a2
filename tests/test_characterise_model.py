import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
from characterise import frequency, kvco, lock_point  # noqa: E402
from kakariki.oscillator import frequency as oscillator_frequency  # noqa: E402


def table():
    # band b: 3.4 GHz + 20 MHz b at 0.6 V, 100 MHz/V, falling 40 MHz/V^2
    bands = np.arange(32)
    return {
        "band_f0_hz": (3.4e9 + 20e6 * bands).tolist(),
        "band_kv_hz_per_v": [100e6] * 32,
        "band_kv2_hz_per_v2": [-40e6] * 32,
        "band_kv3_hz_per_v3": [0.0] * 32,
    }


def test_band_table_lookup():
    params = table()
    assert frequency(params, 5, 0.6) == pytest.approx(3.5e9)
    assert frequency(params, 5, 0.8) == pytest.approx(3.5e9 + 20e6 - 1.6e6)
    assert kvco(params, 5, 0.8) == pytest.approx(100e6 - 16e6)
    assert kvco(params, 5, 0.4) == pytest.approx(100e6 + 16e6)


@pytest.mark.parametrize("band", [-1, 32])
def test_band_outside_the_table_fails(band):
    with pytest.raises(ValueError):
        frequency(table(), band, 0.6)


def test_lock_point_takes_the_band_nearest_mid_window():
    params = table()
    band, vtune = lock_point(params, 3.5e9 + 5e6)
    assert band == 5 and vtune > 0.6
    assert frequency(params, band, vtune) == pytest.approx(3.5e9 + 5e6, rel=1e-9)
    band, vtune = lock_point(params, 3.5e9 + 12e6)
    assert band == 6 and vtune < 0.6


def test_lock_point_fails_out_of_range():
    with pytest.raises(ValueError):
        lock_point(table(), 5e9)


def test_plan_constants_hold_together():
    bands, vtunes = zip(*characterise.FIT_POINTS)
    assert characterise.CHECK_BAND not in bands
    assert set(characterise.CHECK_VTUNE) <= set(vtunes)
    assert characterise.LOW == min(vtunes) and characterise.HIGH == max(vtunes)
    # the tank fit needs three bands and four vtunes, and every point once
    assert len(set(bands)) >= 3 and len(set(vtunes)) >= 4
    assert len(set(characterise.FIT_POINTS)) == len(characterise.FIT_POINTS)


# OSCILLATOR FREQUENCY FROM A TRANSIENT
def tank_waves(hertz, stop=20e-9, step=5e-12, phase=0.4):
    time = np.arange(0.0, stop, step)
    swing = 0.3 * np.sin(2 * np.pi * hertz * time + phase)
    return {"time": time, "v(lp)": 0.7 + swing, "v(ln)": 0.7 - swing}


def test_oscillator_frequency_known_answer():
    measured = oscillator_frequency(tank_waves(3.68e9), 10e-9)
    assert measured == pytest.approx(3.68e9, rel=2e-4)


def test_oscillator_frequency_swapped_sides_keep_the_frequency():
    waves = tank_waves(3.41e9)
    waves["v(lp)"], waves["v(ln)"] = waves["v(ln)"], waves["v(lp)"]
    assert oscillator_frequency(waves, 10e-9) == pytest.approx(3.41e9, rel=2e-4)


def test_oscillator_frequency_needs_cycles():
    with pytest.raises(RuntimeError):
        oscillator_frequency(tank_waves(3.68e9, stop=12e-9), 10e-9)
    flat = tank_waves(3.68e9)
    flat["v(lp)"] = flat["v(ln)"]
    with pytest.raises(RuntimeError):
        oscillator_frequency(flat, 10e-9)
