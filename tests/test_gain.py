"""Conversion gain tests"""
import math

import pytest

from meas import MeasurementError
from meas.gain import (available_source_amplitude, conversion_gain_db, dbm_to_emf_amplitude,
                       emf_amplitude_to_dbm, lower_of, voltage_gain_db)


def test_available_amplitude_is_half_the_emf():
    assert available_source_amplitude(0.2) == pytest.approx(0.1)


def test_conversion_gain():
    assert conversion_gain_db(0.1, 0.02) == pytest.approx(20.0)
    assert conversion_gain_db(0.1, 0.04) == pytest.approx(20.0 - 20 * math.log10(2))
    assert conversion_gain_db(0.005, 0.02) == pytest.approx(-6.0206, abs=1e-4)


def test_dbm_and_emf():
    assert dbm_to_emf_amplitude(0.0) == pytest.approx(math.sqrt(0.4))
    assert dbm_to_emf_amplitude(-30.0) == pytest.approx(0.02)
    assert dbm_to_emf_amplitude(-30.0, r=200.0) == pytest.approx(0.04)
    assert emf_amplitude_to_dbm(0.02) == pytest.approx(-30.0)
    for p_dbm in (-60.0, -25.0, 3.0):
        assert emf_amplitude_to_dbm(dbm_to_emf_amplitude(p_dbm)) == pytest.approx(p_dbm)


@pytest.mark.parametrize("call", [
    lambda: available_source_amplitude(0.0),
    lambda: conversion_gain_db(0.0, 0.02),
    lambda: conversion_gain_db(0.1, -0.02),
    lambda: conversion_gain_db(float("nan"), 0.02),
    lambda: dbm_to_emf_amplitude(-30.0, r=0.0),
    lambda: dbm_to_emf_amplitude(float("nan")),
    lambda: emf_amplitude_to_dbm(-0.1),
])
def test_non_positive_inputs_fail(call):
    with pytest.raises(MeasurementError):
        call()


def test_lower_of_both_orders():
    assert lower_of({"ifi": 21.5, "ifq": 20.3}) == ("ifq", 20.3)
    assert lower_of({"ifi": 20.3, "ifq": 21.5}) == ("ifi", 20.3)
    assert lower_of({"a": -3.0, "b": 2.0, "c": -1.0}) == ("a", -3.0)


def test_lower_of_bad_input_fails():
    with pytest.raises(MeasurementError):
        lower_of({})
    with pytest.raises(MeasurementError):
        lower_of({"ifi": 20.0, "ifq": float("nan")})


def test_voltage_gain_known_answers():
    assert voltage_gain_db(0.2, 0.1) == pytest.approx(6.0206, abs=1e-4)
    assert voltage_gain_db(0.1, 0.2) == pytest.approx(-6.0206, abs=1e-4)
    assert voltage_gain_db(0.05, 0.05) == pytest.approx(0.0)


@pytest.mark.parametrize("output, source", [(0.0, 0.1), (0.1, 0.0), (-0.1, 0.1), (math.nan, 0.1)])
def test_voltage_gain_refuses_bad_amplitudes(output, source):
    with pytest.raises(MeasurementError):
        voltage_gain_db(output, source)
