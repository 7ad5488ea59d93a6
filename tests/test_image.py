"""Image rejection tests"""
import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.image import IRR_CAP_DB, image_rejection, image_rejection_from_waveforms, quadrature_ok

GAIN_1DB = 10 ** (1 / 20)


def analytic_irr_db(gain_db, phase_deg):
    g = 10 ** (gain_db / 20)
    c = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * g * c + g * g) / (1 - 2 * g * c + g * g))


def test_one_db_three_degrees():
    result = image_rejection(1.0, 10.0, GAIN_1DB, 103.0)
    assert result.q_leads
    assert result.gain_error_db == pytest.approx(1.0, abs=1e-9)
    assert result.phase_error_deg == pytest.approx(3.0, abs=1e-9)
    assert result.irr_db == pytest.approx(24.0, abs=0.1)
    assert result.irr_db == pytest.approx(analytic_irr_db(1.0, 3.0), abs=1e-9)


def test_swapped_i_and_q():
    right = image_rejection(1.0, 10.0, GAIN_1DB, 103.0)
    swapped = image_rejection(GAIN_1DB, 103.0, 1.0, 10.0)
    assert not swapped.q_leads
    assert swapped.phase_error_deg == pytest.approx(-right.phase_error_deg)
    assert swapped.gain_error_db == pytest.approx(-right.gain_error_db)
    assert swapped.irr_db == pytest.approx(right.irr_db)
    assert quadrature_ok(right)
    assert not quadrature_ok(swapped)


def test_phase_wraps():
    result = image_rejection(1.0, 170.0, 1.0, -97.0)
    assert result.q_leads
    assert result.phase_error_deg == pytest.approx(3.0)
    assert result.irr_db == pytest.approx(analytic_irr_db(0.0, 3.0))


def test_factor_of_two_in_amplitude():
    result = image_rejection(1.0, 0.0, 2.0, 90.0)
    assert result.gain_error_db == pytest.approx(6.0206, abs=1e-3)
    assert result.irr_db == pytest.approx(analytic_irr_db(6.0206, 0.0), abs=1e-3)
    assert result.irr_db == pytest.approx(9.542, abs=1e-3)


def test_perfect_quadrature_is_capped():
    result = image_rejection(0.3, -45.0, 0.3, 45.0)
    assert result.irr_db == IRR_CAP_DB
    assert math.isfinite(result.irr_db)


def test_quadrature_tolerance():
    assert quadrature_ok(image_rejection(1.0, 0.0, 1.0, 94.0))
    assert quadrature_ok(image_rejection(1.0, 0.0, 1.0, 86.0))
    assert not quadrature_ok(image_rejection(1.0, 0.0, 1.0, 96.0))
    assert not quadrature_ok(image_rejection(1.0, 0.0, 1.0, 84.0))
    assert quadrature_ok(image_rejection(1.0, 0.0, 1.0, 96.0), tolerance_deg=7)


@pytest.mark.parametrize("args", [
    (0.0, 0.0, 1.0, 90.0),
    (1.0, 0.0, -1.0, 90.0),
    (float("nan"), 0.0, 1.0, 90.0),
    (1.0, 0.0, 1.0, float("nan")),
    (1.0, float("inf"), 1.0, 90.0),
])
def test_bad_tones_fail(args):
    with pytest.raises(MeasurementError):
        image_rejection(*args)


def make_waveforms(periods, freq=20e6, samples=1500):
    t = np.linspace(0.0, periods / freq, samples)
    i = 0.1 * np.cos(2 * np.pi * freq * t)
    q = 0.1 * GAIN_1DB * np.cos(2 * np.pi * freq * t + np.radians(93.0))
    return t, i, q


def test_from_waveforms():
    t, i, q = make_waveforms(3)
    result = image_rejection_from_waveforms(t, i, q, 20e6, 2)
    assert result.q_leads
    assert result.phase_error_deg == pytest.approx(3.0, abs=0.05)
    assert result.irr_db == pytest.approx(analytic_irr_db(1.0, 3.0), abs=0.05)


def test_truncated_waveform_fails():
    t, i, q = make_waveforms(1.5)
    with pytest.raises(MeasurementError):
        image_rejection_from_waveforms(t, i, q, 20e6, 2)
