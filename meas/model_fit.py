"""Behavioural model parameters from block runs"""
import math

import numpy as np

from meas import MeasurementError

VSAT_RANGE = (1e-3, 1e3)


def _finite(name, *values):
    for value in values:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number: {value}")


def tanh_gain(amplitude, vsat, points=1024):
    """Fundamental gain of vsat*tanh(x/vsat) for a sine of the given amplitude."""
    _finite("amplitude", amplitude, vsat)
    if amplitude <= 0 or vsat <= 0:
        raise MeasurementError(f"amplitude {amplitude} and vsat {vsat} must be positive")
    angle = 2.0 * math.pi * np.arange(points) / points
    output = vsat * np.tanh(amplitude * np.sin(angle) / vsat)
    fundamental = 2.0 * np.mean(output * np.sin(angle))
    return float(fundamental / amplitude)


def fit_vsat(small_amplitude, large_amplitude, ratio):
    """vsat whose tanh gives the large amplitude `ratio` times the small amplitude's gain.

    ratio is the linear gain at the large amplitude over that at the small one. A ratio at or above
    the tanh's gain at the largest vsat of the range returns that vsat, because the tanh cannot
    expand.
    """
    _finite("compression ratio", small_amplitude, large_amplitude, ratio)
    if not 0 < small_amplitude < large_amplitude:
        raise MeasurementError(
            f"amplitudes must rise from small to large: {small_amplitude}, {large_amplitude}")
    if ratio <= 0:
        raise MeasurementError(f"compression ratio {ratio} must be positive")

    def relative(vsat):
        return tanh_gain(large_amplitude, vsat) / tanh_gain(small_amplitude, vsat)

    # bisect on log(vsat); the relative gain rises with vsat
    low, high = (math.log(value) for value in VSAT_RANGE)
    if ratio >= relative(VSAT_RANGE[1]):
        return VSAT_RANGE[1]
    if ratio <= relative(VSAT_RANGE[0]):
        raise MeasurementError(f"compression ratio {ratio:.4g} beyond a hard limiter")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if relative(math.exp(middle)) < ratio:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def lo_wave(vdd, period, edge, tau, points=4096):
    """One period of the differential LO at the model's pins, from +vdd to -vdd.

    The bench drives each pin with a pulse whose edges last `edge`; the pin's capacitance behind
    the 50 ohm source adds a first-order lag `tau`.
    """
    _finite("LO timing", vdd, period, edge, tau)
    if vdd <= 0 or period <= 0 or not 0 < edge < period / 2 or tau < 0:
        raise MeasurementError(f"bad LO timing: vdd {vdd}, period {period}, edge {edge}, tau {tau}")
    time = period * np.arange(points) / points
    corners = [0.0, edge, period / 2, period / 2 + edge, period]
    wave = np.interp(time, corners, [-vdd, vdd, vdd, -vdd, -vdd])
    if tau == 0:
        return time, wave

    # settle the lag over a few periods, keep the last
    step = period / points
    decay = math.exp(-step / tau)
    state = wave[0]
    filtered = np.empty_like(wave)
    for _ in range(1 + int(10 * tau / period)):
        for index, value in enumerate(wave):
            state = value + (state - value) * decay
            filtered[index] = state
    return time, filtered


def mixing_coefficient(wave, vlo):
    """IF amplitude per unit RF amplitude when an RF tone multiplies tanh(wave/vlo).

    That is half the fundamental of the limited LO; an ideal square wave of +-1 gives 2/pi.
    """
    wave = np.asarray(wave, dtype=float)
    _finite("vlo", vlo)
    if wave.ndim != 1 or wave.size < 16 or not np.all(np.isfinite(wave)):
        raise MeasurementError("LO wave must be a finite record of at least 16 points")
    if vlo <= 0:
        raise MeasurementError(f"vlo {vlo} must be positive")
    angle = 2.0 * math.pi * np.arange(wave.size) / wave.size
    limited = np.tanh(wave / vlo)
    fundamental = 2.0 * abs(complex(np.mean(limited * np.cos(angle)),
                                    np.mean(limited * np.sin(angle))))
    return 0.5 * fundamental


def pole_hz(freq, z_real, z_imag):
    """Pole of a one-pole impedance R/(1 + j f/fp) from its value at freq."""
    _finite("impedance", freq, z_real, z_imag)
    if freq <= 0 or z_real <= 0 or z_imag >= 0:
        raise MeasurementError(
            f"impedance {z_real:.4g}{z_imag:+.4g}j at {freq:g} Hz is not a low-pass pole")
    return freq * z_real / -z_imag


def pole_gain(freq, pole):
    """Magnitude of a one-pole low-pass at freq."""
    return 1.0 / math.hypot(1.0, freq / pole)


