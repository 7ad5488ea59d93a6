"""Model parameter fit tests"""
import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.model_fit import (VSAT_RANGE, bandpass, bandpass_gain, fit_vsat, gain_error_db, input_series, lo_wave,
                            mixing_coefficient, pole_gain, pole_hz, steering_slope, tanh_gain)
from model import characterise
from test_tone import write_wrdata


def test_tanh_gain_small_and_large():
    # cubic term: 1 - A^2 / (4 vsat^2) for a small sine
    assert tanh_gain(0.01, 0.1) == pytest.approx(1 - 0.01 / 4, abs=2e-5)
    # hard limit: fundamental 4 vsat / pi
    assert tanh_gain(100.0, 0.1) == pytest.approx(4 * 0.1 / (math.pi * 100.0), rel=1e-3)


@pytest.mark.parametrize("vsat", [0.05, 0.4, 2.0])
def test_fit_vsat_round_trip(vsat):
    ratio = tanh_gain(0.2, vsat) / tanh_gain(0.03, vsat)
    assert fit_vsat(0.03, 0.2, ratio) == pytest.approx(vsat, rel=1e-6)


def test_fit_vsat_without_compression_takes_the_range_end():
    assert fit_vsat(0.03, 0.2, 1.0) == VSAT_RANGE[1]
    assert fit_vsat(0.03, 0.2, 1.01) == VSAT_RANGE[1]


@pytest.mark.parametrize("args", [
    (0.2, 0.03, 0.9),
    (0.03, 0.03, 0.9),
    (0.03, 0.2, 0.0),
    (0.03, 0.2, float("nan")),
    (0.03, 0.2, 1e-6),
])
def test_fit_vsat_refuses_bad_input(args):
    with pytest.raises(MeasurementError):
        fit_vsat(*args)


def test_square_lo_mixes_at_two_over_pi():
    _, wave = lo_wave(1.2, 1 / 2.4e9, 1e-15, 0.0)
    assert mixing_coefficient(wave, 1e-3) == pytest.approx(2 / math.pi, rel=1e-3)


def test_linear_lo_mixes_at_half_its_amplitude():
    angle = 2 * math.pi * np.arange(1000) / 1000
    assert mixing_coefficient(0.01 * np.cos(angle + 0.7), 1.0) == pytest.approx(0.005, rel=1e-4)


def test_slow_edges_and_lag_lower_the_coefficient():
    _, sharp = lo_wave(1.2, 1 / 2.4e9, 10e-12, 0.0)
    _, slow = lo_wave(1.2, 1 / 2.4e9, 150e-12, 30e-12)
    assert mixing_coefficient(slow, 0.5) < mixing_coefficient(sharp, 0.5) < 2 / math.pi


@pytest.mark.parametrize("args", [(1.2, 1e-9, 0.6e-9, 0.0), (0.0, 1e-9, 1e-11, 0.0),
                                  (1.2, 1e-9, 1e-11, -1e-12)])
def test_lo_wave_refuses_bad_timing(args):
    with pytest.raises(MeasurementError):
        lo_wave(*args)


def test_mixing_coefficient_refuses_bad_input():
    with pytest.raises(MeasurementError):
        mixing_coefficient([1.0, -1.0], 0.1)
    with pytest.raises(MeasurementError):
        mixing_coefficient(np.ones(32), 0.0)


def test_pole_from_one_point():
    freq, pole = 20e6, 300e6
    value = 400 / (1 + 1j * freq / pole)
    assert pole_hz(freq, value.real, value.imag) == pytest.approx(pole, rel=1e-9)
    assert pole_gain(pole, pole) == pytest.approx(1 / math.sqrt(2))
    with pytest.raises(MeasurementError):
        pole_hz(freq, value.real, -value.imag)
    with pytest.raises(MeasurementError):
        pole_hz(freq, -value.real, value.imag)


def test_input_series_round_trip():
    freqs = [2.40e9, 2.44e9, 2.48e9]
    values = [complex(49.0, 2 * math.pi * f * 7.4e-9 - 1 / (2 * math.pi * f * 0.575e-12)) for f in freqs]
    resistance, inductance, capacitance = input_series(freqs, values)
    assert resistance == pytest.approx(49.0)
    assert inductance == pytest.approx(7.4e-9, rel=1e-9)
    assert capacitance == pytest.approx(0.575e-12, rel=1e-9)


def test_input_series_refuses_bad_input():
    freqs = [2.40e9, 2.44e9, 2.48e9]
    # a falling reactance is no series resonator
    with pytest.raises(MeasurementError):
        input_series(freqs, [complex(50, 4), complex(50, 0), complex(50, -4)])
    with pytest.raises(MeasurementError):
        input_series(freqs[:2], [complex(50, -4), complex(50, 4)])
    with pytest.raises(MeasurementError):
        input_series(freqs[::-1], [complex(50, -4), complex(50, 0), complex(50, 4)])


def test_steering_slope_of_a_tanh():
    difference = np.round(np.arange(-1, 1.0001, 0.05), 6)
    expected = 0.3 * math.tanh(0.78 / 0.3)
    assert steering_slope(difference, 2 * np.tanh(difference / 0.3), 0.78) == pytest.approx(
        expected, rel=0.01)
    # a quad wired the other way round steers with the opposite sign and the same scale
    assert steering_slope(difference, -2 * np.tanh(difference / 0.3), 0.78) == pytest.approx(
        expected, rel=0.01)


