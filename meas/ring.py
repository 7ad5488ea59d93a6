"""Residual ringing after a kick"""
import math

import numpy as np

from meas import MeasurementError


def residual_db(t, v, start=20e-9, stop=25e-9):
    """Largest deviation from the settled baseline in [start, stop] relative to the first peak.

    The baseline is the median of v over [start, stop] and the first peak is
    the largest deviation from it before start.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and value lengths differ: {t.shape} vs {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("record contains NaN or inf")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if not start < stop:
        raise MeasurementError(f"window start {start} is not before stop {stop}")
    if t[-1] < stop:
        raise MeasurementError(f"record ends at {t[-1]:.4g} s, before {stop:.4g} s")

    # split the record
    before = t < start
    window = (t >= start) & (t <= stop)
    if not before.any() or np.count_nonzero(window) < 2:
        raise MeasurementError("no samples before or inside the window")

    # compare deviations from the baseline
    baseline = np.median(v[window])
    first_peak = np.max(np.abs(v[before] - baseline))
    residual = np.max(np.abs(v[window] - baseline))
    if first_peak == 0:
        raise MeasurementError("no kick before the window")
    if residual == 0:
        raise MeasurementError("residual is exactly zero")
    return 20.0 * math.log10(residual / first_peak)
