"""Compression point tests"""
import numpy as np
import pytest

from meas import MeasurementError
from meas.compression import input_p1db, step_gains
from meas.gain import dbm_to_emf_amplitude

PIN = [-40.0, -35.0, -30.0, -25.0, -20.0, -15.0, -10.0]


def test_interpolated_crossing():
    gain = [20.0, 20.0, 20.0, 19.8, 19.4, 18.6, 17.0]
    p1db, last = input_p1db(PIN, gain)
    assert p1db == pytest.approx(-17.5)
    assert last == pytest.approx(3.0)


def test_reference_is_mean_of_first_steps():
    gain = [20.2, 19.8, 20.0, 19.8, 19.4, 18.6, 17.0]
    assert input_p1db(PIN, gain)[0] == pytest.approx(-17.5)
    assert input_p1db(PIN, gain, reference_steps=1)[0] == pytest.approx(-20.0 + 5 * 0.2 / 0.8)


def test_expansion_before_compression():
    gain = [20.0, 20.0, 20.3, 20.5, 19.5, 18.5, 17.0]
    p1db, _ = input_p1db(PIN, gain)
    assert p1db == pytest.approx(-17.5)


def test_first_crossing_wins():
    gain = [20.0, 20.0, 19.5, 18.5, 19.5, 18.0, 16.0]
    assert input_p1db(PIN, gain)[0] == pytest.approx(-27.5)


def test_exact_one_db_step():
    gain = [20.0, 20.0, 20.0, 19.0, 18.0]
    assert input_p1db(PIN[:5], gain)[0] == pytest.approx(-25.0)


@pytest.mark.parametrize("pin, gain", [
    (PIN, [20.0, 20.0, 20.0, 19.8, 19.6, 19.4, 19.1]),
    (PIN, [20.0, 20.0, 20.5, 21.0, 21.5, 22.0, 22.5]),
    (PIN[::-1], [20.0, 20.0, 20.0, 19.8, 19.4, 18.6, 17.0]),
    ([-40.0, -35.0, -35.0, -30.0], [20.0, 20.0, 19.0, 17.0]),
    (PIN, [20.0, 20.0, 20.0, 19.8, 19.4, 18.6]),
    (PIN[:2], [20.0, 15.0]),
    (PIN, [20.0, 20.0, 20.0, float("nan"), 19.4, 18.6, 17.0]),
])
def test_bad_sweeps_fail(pin, gain):
    with pytest.raises(MeasurementError):
        input_p1db(pin, gain)


def _stepped_record(gains_db, levels_dbm, ends, if_hz=20e6, step=0.25e-9):
    time = np.arange(0.0, ends[-1] + step / 2, step)
    signal = np.zeros_like(time)
    start = 0.0
    for gain_db, level, end in zip(gains_db, levels_dbm, ends):
        amplitude = dbm_to_emf_amplitude(level) / 2 * 10 ** (gain_db / 20)
        inside = (time > start * (1 + 1e-9)) & (time <= end * (1 + 1e-9))
        signal[inside] = amplitude * np.cos(2 * np.pi * if_hz * time[inside] + 0.3)
        start = end
    return time, signal


def test_step_gains_reads_each_step():
    levels, ends = [-45, -40, -25, -20], [75e-9, 135e-9, 195e-9, 265e-9]
    time, signal = _stepped_record([27.5, 27.4, 26.0, 22.0], levels, ends)
    assert step_gains(time, signal, levels, ends, 20e6) == pytest.approx(
        [27.5, 27.4, 26.0, 22.0], abs=1e-3)


def test_step_gains_refuses_short_or_mismatched_records():
    levels, ends = [-45, -40, -25], [75e-9, 135e-9, 195e-9]
    time, signal = _stepped_record([27.5, 27.4, 26.0], levels, ends)
    with pytest.raises(MeasurementError):
        step_gains(time[time < 150e-9], signal[time < 150e-9], levels, ends, 20e6)
    with pytest.raises(MeasurementError):
        step_gains(time, signal, levels[:2], ends, 20e6)
    garbled = signal.copy()
    garbled[100] = float("nan")
    with pytest.raises(MeasurementError):
        step_gains(time, garbled, levels, ends, 20e6)