def test_steering_slope_refuses_bad_sweeps():
    difference = np.round(np.arange(-1, 1.0001, 0.05), 6)
    with pytest.raises(MeasurementError):
        steering_slope(difference, np.tanh(difference / 0.3), 1.5)
    with pytest.raises(MeasurementError):
        steering_slope(difference, np.cos(difference), 0.78)
    with pytest.raises(MeasurementError):
        steering_slope(difference[::-1], np.tanh(difference / 0.3), 0.78)
    garbled = np.tanh(difference / 0.3)
    garbled[3] = float("nan")
    with pytest.raises(MeasurementError):
        steering_slope(difference, garbled, 0.78)


def test_gain_error_picks_the_worst_output_in_either_order():
    assert gain_error_db({"i": 27.5, "q": 27.1}, {"i": 27.4, "q": 27.4}) == pytest.approx(0.3)
    assert gain_error_db({"i": 27.1, "q": 27.5}, {"i": 27.4, "q": 27.4}) == pytest.approx(0.3)
    assert gain_error_db({"i": 26.0, "q": 27.4}, {"i": 27.0, "q": 27.4}) == pytest.approx(1.0)


def test_gain_error_refuses_mismatched_outputs():
    with pytest.raises(MeasurementError):
        gain_error_db({"i": 27.5}, {"i": 27.4, "q": 27.4})
    with pytest.raises(MeasurementError):
        gain_error_db({"i": float("nan"), "q": 27.0}, {"i": 27.4, "q": 27.4})


@pytest.mark.parametrize("centre, quality", [(2.44e9, 3.0), (2.47e9, 1.2), (2.41e9, 8.0)])
def test_bandpass_round_trip(centre, quality):
    freqs = [2.40e9, 2.44e9, 2.48e9]
    magnitudes = [10.4 * bandpass_gain(freq, centre, quality) for freq in freqs]
    peak, fitted_centre, fitted_quality = bandpass(freqs, magnitudes)
    assert peak == pytest.approx(10.4, rel=1e-6)
    assert fitted_centre == pytest.approx(centre, rel=1e-6)
    assert fitted_quality == pytest.approx(quality, rel=1e-6)


def test_bandpass_gain_halves_power_at_the_band_edge():
    centre, quality = 2.44e9, 3.0
    upper = centre * (1 / (2 * quality) + math.sqrt(1 + 1 / (4 * quality ** 2)))
    assert bandpass_gain(upper, centre, quality) == pytest.approx(1 / math.sqrt(2))


def test_bandpass_refuses_a_dip():
    with pytest.raises(MeasurementError):
        bandpass([2.40e9, 2.44e9, 2.48e9], [10.0, 9.0, 10.0])
    with pytest.raises(MeasurementError):
        bandpass([2.40e9, 2.44e9, 2.48e9], [10.0, float("nan"), 10.0])
    with pytest.raises(MeasurementError):
        bandpass([2.40e9, 2.44e9], [10.0, 10.0])


def lna_run(folder, end=12e-9):
    """The block runs' LNA transient: 10 mV then 50 mV on the pin, 12 dB then 11 dB to the gate."""
    time = np.arange(0.0, end + 1e-15, 5e-12)
    carrier = np.cos(2 * np.pi * 2.44e9 * time)
    pin = np.where(time <= 6.1e-9, 0.01, 0.05) * carrier
    gate = np.where(time <= 6.1e-9, 10 ** (12 / 20), 10 ** (11 / 20)) * pin
    write_wrdata(folder / "blocks_lna.txt", np.column_stack([time, pin, time, gate]))
    (folder / "blocks_stop.txt").write_text("tstop 12e-9\n")


def test_lna_compression_known_answer(tmp_path):
    lna_run(tmp_path)
    small, large, ratio = characterise.lna_compression(tmp_path)
    print(f"LNA run: pin {small * 1e3:.3f} and {large * 1e3:.3f} mV, {20 * math.log10(ratio):.4f} dB")
    assert small == pytest.approx(0.01, rel=1e-3)
    assert large == pytest.approx(0.05, rel=1e-3)
    assert 20 * math.log10(ratio) == pytest.approx(-1.0, abs=1e-3)


def test_lna_run_short_of_its_stop_time_fails(tmp_path):
    # 11.995 ns passes the schedule's own check of its last level
    lna_run(tmp_path, end=11.995e-9)
    with pytest.raises(MeasurementError, match="ends at 11.9950 ns, the transient stops at 12.0000 ns"):
        characterise.lna_compression(tmp_path)


@pytest.mark.parametrize("text", [None, "tstop 12n\n", "tstop 12e-9\ntstop 12e-9\n"])
def test_lna_run_without_a_stop_time_fails(tmp_path, text):
    lna_run(tmp_path)
    stop = tmp_path / "blocks_stop.txt"
    if text is None:
        stop.unlink()
    else:
        stop.write_text(text)
    with pytest.raises(MeasurementError, match="blocks_stop.txt"):
        characterise.lna_compression(tmp_path)
