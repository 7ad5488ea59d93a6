"""Conversion gain and source levels"""
import math

from meas import MeasurementError


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} must be positive, got {value}")


def available_source_amplitude(emf_amplitude):
    """Voltage across a matched load for a source of the given EMF."""
    _positive("EMF amplitude", emf_amplitude)
    return emf_amplitude / 2.0


def conversion_gain_db(if_amplitude, emf_amplitude):
    """Voltage gain from the available source amplitude to the IF amplitude."""
    _positive("IF amplitude", if_amplitude)
    return 20.0 * math.log10(if_amplitude / available_source_amplitude(emf_amplitude))


def dbm_to_emf_amplitude(p_dbm, r=50.0):
    """Peak EMF of a source with available power p_dbm into r."""
    if not math.isfinite(p_dbm):
        raise MeasurementError(f"power must be finite, got {p_dbm}")
    _positive("source resistance", r)
    return math.sqrt(8.0 * r * 1e-3 * 10.0 ** (p_dbm / 10.0))


def emf_amplitude_to_dbm(emf_amplitude, r=50.0):
    """Available power in dBm of a source with peak EMF emf_amplitude and resistance r."""
    _positive("EMF amplitude", emf_amplitude)
    _positive("source resistance", r)
    return 10.0 * math.log10(emf_amplitude ** 2 / (8.0 * r) / 1e-3)


def lower_of(gains):
    """Return (name, value) of the lowest gain in a dict name -> dB."""
    if not gains:
        raise MeasurementError("no gains given")
    for name, value in gains.items():
        if not math.isfinite(value):
            raise MeasurementError(f"gain {name} is {value}")
    name = min(gains, key=gains.get)
    return name, gains[name]


def voltage_gain_db(output_amplitude, input_amplitude):
    """Voltage gain in dB from an input amplitude to an output amplitude."""
    _positive("output amplitude", output_amplitude)
    _positive("input amplitude", input_amplitude)
    return 20.0 * math.log10(output_amplitude / input_amplitude)
