"""LO divider figures from its testbench's waveforms"""
import math

import numpy as np

from meas import MeasurementError
from meas.tone import fit_tone, wrap_deg

MIN_PERIODS = 4


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level upwards (rising) or downwards."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    step = value[index + 1] - value[index]
    return time[index] - value[index] * (time[index + 1] - time[index]) / step


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal one-dimensional records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("record contains NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, value


def mean_period(time, value, level, start):
    """Mean period from the rising crossings after start; fails with fewer than MIN_PERIODS."""
    time, value = _check(time, value)
    edges = crossings(time, value, level, True)
    edges = edges[edges >= start]
    if edges.size < MIN_PERIODS + 1:
        raise MeasurementError(f"only {max(edges.size - 1, 0)} periods after {start * 1e9:.3f} ns")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def cycles_per_input_cycle(time, lo2, output, input_cycles):
    """Rising zero crossings of output over the last input_cycles whole periods of lo2, per period.

    A divider by two reads exactly 0.5 and a dead output 0, so the figure exists whenever LO2 does.
    """
    time, lo2 = _check(time, lo2)
    _, output = _check(time, output)
    edges = crossings(time, lo2, 0.0, True)
    if edges.size < input_cycles + 1:
        raise MeasurementError(f"LO2 has only {max(edges.size - 1, 0)} periods")
    start, stop = edges[-input_cycles - 1], edges[-1]
    outputs = crossings(time, output, 0.0, True)
    count = np.count_nonzero((outputs >= start) & (outputs < stop))
    return count / input_cycles


def cycles_per_window(time, lo2, output, input_cycles, start):
    """Rising zero crossings of output per LO2 period in each run of input_cycles whole LO2 periods.

    The runs follow each other from the first rising zero crossing of lo2 at or after start, and a
    last run shorter than input_cycles is left out. Each run's bounds lie half an LO2 period away
    from the output's mean edge phase against LO2, so that the edges of a divider that holds step
    never straddle a bound while their phase drifts by a few picoseconds. Returns the runs' (start,
    stop) times and their figures, 0.5 for a division by two.
    """
    time, lo2 = _check(time, lo2)
    _, output = _check(time, output)
    edges = crossings(time, lo2, 0.0, True)
    edges = edges[edges >= start]
    count = (edges.size - 2) // input_cycles
    if count < 1:
        raise MeasurementError(f"LO2 has only {max(edges.size - 1, 0)} periods after {start * 1e9:.3f} ns")
    outputs = crossings(time, output, 0.0, True)
    inside = outputs[(outputs >= edges[0]) & (outputs < edges[-1])]
    shift = 0.0
    if inside.size:
        index = np.searchsorted(edges, inside, side="right") - 1
        angle = 2 * math.pi * (inside - edges[index]) / (edges[index + 1] - edges[index])
        mean = math.atan2(np.sum(np.sin(angle)), np.sum(np.cos(angle))) / (2 * math.pi)
        shift = (mean + 0.5) % 1.0
    bounds = edges[:-1] + shift * np.diff(edges)
    windows, figures = [], []
    for run in range(count):
        first, last = bounds[run * input_cycles], bounds[(run + 1) * input_cycles]
        windows.append((float(first), float(last)))
        figures.append(np.count_nonzero((outputs >= first) & (outputs < last)) / input_cycles)
    return windows, figures


def duty_cycle(time, value, level, start):
    """Fraction of each whole period after start that value spends above level, in percent."""
    time, value = _check(time, value)
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    rises = rises[rises >= start]
    if rises.size < MIN_PERIODS + 1:
        raise MeasurementError(f"only {max(rises.size - 1, 0)} periods after {start * 1e9:.3f} ns")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasurementError(f"{fall.size} falling edges in the period from {first * 1e9:.4f} ns")
        highs.append(fall[0] - first)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return 100.0 * float(np.mean(highs)) / period


def _edge_times(start_edges, end_edges, limit):
    times = []
    for edge in start_edges:
        later = end_edges[end_edges > edge]
        if later.size and later[0] - edge < limit:
            times.append(later[0] - edge)
    return times


def edge_times(time, value, low, high, start):
    """Mean 10 to 90 % rise and fall times after start, between levels low and high."""
    time, value = _check(time, value)
    if not high > low:
        raise MeasurementError("the edge levels must rise from low to high")
    period = mean_period(time, value, 0.5 * (low + high), start)
    keep = time >= start
    time, value = time[keep], value[keep]
    rises = _edge_times(crossings(time, value, low, True), crossings(time, value, high, True), period / 2)
    falls = _edge_times(crossings(time, value, high, False), crossings(time, value, low, False), period / 2)
    if len(rises) < MIN_PERIODS or len(falls) < MIN_PERIODS:
        raise MeasurementError("the waveform does not swing between its 10 and 90 % levels")
    return float(np.mean(rises)), float(np.mean(falls))


def quadrature_error_deg(time, in_phase, quadrature, frequency, periods):
    """Phase by which Q lags I at the fundamental, minus 90 degrees.

    The fit runs over the record's last whole LO periods. A Q that leads I, or lags by less
    than 45 or more than 135 degrees, fails, because a swapped or dead phase must not read as a
    small error.
    """
    tone_i = fit_tone(time, in_phase, frequency, periods=periods)
    tone_q = fit_tone(time, quadrature, frequency, periods=periods)
    lag = wrap_deg(tone_i.phase_deg - tone_q.phase_deg)
    if not 45.0 < lag < 135.0:
        raise MeasurementError(f"Q lags I by {lag:.1f} degrees, not about 90")
    return lag - 90.0


def worst(values, target):
    """The value farthest from target, the first of equals."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no finite values to compare")
    return max(values, key=lambda value: abs(value - target))