def input_series(freqs, impedances):
    """Series resistance, inductance and capacitance of an input resonator.

    The reactance at the lowest and highest frequency sets the inductance and capacitance, and the
    resistance is the real part at the middle one.
    """
    freqs = [float(freq) for freq in freqs]
    impedances = [complex(value) for value in impedances]
    if len(freqs) != 3 or len(impedances) != 3:
        raise MeasurementError("the input fit takes exactly three frequencies")
    for value in impedances:
        _finite("impedance", value.real, value.imag)
    _finite("frequency", *freqs)
    if not 0 < freqs[0] < freqs[1] < freqs[2]:
        raise MeasurementError(f"frequencies must rise: {freqs}")

    # X = w L - 1 / (w C) at the band ends
    low, high = (2.0 * math.pi * freqs[index] for index in (0, 2))
    matrix = np.array([[low, -1.0 / low], [high, -1.0 / high]])
    inductance, elastance = np.linalg.solve(matrix, [impedances[0].imag, impedances[2].imag])
    resistance = impedances[1].real
    if inductance <= 0 or elastance <= 0 or resistance <= 0:
        raise MeasurementError(
            f"input is no series resonator: R {resistance:.4g}, L {inductance:.4g}, "
            f"1/C {elastance:.4g}")
    return float(resistance), float(inductance), float(1.0 / elastance)


def bandpass(freqs, magnitudes):
    """Peak gain, centre frequency and Q of a second-order band-pass through three magnitudes.

    1/|H|^2 = (1 + Q^2 (f/f0 - f0/f)^2) / a0^2 is linear in 1, f^2 and 1/f^2, so three points
    solve it exactly.
    """
    freqs = [float(freq) for freq in freqs]
    magnitudes = [float(value) for value in magnitudes]
    if len(freqs) != 3 or len(magnitudes) != 3:
        raise MeasurementError("the band-pass fit takes exactly three frequencies")
    _finite("band-pass point", *freqs, *magnitudes)
    if not 0 < freqs[0] < freqs[1] < freqs[2] or min(magnitudes) <= 0:
        raise MeasurementError(f"bad band-pass points: {freqs}, {magnitudes}")

    # solve in GHz to keep the matrix well scaled
    scaled = [freq / 1e9 for freq in freqs]
    matrix = np.array([[1.0, freq ** 2, freq ** -2] for freq in scaled])
    constant, rising, falling = np.linalg.solve(matrix, [value ** -2 for value in magnitudes])
    if rising <= 0 or falling <= 0:
        raise MeasurementError(f"gains {magnitudes} do not peak like a band-pass")
    spread = math.sqrt(rising * falling)
    peak = constant + 2.0 * spread
    if peak <= 0:
        raise MeasurementError(f"gains {magnitudes} give no finite peak")
    centre = math.sqrt(math.sqrt(falling / rising)) * 1e9
    return 1.0 / math.sqrt(peak), centre, math.sqrt(spread / peak)


def bandpass_gain(freq, centre, quality):
    """Magnitude of a unity-peak second-order band-pass at freq."""
    detune = freq / centre - centre / freq
    return 1.0 / math.sqrt(1.0 + (quality * detune) ** 2)


def steering_slope(difference, steering, swing):
    """Gate difference scale of a tanh that fits a quad's current steering.

    steering is the quad's differential output against the gate difference; its saturated value is
    read at +-swing and its slope at zero.
    """
    difference = np.asarray(difference, dtype=float)
    steering = np.asarray(steering, dtype=float)
    _finite("swing", swing)
    if difference.ndim != 1 or difference.shape != steering.shape or difference.size < 5:
        raise MeasurementError("steering sweep must hold at least 5 points")
    if not (np.all(np.isfinite(difference)) and np.all(np.isfinite(steering))):
        raise MeasurementError("steering sweep holds NaN or inf")
    if np.any(np.diff(difference) <= 0):
        raise MeasurementError("steering sweep is not increasing")
    if not (swing > 0 and difference[0] <= -swing and difference[-1] >= swing):
        raise MeasurementError(f"steering sweep does not reach +-{swing:.3g} V")

    # saturated value at the swing, slope from the points next to zero
    saturated = 0.5 * (np.interp(swing, difference, steering)
                       - np.interp(-swing, difference, steering))
    centre = int(np.argmin(np.abs(difference)))
    if centre == 0 or centre == difference.size - 1:
        raise MeasurementError("steering sweep does not straddle zero")
    slope = ((steering[centre + 1] - steering[centre - 1])
             / (difference[centre + 1] - difference[centre - 1]))
    if saturated * slope <= 0:
        raise MeasurementError("steering does not rise monotonically through zero")
    return float(saturated / slope)


def gain_error_db(model, transistors):
    """Largest gain difference in dB between the model and the transistors over the same outputs."""
    if not model or set(model) != set(transistors):
        raise MeasurementError(f"outputs differ: model {sorted(model)}, transistors {sorted(transistors)}")
    for name in model:
        _finite(f"gain of output {name}", model[name], transistors[name])
    return max(abs(model[name] - transistors[name]) for name in model)
