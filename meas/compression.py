"""Input-referred 1 dB compression point"""
import numpy as np

from meas import MeasurementError, gain, tone


def input_p1db(pin_dbm, gain_db, reference_steps=2):
    """Input power where the gain first falls 1 dB below its small-signal value.

    Returns (p1db_dbm, compression at the last step in dB). The result is only
    interpolated between measured steps, never extrapolated.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.ndim != 1 or pin.shape != gain.shape:
        raise MeasurementError(f"{pin.size} input steps but {gain.size} gains")
    if pin.size < 3:
        raise MeasurementError(f"only {pin.size} steps, at least 3 needed")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain))):
        raise MeasurementError("NaN or inf in sweep")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("input steps are not increasing")
    if not 1 <= reference_steps < pin.size:
        raise MeasurementError(f"reference_steps {reference_steps} out of range")

    # find the first step compressed by 1 dB
    compression = gain[:reference_steps].mean() - gain
    crossed = np.nonzero(compression[1:] >= 1.0)[0]
    if crossed.size == 0:
        raise MeasurementError(
            f"gain never drops by 1 dB (at most {compression.max():.2f} dB)")
    step = crossed[0] + 1

    # interpolate to exactly 1 dB
    before, after = compression[step - 1], compression[step]
    fraction = (1.0 - before) / (after - before)
    p1db = pin[step - 1] + fraction * (pin[step] - pin[step - 1])
    return float(p1db), float(compression[-1])


def step_gains(time, signal, levels_dbm, step_ends, if_hz):
    """Conversion gain in dB at each step of a stepped-level transient.

    Each step is fitted over its last IF period before its end; levels are available source powers.
    """
    if len(levels_dbm) != len(step_ends) or not levels_dbm:
        raise MeasurementError(f"{len(levels_dbm)} levels but {len(step_ends)} step ends")
    time = np.asarray(time, dtype=float)
    if time.size == 0 or time[-1] < step_ends[-1] * 0.999:
        raise MeasurementError("the transient stops before its last step")
    gains = []
    for level, end in zip(levels_dbm, step_ends):
        inside = time <= end * (1 + 1e-9)
        fit = tone.fit_tone(time[inside], np.asarray(signal)[inside], if_hz, periods=1)
        gains.append(gain.conversion_gain_db(fit.amplitude, gain.dbm_to_emf_amplitude(level)))
    return gains
