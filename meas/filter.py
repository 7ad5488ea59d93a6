"""Complex channel filter response and blocking"""
import math
from typing import NamedTuple

import numpy as np

from meas import MeasurementError
from meas.tone import fit_tone, read_table

MIN_POINTS = 5
GRID_TOLERANCE = 1e-9


class Response(NamedTuple):
    freq: np.ndarray
    wanted_i: np.ndarray
    wanted_q: np.ndarray
    image_i: np.ndarray
    image_q: np.ndarray


def read_run(path):
    """Read one AC run written by 'wrdata FILE OI OQ' into frequency and complex OI and OQ.

    ngspice writes frequency, real and imaginary part for each complex vector, so a row holds
    six numbers with the frequency twice.
    """
    data = read_table(path, 6)
    if data.shape[0] < MIN_POINTS:
        raise MeasurementError(f"{path}: {data.shape[0]} points, at least {MIN_POINTS} needed")
    freq = data[:, 0]
    if not np.allclose(data[:, 3], freq, rtol=GRID_TOLERANCE, atol=0.0):
        raise MeasurementError(f"{path}: the frequency columns of OI and OQ differ")
    if not freq[0] >= 0.0 or np.any(np.diff(freq) <= 0.0):
        raise MeasurementError(f"{path}: frequency is not positive and strictly increasing")
    return freq, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def read_pair(wanted_path, image_path):
    """Read the wanted run (Q leads I) and the image run (Q lags I) on one frequency grid."""
    freq, wanted_i, wanted_q = read_run(wanted_path)
    image_freq, image_i, image_q = read_run(image_path)
    if image_freq.shape != freq.shape or not np.allclose(image_freq, freq, rtol=GRID_TOLERANCE, atol=0.0):
        raise MeasurementError(f"{wanted_path} and {image_path} are not on the same frequency grid")
    return Response(freq, wanted_i, wanted_q, image_i, image_q)


def two_sided(response):
    """|H(f)| of the I output from -fmax to +fmax, the image run giving the negative side."""
    freq = response.freq
    image = np.abs(response.image_i)[::-1]
    negative = -freq[::-1]

    # Drop the image run's 0 Hz point, which repeats the wanted run's
    if freq[0] == 0.0:
        image, negative = image[:-1], negative[:-1]

    magnitude = np.concatenate([image, np.abs(response.wanted_i)])
    if not np.all(magnitude > 0.0):
        raise MeasurementError("the I output has no response at some frequency")
    return np.concatenate([negative, freq]), magnitude


def _edge(freq, power, peak, step):
    # Interpolate |H|^2, which is closer to linear in frequency at the edge than |H| or dB
    half = 0.5 * power[peak]
    index = peak
    while 0 <= index + step < freq.size:
        if power[index + step] < half:
            inner, outer = index, index + step
            fraction = (power[inner] - half) / (power[inner] - power[outer])
            return freq[inner] + fraction * (freq[outer] - freq[inner])
        index += step
    side = "upper" if step > 0 else "lower"
    raise MeasurementError(f"the {side} -3 dB edge lies outside the sweep")


def _level_db(response, freq, level_db, at_hz, dc_hz):
    lowest, highest = response.freq[0], response.freq[-1]
    distance = abs(at_hz)
    if distance > highest * (1.0 + GRID_TOLERANCE):
        raise MeasurementError(f"the sweep ends at {highest:.6g} Hz, below {distance:.6g} Hz")

    # Read 0 Hz at the sweep's first point, which must lie close enough to it
    if distance < lowest:
        if lowest > dc_hz:
            raise MeasurementError(f"the sweep starts at {lowest:.6g} Hz, above {dc_hz:.6g} Hz")
        side = response.wanted_i if at_hz >= 0.0 else response.image_i
        return 20.0 * math.log10(abs(side[0]))

    return float(np.interp(np.clip(at_hz, freq[0], freq[-1]), freq, level_db))


def _mhz_name(freq_hz):
    return f"{freq_hz / 1e6:g}".replace("-", "n").replace(".", "p")


def figures(response, channel_hz=2e6, adjacent_hz=(1e6, 3e6), alternate_hz=(0.0, 4e6), image_hz=-2e6,
            dc_hz=1e3):
    """Centre, bandwidth, gain, adjacent and alternate rejection and image rejection of a response.

    The centre is the midpoint of the -3 dB edges around the peak of |H(f)|, searched on both
    sides, so a pass band on the image side reads a negative centre. Each rejection is the gain at
    the centre over the gain at one frequency, and is named after it in MHz (rej_1m_db).
    """
    freq, magnitude = two_sided(response)
    level_db = 20.0 * np.log10(magnitude)

    # Find the -3 dB edges around the peak
    power = magnitude ** 2
    peak = int(np.argmax(power))
    lower = _edge(freq, power, peak, -1)
    upper = _edge(freq, power, peak, 1)
    centre = 0.5 * (lower + upper)
    gain_db = float(np.interp(centre, freq, level_db)) + 0.0
    result = {"centre_mhz": float(centre) / 1e6, "bw_mhz": float(upper - lower) / 1e6, "gain_db": gain_db}

    # Read the rejection at the adjacent and alternate channels
    for offset in (*adjacent_hz, *alternate_hz):
        result[f"rej_{_mhz_name(offset)}m_db"] = gain_db - _level_db(response, freq, level_db, offset, dc_hz)

    # Compare the channel with its image
    result["image_db"] = (_level_db(response, freq, level_db, channel_hz, dc_hz)
                          - _level_db(response, freq, level_db, image_hz, dc_hz))
    return result


def tone_amplitude(time, signal, wanted_hz=2e6, window_s=2e-6):
    """Amplitude of the wanted tone fitted over the last window_s of a record.

    The window must hold whole periods of the wanted tone. A window of 2 us also holds whole
    periods of blockers at 1 and 5 MHz and of their products, which then add nothing to the fit.
    """
    periods = window_s * wanted_hz
    if not (math.isfinite(periods) and periods >= 1 and abs(periods - round(periods)) < 1e-6):
        raise MeasurementError(f"a window of {window_s:g} s is not whole periods of {wanted_hz:g} Hz")
    return fit_tone(time, signal, wanted_hz, periods=int(round(periods))).amplitude


def compression(reference, blocked):
    """Drop of the wanted tone in dB with each blocker, and the largest drop, from fitted amplitudes.

    blocked maps a blocker's name to the wanted tone's amplitude with it.
    """
    if not blocked:
        raise MeasurementError("no blocked run given")
    amplitudes = {"reference": reference, **blocked}
    for name, value in amplitudes.items():
        if not (math.isfinite(value) and value > 0.0):
            raise MeasurementError(f"amplitude of the {name} run is {value}")
    drops = {name: 20.0 * math.log10(reference / value) for name, value in blocked.items()}
    return drops, max(drops.values())
