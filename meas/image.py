"""Image rejection from I and Q tones"""
import math
from typing import NamedTuple

from meas import MeasurementError
from meas.tone import fit_tone, wrap_deg

IRR_CAP_DB = 99.9


class ImageResult(NamedTuple):
    irr_db: float
    gain_error_db: float
    phase_error_deg: float
    q_leads: bool


def image_rejection(amp_i, phase_i_deg, amp_q, phase_q_deg):
    """Image rejection ratio of an I/Q pair for the wanted tone at LO+IF.

    IFQ must lead IFI by 90 degrees. The phase error is taken from the nearest
    quadrature, so swapping I and Q flips its sign and keeps the rejection.
    Perfect balance is reported as IRR_CAP_DB (99.9 dB) rather than inf.
    """
    values = (amp_i, phase_i_deg, amp_q, phase_q_deg)
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"non-finite tone: {values}")
    if amp_i <= 0 or amp_q <= 0:
        raise MeasurementError(f"amplitudes must be positive: I {amp_i}, Q {amp_q}")

    delta = wrap_deg(phase_q_deg - phase_i_deg)
    q_leads = delta > 0
    phase_error = delta - 90.0 if q_leads else delta + 90.0

    ratio = amp_q / amp_i
    cosine = math.cos(math.radians(phase_error))
    wanted = 1.0 + 2.0 * ratio * cosine + ratio * ratio
    image = 1.0 - 2.0 * ratio * cosine + ratio * ratio
    if image <= wanted * 10.0 ** (-IRR_CAP_DB / 10.0):
        irr_db = IRR_CAP_DB
    else:
        irr_db = 10.0 * math.log10(wanted / image)
    return ImageResult(irr_db, 20.0 * math.log10(ratio), phase_error, q_leads)


def image_rejection_from_waveforms(t, i, q, freq, periods):
    """Fit the IF tone on I and Q over the last periods and return the image rejection."""
    tone_i = fit_tone(t, i, freq, periods)
    tone_q = fit_tone(t, q, freq, periods)
    return image_rejection(tone_i.amplitude, tone_i.phase_deg,
                           tone_q.amplitude, tone_q.phase_deg)


def quadrature_ok(result, tolerance_deg=5):
    """True when Q leads I and the phase error is within tolerance_deg."""
    return bool(result.q_leads) and abs(result.phase_error_deg) <= tolerance_deg
