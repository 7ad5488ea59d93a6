"""Complex spectrum tests"""
import numpy as np
import pytest

from meas import MeasurementError
from meas.spectrum import blackman_harris, complex_spectrum, largest_line, line_at, relative_db

IF_HZ = 2e6
SPAN = 19e-6
POINTS = 1 << 14


def record(lines, samples=60000, seed=3):
    """Time, I and Q of a sum of complex lines (freq, amplitude, phase in degrees) on jittered times."""
    rng = np.random.default_rng(seed)
    t = np.sort(np.concatenate([[0.0, 20e-6], rng.uniform(0.0, 20e-6, samples - 2)]))
    signal = np.zeros(t.size, dtype=complex)
    for freq, amplitude, phase in lines:
        signal += amplitude * np.exp(1j * (2 * np.pi * freq * t + np.radians(phase)))
    return t, signal.real, signal.imag


def spectrum_of(lines, **options):
    t, i, q = record(lines, **options)
    return complex_spectrum(t, i, q, 1e-6, 1e-6 + SPAN, POINTS)


def test_window_is_periodic_and_peaks_at_one():
    weights = blackman_harris(64)
    assert weights[32] == pytest.approx(1.0)
    assert weights[1] == pytest.approx(weights[63])


def test_tone_on_a_bin():
    spectrum = spectrum_of([(-IF_HZ, 0.02, 30.0)])
    line = line_at(spectrum, -IF_HZ)
    assert line.freq == pytest.approx(-IF_HZ, abs=spectrum.bin_hz / 2)
    assert line.amplitude == pytest.approx(0.02, rel=1e-3)


def test_tone_between_bins():
    freq = 7.3e6 + 0.5 / SPAN
    spectrum = spectrum_of([(freq, 1e-3, 0.0)])
    assert line_at(spectrum, freq).amplitude == pytest.approx(1e-3, rel=1e-3)


def test_image_side_is_separate():
    spectrum = spectrum_of([(-IF_HZ, 0.02, 0.0), (IF_HZ, 2e-4, 80.0)])
    wanted = line_at(spectrum, -IF_HZ)
    image = line_at(spectrum, IF_HZ)
    assert relative_db(image.amplitude, wanted.amplitude) == pytest.approx(-40.0, abs=0.01)


def test_real_signal_is_symmetric():
    t, i, _ = record([(IF_HZ, 0.01, 0.0), (-IF_HZ, 0.01, 0.0)])
    spectrum = complex_spectrum(t, i, np.zeros_like(i), 1e-6, 1e-6 + SPAN, POINTS)
    assert line_at(spectrum, IF_HZ).amplitude == pytest.approx(0.01, rel=1e-3)
    assert line_at(spectrum, -IF_HZ).amplitude == pytest.approx(0.01, rel=1e-3)


def test_largest_line_skips_excluded():
    spectrum = spectrum_of([(-IF_HZ, 0.02, 0.0), (IF_HZ, 1e-3, 0.0), (11.1e6, 1e-5, 0.0),
                            (-15.2e6, 3e-6, 0.0)])
    spur = largest_line(spectrum, -20e6, 20e6, exclude=[-IF_HZ, IF_HZ, 0.0])
    assert spur.freq == pytest.approx(11.1e6, abs=spectrum.bin_hz)
    assert spur.amplitude == pytest.approx(1e-5, rel=0.02)


def test_far_tone_stays_out_of_the_band():
    spectrum = spectrum_of([(-IF_HZ, 0.02, 0.0), (60e6, 0.02, 0.0)], samples=400000)
    spur = largest_line(spectrum, -20e6, 20e6, exclude=[-IF_HZ, 0.0])
    assert relative_db(spur.amplitude, 0.02) < -80


@pytest.mark.parametrize("start, stop", [(0.0, 25e-6), (-1e-6, 5e-6), (5e-6, 5e-6)])
def test_window_outside_record(start, stop):
    t, i, q = record([(IF_HZ, 0.01, 0.0)])
    with pytest.raises(MeasurementError):
        complex_spectrum(t, i, q, start, stop, POINTS)


def test_bad_records():
    t, i, q = record([(IF_HZ, 0.01, 0.0)])
    with pytest.raises(MeasurementError):
        complex_spectrum(t, i[:-1], q, 1e-6, 2e-6, POINTS)
    with pytest.raises(MeasurementError):
        complex_spectrum(t[::-1], i, q, 1e-6, 2e-6, POINTS)
    bad = i.copy()
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        complex_spectrum(t, bad, q, 1e-6, 2e-6, POINTS)
    with pytest.raises(MeasurementError):
        complex_spectrum(t, i, q, 1e-6, 2e-6, 16)


def test_line_outside_spectrum():
    spectrum = spectrum_of([(IF_HZ, 0.01, 0.0)])
    with pytest.raises(MeasurementError):
        line_at(spectrum, 1e12)
    with pytest.raises(MeasurementError):
        largest_line(spectrum, 5e6, 5e6)


def test_relative_db():
    assert relative_db(0.1, 1.0) == pytest.approx(-20.0)
    assert relative_db(0.0, 1.0) == pytest.approx(-300.0)
    with pytest.raises(MeasurementError):
        relative_db(1.0, 0.0)
