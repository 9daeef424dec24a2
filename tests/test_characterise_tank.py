import numpy as np
import pytest

from kakariki.tank import CENTRE, Tank, band_frequency, band_gain, band_polynomials, fit_tank

INDUCTANCE = 1.2e-9
BANDS = (0, 8, 16, 24, 31)
VTUNES = (0.2, 0.4, 0.6, 0.8, 1.0)


def grid(tank, bands=BANDS, vtunes=VTUNES):
    band, vtune = (values.ravel() for values in np.meshgrid(bands, vtunes, indexing="ij"))
    return band, vtune, tank.frequency(band, vtune)


def known():
    # 3.35 to 4.0 GHz over the bands, capacitance falling with vtune
    return Tank(INDUCTANCE, 1.88e-12, 18.5e-15, 0.02e-15, np.array([-0.08e-12, 0.01e-12, 0.05e-12]), 0.0)


# FIT
def test_fit_recovers_the_tank():
    tank = known()
    fitted = fit_tank(*grid(tank), INDUCTANCE)
    assert fitted.fixed == pytest.approx(tank.fixed, rel=1e-9)
    assert fitted.unit == pytest.approx(tank.unit, rel=1e-9)
    assert fitted.droop == pytest.approx(tank.droop, rel=1e-6)
    assert fitted.varactor == pytest.approx(tank.varactor, rel=1e-6)
    assert fitted.residual < 1.0


def test_frequency_rises_with_the_band_code():
    tank = known()
    assert tank.frequency(0, 0.6) == pytest.approx(3.35e9, rel=0.01)
    assert tank.frequency(31, 0.6) == pytest.approx(4.0e9, rel=0.01)


def test_fit_predicts_a_band_it_did_not_see():
    tank = known()
    fitted = fit_tank(*grid(tank), INDUCTANCE)
    assert fitted.frequency(13, 0.3) == pytest.approx(tank.frequency(13, 0.3), abs=10.0)
    # one band step is about 20 MHz, far beyond the check
    assert abs(fitted.frequency(13, 0.3) - tank.frequency(14, 0.3)) > 5e6


def test_fit_ignores_the_order_of_points():
    band, vtune, frequency = grid(known())
    order = np.random.default_rng(3).permutation(band.size)
    first = fit_tank(band, vtune, frequency, INDUCTANCE)
    second = fit_tank(band[order], vtune[order], frequency[order], INDUCTANCE)
    assert second.unit == pytest.approx(first.unit, rel=1e-12)
    assert second.varactor == pytest.approx(first.varactor, rel=1e-9)


def test_swapped_band_labels_fail():
    band, vtune, frequency = grid(known())
    with pytest.raises(ValueError, match="bank"):
        fit_tank(31 - band, vtune, frequency, INDUCTANCE)


def test_frequency_falling_with_vtune_fails():
    band, vtune, frequency = grid(known())
    with pytest.raises(ValueError, match="rise"):
        fit_tank(band, 1.2 - vtune, frequency, INDUCTANCE)


def flat_bottom(centre, width):
    band, vtune = (values.ravel() for values in np.meshgrid(BANDS, VTUNES, indexing="ij"))
    capacitance = 1.88e-12 - 18.5e-15 * band - 30e-15 * (1 + np.tanh((vtune - centre) / width))
    return band, vtune, 1 / (2 * np.pi * np.sqrt(INDUCTANCE * capacitance))


def test_a_varactor_flat_at_one_end_is_accepted():
    # 4.5 MHz from 0.2 to 0.4 V against 64 MHz over the span, which a cubic follows with a small dip
    band, vtune, frequency = flat_bottom(0.7, 0.25)
    fitted = fit_tank(band, vtune, frequency, INDUCTANCE)
    assert fitted.residual < 3e6
    swing = frequency[(band == 16) & (vtune == 1.0)][0] - frequency[(band == 16) & (vtune == 0.2)][0]
    assert fitted.frequency(16, 1.0) - fitted.frequency(16, 0.2) == pytest.approx(swing, rel=0.05)


def test_a_dip_beyond_the_fit_error_fails():
    with pytest.raises(ValueError, match="rise"):
        fit_tank(*flat_bottom(0.65, 0.15), INDUCTANCE)


@pytest.mark.parametrize("case", ["nan", "length", "two bands", "few vtunes", "negative", "fraction", "inductance"])
def test_garbled_points_fail(case):
    band, vtune, frequency = grid(known())
    inductance = INDUCTANCE
    if case == "nan":
        frequency[3] = np.nan
    elif case == "length":
        frequency = frequency[:-1]
    elif case == "two bands":
        band = np.where(band > 16, 31, 0)
    elif case == "few vtunes":
        band, vtune, frequency = grid(known(), vtunes=(0.2, 0.6, 1.0))
    elif case == "negative":
        frequency[0] = -frequency[0]
    elif case == "fraction":
        band = band + 0.5
    elif case == "inductance":
        inductance = 0.0
    with pytest.raises(ValueError):
        fit_tank(band, vtune, frequency, inductance)


# BAND POLYNOMIALS
def test_polynomials_follow_the_tank():
    tank = known()
    rows, worst = band_polynomials(tank, range(32), 0.2, 1.0)
    assert rows.shape == (32, 4)
    assert worst < 0.1e6
    for band in (0, 13, 31):
        assert band_frequency(rows[band], 0.37) == pytest.approx(tank.frequency(band, 0.37), abs=0.1e6)
    assert rows[0, 0] == pytest.approx(tank.frequency(0, CENTRE), abs=0.1e6)
    assert abs(rows[1, 0] - rows[0, 0]) > 5e6


def test_gain_is_the_derivative_with_its_sign():
    tank = known()
    rows, _ = band_polynomials(tank, [16], 0.2, 1.0)
    for vtune in (0.3, 0.6, 0.85):
        numeric = (tank.frequency(16, vtune + 1e-4) - tank.frequency(16, vtune - 1e-4)) / 2e-4
        assert band_gain(rows[0], vtune) == pytest.approx(numeric, rel=0.02)
        assert band_gain(rows[0], vtune) > 0


def test_empty_span_fails():
    with pytest.raises(ValueError):
        band_polynomials(known(), [0], 1.0, 0.2)
