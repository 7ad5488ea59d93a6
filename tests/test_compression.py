"""Compression point tests"""
import pytest

from meas import MeasurementError
from meas.compression import input_p1db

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
