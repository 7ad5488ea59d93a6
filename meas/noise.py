"""Noise figure of a switching mixer"""
import math
import re

from meas import MeasurementError

BOLTZMANN = 1.380649e-23

ASSIGNMENT = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def _finite(name, value, minimum=0.0):
    if not (math.isfinite(value) and value >= minimum):
        raise MeasurementError(f"{name} must be finite and >= {minimum}, got {value}")


def rf_factor(total_v2hz, source_v2hz):
    """Noise factor of the RF side from total and source-only output noise."""
    _finite("total noise", total_v2hz)
    _finite("source noise", source_v2hz)
    if source_v2hz == 0:
        raise MeasurementError("source noise is zero")
    factor = total_v2hz / source_v2hz
    # a factor below 1 means the two densities were swapped or taken at different nodes
    if factor < 1.0:
        raise MeasurementError(f"RF noise factor {factor:.4f} is below 1")
    return factor


def dsb_noise_factor(f_rf, if_noise_v2hz, cg_db, rs=50.0, t0=290.0):
    """DSB noise factor from the RF-side factor and the IF-side output noise.

    cg_db is the voltage gain from the available source voltage to the
    differential IF output. The source noise reaches the IF from both sidebands.
    """
    _finite("RF noise factor", f_rf, 1.0)
    _finite("IF noise", if_noise_v2hz)
    if not math.isfinite(cg_db):
        raise MeasurementError(f"conversion gain is {cg_db}")
    _finite("source resistance", rs, 1e-30)
    _finite("temperature", t0, 1e-30)
    gain = 10.0 ** (cg_db / 20.0)
    return f_rf + if_noise_v2hz / (2.0 * gain ** 2 * BOLTZMANN * t0 * rs)


def chain_noise_factor(f_fe, cg_db, wanted_gain, image_gain, filter_v2hz, rs=50.0, t0=290.0):
    """Noise factor of the front end followed by a complex filter, for a signal in the wanted sideband.

    f_fe and cg_db are the front end's DSB noise factor and conversion gain to one IF output.
    wanted_gain and image_gain are the filter's voltage gains at the channel and at its image, and
    filter_v2hz is the filter's own noise at its output. Half of the source's noise lies in each
    sideband. The front end's own noise is uncorrelated between I and Q, so it splits equally
    between the two.
    """
    _finite("front end noise factor", f_fe, 1.0)
    if not math.isfinite(cg_db):
        raise MeasurementError(f"conversion gain is {cg_db}")
    _finite("wanted gain", wanted_gain)
    _finite("image gain", image_gain)
    _finite("filter noise", filter_v2hz)
    _finite("source resistance", rs, 1e-30)
    _finite("temperature", t0, 1e-30)

    # Take the source's noise at one front end output, both sidebands
    gain = 10.0 ** (cg_db / 20.0)
    source = 2.0 * gain ** 2 * BOLTZMANN * t0 * rs

    # Add up the noise at the filter output
    wanted_source = wanted_gain ** 2 * source / 2.0
    if not wanted_source > 0.0:
        raise MeasurementError(f"no source noise reaches the filter output at a wanted gain of {wanted_gain}")
    image_source = image_gain ** 2 * source / 2.0
    front_end = (wanted_gain ** 2 + image_gain ** 2) / 2.0 * (f_fe - 1.0) * source
    return (wanted_source + image_source + front_end + filter_v2hz) / wanted_source


def nf_db(factor):
    """Noise figure in dB of a noise factor."""
    _finite("noise factor", factor, 1.0)
    return 10.0 * math.log10(factor)


def shares(contributions, total):
    """Fraction of total noise per device, largest first, as (name, fraction) pairs."""
    if not contributions:
        raise MeasurementError("no noise contributions given")
    _finite("total noise", total, 1e-300)
    for name, value in contributions.items():
        _finite(f"noise of {name}", value)
    # catch densities in V/sqrt(Hz) mixed with V^2/Hz
    if sum(contributions.values()) > 1.01 * total:
        raise MeasurementError("contributions add up to more than the total")
    fractions = [(name, value / total) for name, value in contributions.items()]
    return sorted(fractions, key=lambda pair: pair[1], reverse=True)


def _assignments(text):
    """Every 'name = value' line of a noise print, in order, as (name, value)."""
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise MeasurementError(f"line {number}: cannot read {field!r} for {name}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"line {number}: {name} is {value}")
        entries.append((name, value))
    return entries


def parse_noise_print(text):
    """Parse 'name = value' lines of an ngspice noise1 'print all' into a dict."""
    values = {}
    for name, value in _assignments(text):
        if name in values:
            raise MeasurementError(f"{name} printed twice")
        values[name] = value
    if not values:
        raise MeasurementError("no 'name = value' lines in noise print")
    return values


def device_totals(text, tolerance=0.02):
    """Each device's total output noise from a noise1 'print all', keyed by instance path.

    Models print their mechanisms under the device's name plus a suffix (PSP103 prints some
    twice), so only names that extend no other name are totals. The totals must add up to
    onoise_spectrum within the tolerance.
    """
    entries = _assignments(text)
    spectrum = [value for name, value in entries if name == "onoise_spectrum"]
    if len(spectrum) != 1 or spectrum[0] <= 0:
        raise MeasurementError("no single positive onoise_spectrum in noise print")
    names = {name for name, _ in entries if name.startswith("onoise_") and not name.endswith("_spectrum")}
    totals = {}
    for name, value in entries:
        if name not in names or any(other != name and name.startswith(other + "_") for other in names):
            continue
        path = name[len("onoise_"):]
        path = path[2:] if len(path) > 2 and path[1] == "." else path
        if path in totals:
            raise MeasurementError(f"device {path} printed twice")
        totals[path] = value
    if abs(sum(totals.values()) / spectrum[0] - 1.0) > tolerance:
        raise MeasurementError("device totals do not add up to onoise_spectrum")
    return totals
