"""Tone fitting"""
import math
import os
from typing import NamedTuple

import numpy as np

from meas import MeasurementError

MIN_POINTS_PER_PERIOD = 64
MIN_SAMPLES_PER_PERIOD = 8
MIN_WRDATA_ROWS = 10
STOP_TOLERANCE_S = 1e-12


class Tone(NamedTuple):
    amplitude: float
    phase_deg: float
    offset: float


def wrap_deg(angle):
    """Wrap an angle in degrees into (-180, 180]."""
    wrapped = math.fmod(angle + 180.0, 360.0)
    if wrapped <= 0.0:
        wrapped += 360.0
    return wrapped - 180.0


def _check_record(t, y, freq):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasurementError(f"time and value lengths differ: {t.shape} vs {y.shape}")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasurementError(f"frequency must be positive, got {freq}")
    if t.size < MIN_SAMPLES_PER_PERIOD:
        raise MeasurementError(f"only {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("record contains NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return t, y


def _whole_periods(t, freq):
    # allow for rounding in simulator time steps
    return int(math.floor((t[-1] - t[0]) * freq + 1e-6))


def _fit_window(t, y, freq, stop, periods):
    period = 1.0 / freq
    start = stop - periods * period
    if start < t[0] - 1e-6 * period:
        raise MeasurementError(
            f"record holds {(t[-1] - t[0]) * freq:.3f} periods, {periods} needed")

    # require real samples in the window
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasurementError(f"only {inside} samples in {periods} periods")

    # resample onto a uniform grid over the window
    points = int(math.ceil(max(MIN_POINTS_PER_PERIOD * periods, 4 * inside)))
    grid = np.linspace(start, stop, points, endpoint=False)
    values = np.interp(grid, t, y)

    # fit offset and quadrature terms
    angle = 2.0 * math.pi * freq * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(angle), np.sin(angle)])
    (offset, a, b), *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitude = math.hypot(a, b)
    scale = max(float(np.max(np.abs(values))), 1e-300)
    if not amplitude > 1e-12 * scale:
        raise MeasurementError(f"no tone at {freq:g} Hz")
    return Tone(amplitude, wrap_deg(math.degrees(math.atan2(-b, a))), float(offset))


def fit_tone(t, y, freq, periods=None):
    """Fit y = offset + amplitude*cos(2*pi*freq*t + phase) over the last whole periods."""
    t, y = _check_record(t, y, freq)
    available = _whole_periods(t, freq)
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise MeasurementError(f"record holds {available} whole periods, {periods} requested")
    return _fit_window(t, y, freq, t[-1], int(periods))


def period_fits(t, y, freq, count, segment=1):
    """Fit each of the last count segments of `segment` periods (1 or 1/2), oldest first."""
    t, y = _check_record(t, y, freq)
    if segment not in (1, 0.5):
        raise MeasurementError(f"segments of {segment} periods are not supported")
    if count < 1 or count * segment > _whole_periods(t, freq):
        raise MeasurementError(f"record too short for {count} segments of {segment} periods")
    length = segment / freq
    return [_fit_window(t, y, freq, t[-1] - index * length, segment)
            for index in range(count - 1, -1, -1)]


def require_stop(time, stop_s):
    """Fail unless a record's last sample lies at its transient's stop time.

    A fit over the last periods of a record is anchored at its last sample. A run that ended early
    would otherwise be fitted over an earlier window without any other sign.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size == 0 or not math.isfinite(time[-1]):
        raise MeasurementError("the record has no final time")
    if not (math.isfinite(stop_s) and stop_s > 0):
        raise MeasurementError(f"stop time must be positive, got {stop_s}")
    if abs(time[-1] - stop_s) > STOP_TOLERANCE_S:
        raise MeasurementError(
            f"the record ends at {time[-1] * 1e9:.4f} ns, the transient stops at {stop_s * 1e9:.4f} ns")


def coherence(t, y, freq, max_db=0.05, max_deg=0.3, segment=1):
    """Return the amplitude (dB) and phase (deg) change over the last two segments of `segment`
    periods."""
    previous, last = period_fits(t, y, freq, 2, segment)
    delta_db = 20.0 * math.log10(last.amplitude / previous.amplitude)
    delta_deg = wrap_deg(last.phase_deg - previous.phase_deg)
    if abs(delta_db) > max_db or abs(delta_deg) > max_deg:
        raise MeasurementError(
            f"not settled: {delta_db:+.3f} dB, {delta_deg:+.3f} deg over the last {segment:g} period")
    return delta_db, delta_deg


def read_table(path, width):
    """Read a whitespace table of numbers with exactly `width` columns a row, blank lines skipped."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing record {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasurementError(
                    f"{path}:{number}: {len(fields)} columns, expected {width}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unparsable number") from None
    data = np.array(rows).reshape(len(rows), width)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or inf in data")
    return data


def read_wrdata(path, columns):
    """Read an ngspice wrdata file with one time/value pair per vector."""
    columns = list(columns)
    if not columns:
        raise MeasurementError("no vector names given")
    data = read_table(path, 2 * len(columns))
    if data.shape[0] < MIN_WRDATA_ROWS:
        raise MeasurementError(f"{path}: {data.shape[0]} rows, at least {MIN_WRDATA_ROWS} needed")
    result = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        result[name] = data[:, 2 * index + 1]
    return result
