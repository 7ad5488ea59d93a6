"""Ringing residual tests"""
import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.ring import residual_db

FREQ = 2.44e9


def kicked(q, stop=25e-9, step=5e-12, offset=0.0):
    t = np.arange(0.0, stop + step / 2, step)
    v = np.sin(2 * np.pi * FREQ * t) * np.exp(-np.pi * FREQ * t / q)
    noise = 1e-9 * np.random.default_rng(3).standard_normal(t.size)
    return t, offset + v + noise


def test_high_q_residual():
    t, v = kicked(200)
    expected = 20 * math.log10(math.exp(-np.pi * FREQ * 20e-9 / 200))
    assert expected == pytest.approx(-6.66, abs=0.01)
    assert residual_db(t, v) == pytest.approx(expected, abs=1.0)
    assert residual_db(t, v) == pytest.approx(expected, abs=0.1)


def test_offset_does_not_matter():
    t, v = kicked(200, offset=0.9)
    assert residual_db(t, v) == pytest.approx(residual_db(*kicked(200)), abs=1e-6)


def test_low_q_residual():
    t, v = kicked(10)
    result = residual_db(t, v)
    assert math.isfinite(result)
    assert result < -40.0


def test_q_ordering():
    assert residual_db(*kicked(100)) < residual_db(*kicked(200)) - 6.0


def test_short_record_fails():
    t, v = kicked(200, stop=22e-9)
    with pytest.raises(MeasurementError):
        residual_db(t, v)


@pytest.mark.parametrize("fault", ["nan", "flat", "reversed", "length"])
def test_bad_records_fail(fault):
    t, v = kicked(200)
    if fault == "nan":
        v[1000] = np.nan
    elif fault == "flat":
        v = np.zeros_like(t)
    elif fault == "reversed":
        t = t[::-1]
    elif fault == "length":
        v = v[:-1]
    with pytest.raises(MeasurementError):
        residual_db(t, v)
