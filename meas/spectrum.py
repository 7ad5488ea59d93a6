"""Complex spectrum of an I/Q pair"""
import math
from typing import NamedTuple

import numpy as np

from meas import MeasurementError

# 4-term Blackman-Harris, sidelobes below -92 dB, main lobe 4 bins each side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4
MIN_POINTS = 256


class Spectrum(NamedTuple):
    freqs: np.ndarray
    values: np.ndarray
    bin_hz: float


class Line(NamedTuple):
    freq: float
    amplitude: float


def blackman_harris(points):
    """Periodic 4-term Blackman-Harris window."""
    angle = 2.0 * math.pi * np.arange(points) / points
    return sum((-1) ** order * weight * np.cos(order * angle)
               for order, weight in enumerate(BLACKMAN_HARRIS))


def complex_spectrum(t, i, q, start, stop, points):
    """Windowed spectrum of i + jq over [start, stop), resampled onto `points` uniform samples.

    Each bin holds the complex amplitude scaled so that the energy over a line's main lobe gives the
    amplitude of that line (see line_at); frequencies run from -fs/2 to fs/2.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    q = np.asarray(q, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.shape != q.shape:
        raise MeasurementError(f"time, I and Q lengths differ: {t.shape}, {i.shape}, {q.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i)) and np.all(np.isfinite(q))):
        raise MeasurementError("record contains NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if points < MIN_POINTS:
        raise MeasurementError(f"{points} points, at least {MIN_POINTS} needed")
    if not stop > start:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    span = stop - start
    if start < t[0] - 1e-9 * span or stop > t[-1] + 1e-9 * span:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the record "
                               f"{t[0]:g} to {t[-1]:g} s")

    # resample onto the window's grid
    grid = start + span * np.arange(points) / points
    signal = np.interp(grid, t, i) + 1j * np.interp(grid, t, q)

    # window and transform
    weights = blackman_harris(points)
    values = np.fft.fftshift(np.fft.fft(signal * weights)) / math.sqrt(points * np.sum(weights ** 2))
    freqs = np.fft.fftshift(np.fft.fftfreq(points, span / points))
    return Spectrum(freqs, values, 1.0 / span)


def _bin(spectrum, freq):
    index = int(round((freq - spectrum.freqs[0]) / spectrum.bin_hz))
    if not 0 <= index < spectrum.freqs.size:
        raise MeasurementError(f"{freq:g} Hz is outside the spectrum")
    return index


def _lobe_amplitude(spectrum, index):
    low = max(index - LOBE_BINS, 0)
    high = min(index + LOBE_BINS + 1, spectrum.values.size)
    return float(math.sqrt(np.sum(np.abs(spectrum.values[low:high]) ** 2)))


def line_at(spectrum, freq):
    """Line at the bin nearest freq, with the amplitude over its main lobe."""
    centre = _bin(spectrum, freq)
    return Line(float(spectrum.freqs[centre]), _lobe_amplitude(spectrum, centre))


def largest_line(spectrum, low, high, exclude=()):
    """Largest line with low <= f <= high, away from the main lobes of the excluded frequencies."""
    if not high > low:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is empty")
    magnitude = np.abs(spectrum.values)
    allowed = (spectrum.freqs >= low) & (spectrum.freqs <= high)
    for freq in exclude:
        allowed &= np.abs(spectrum.freqs - freq) > (2 * LOBE_BINS + 0.5) * spectrum.bin_hz
    if not np.any(allowed):
        raise MeasurementError(f"no bin left between {low:g} and {high:g} Hz")

    candidates = np.nonzero(allowed)[0]
    peak = candidates[int(np.argmax(magnitude[candidates]))]
    return Line(float(spectrum.freqs[peak]), _lobe_amplitude(spectrum, peak))


def relative_db(amplitude, reference):
    """Level of amplitude against reference in dB, floored at -300 dB."""
    if not reference > 0:
        raise MeasurementError(f"reference amplitude must be positive, got {reference}")
    return 20.0 * math.log10(max(amplitude / reference, 1e-15))
