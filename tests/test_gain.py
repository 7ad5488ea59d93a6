"""Conversion gain tests"""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches.noise_post import conversion_gains
from meas import MeasurementError
from meas.gain import (available_source_amplitude, conversion_gain_db, dbm_to_emf_amplitude,
                       emf_amplitude_to_dbm, lower_of, voltage_gain_db)
from test_p1db_post import run_post
from test_tone import write_wrdata

CASES = Path(__file__).parent / "cases"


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


# Post scripts on synthetic IF records: -40 dBm available is sqrt(1e-5) V peak across the match
SOURCE_V = math.sqrt(1e-5)
GAIN_DB = 26.0


def if_outputs(time, if_hz, amplitude, phase_q_deg=91.0):
    """IFIP, IFIN, IFQP and IFQN with IFQ leading IFI, about a common level that carries 1 mV of IF."""
    angle = 2 * np.pi * if_hz * time
    i = amplitude * np.cos(angle)
    q = amplitude * np.cos(angle + np.radians(phase_q_deg))
    level = 0.8 + 1e-3 * np.sin(angle)
    return [level + i / 2, level - i / 2, level + q / 2, level - q / 2]


def write_if_record(path, time, columns):
    write_wrdata(path, np.column_stack([value for column in columns for value in (time, column)]))


def gain_run(folder, if_hz=20e6, end=125e-9, stop_case="gain.txt"):
    """A gain testbench run, 26 dB in I and Q with Q 91 degrees ahead, its record ending at end."""
    time = np.arange(0.0, end + 1e-15, 20e-12 if if_hz > 10e6 else 50e-12)
    write_if_record(folder / "gain_if.txt", time, if_outputs(time, if_hz, SOURCE_V * 10 ** (GAIN_DB / 20)))
    shutil.copyfile(CASES / "gain_dc.txt", folder / "gain_dc.txt")
    if stop_case:
        shutil.copyfile(CASES / "stop" / stop_case, folder / "gain_stop.txt")


def run_gain_post(folder, if_hz=20e6):
    periods = "2" if if_hz > 10e6 else "1"
    code, figures = run_post(folder, "gain_post.py", ["--if-hz", f"{if_hz:g}", "--prf-dbm", "-40",
                                                      "--lna-ratio", "40", "--periods", periods])
    print(f"gain_post: exit {code}, {figures}")
    return code, figures


@pytest.mark.parametrize("if_hz, end, stop_case", [(20e6, 125e-9, "gain.txt"), (2e6, 525e-9, "gain2m.txt")])
def test_gain_post_known_answer(tmp_path, if_hz, end, stop_case):
    gain_run(tmp_path, if_hz, end, stop_case)
    code, figures = run_gain_post(tmp_path, if_hz)
    assert code == 0
    assert figures["cg_db"] == pytest.approx(26.0, abs=0.01)
    assert figures["quad_phase_deg"] == pytest.approx(91.0, abs=0.01)
    assert figures["irr_db"] == pytest.approx(20 * math.log10(1 / math.tan(math.radians(0.5))), abs=0.01)
    assert figures["m1_bias_ratio"] == pytest.approx(1.0)
    assert figures["follower_ua_max"] == pytest.approx(251.0)
    assert figures["follower_ua_min"] == pytest.approx(249.0)
    assert figures["rf_pair_ma"] == pytest.approx(5.8)
    assert figures["if_cm_drift_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("name, line, reason", [
    ("followers", None, "gain_dc.txt: missing followers"),
    ("rf_pair", None, "gain_dc.txt: missing rf_pair"),
    ("followers", "followers 0.00025 0.000251 0.000249\n", "four follower currents"),
    ("rf_pair", "rf_pair 0.0058 0.0058\n", "one RF pair current"),
])
def test_gain_post_refuses_missing_bias_currents(tmp_path, capsys, name, line, reason):
    gain_run(tmp_path)
    record = tmp_path / "gain_dc.txt"
    kept = [entry for entry in record.read_text().splitlines(keepends=True) if not entry.startswith(name + " ")]
    record.write_text("".join(kept) + (line or ""))
    code, figures = run_gain_post(tmp_path)
    assert code != 0
    assert not figures
    assert reason in capsys.readouterr().out


@pytest.mark.parametrize("if_hz, end, stop_case, reason", [
    (20e6, 110e-9, "gain.txt", "the record ends at 110.0000 ns, the transient stops at 125.0000 ns"),
    (20e6, 125e-9, None, "gain_stop.txt: no such record"),
    (2e6, 525e-9, "gain2m_cut.txt", "before resampling, the record ends at 371.3200 ns"),
])
def test_gain_post_refuses_a_run_short_of_its_stop_time(tmp_path, capsys, if_hz, end, stop_case, reason):
    # 110 ns of 20 MHz still holds the two IF periods that the fit takes
    gain_run(tmp_path, if_hz, end, stop_case)
    code, figures = run_gain_post(tmp_path, if_hz)
    assert code != 0
    assert not figures
    assert reason in capsys.readouterr().out


def test_gain_post_refuses_a_garbled_stop_time(tmp_path, capsys):
    gain_run(tmp_path)
    (tmp_path / "gain_stop.txt").write_text("tstop 125n\n")
    code, figures = run_gain_post(tmp_path)
    assert code != 0
    assert not figures
    assert "gain_stop.txt:1: cannot read 'tstop 125n'" in capsys.readouterr().out


def core_run(folder, end=65e-9):
    """A core run from 14 ns at 40 MHz, 6 dB from a 20 mV gate tone, its record ending at end."""
    time = np.arange(14e-9, end + 1e-15, 5e-12)
    gate = 0.02 * np.cos(2 * np.pi * 2.44e9 * time)
    write_if_record(folder / "core_if.txt", time, if_outputs(time, 40e6, 0.02 * 10 ** (6 / 20)) + [gate])
    (folder / "core_stop.txt").write_text("tstop 65e-9\n")


def test_core_post_known_answer(tmp_path):
    core_run(tmp_path)
    code, figures = run_post(tmp_path, "core_post.py", ["--if-hz", "40e6"])
    print(f"core_post: exit {code}, {figures}")
    assert code == 0
    assert figures["core_cg_db"] == pytest.approx(6.0, abs=0.01)


def test_core_post_refuses_a_run_short_of_its_stop_time(tmp_path, capsys):
    # 64.5 ns still holds two IF periods after 14 ns
    core_run(tmp_path, end=64.5e-9)
    code, figures = run_post(tmp_path, "core_post.py", ["--if-hz", "40e6"])
    assert code != 0
    assert not figures
    assert "the record ends at 64.5000 ns, the transient stops at 65.0000 ns" in capsys.readouterr().out


def noise_run(folder, end=180e-9):
    time = np.arange(0.0, end + 1e-15, 20e-12)
    amplitude = SOURCE_V * 10 ** (GAIN_DB / 20)
    write_if_record(folder / "noise_if_tone.txt", time, if_outputs(time, 20e6, amplitude))
    (folder / "noise_stop.txt").write_text("tstop 180e-9\n")


def test_noise_conversion_gains_known_answer(tmp_path):
    noise_run(tmp_path)
    gains = conversion_gains(tmp_path, -40.0, 20e6)
    print(f"noise bench conversion gains: {gains}")
    assert gains == {"i": pytest.approx(26.0, abs=0.01), "q": pytest.approx(26.0, abs=0.01)}


def test_noise_conversion_gains_refuse_a_short_run(tmp_path):
    noise_run(tmp_path, end=110e-9)
    with pytest.raises(MeasurementError, match="ends at 110.0000 ns, the transient stops at 180.0000 ns"):
        conversion_gains(tmp_path, -40.0, 20e6)
    (tmp_path / "noise_stop.txt").unlink()
    with pytest.raises(MeasurementError, match="noise_stop.txt"):
        conversion_gains(tmp_path, -40.0, 20e6)


@pytest.mark.parametrize("levels, code_ok", [("0.352 0.349 0.351 0.350", True), ("0.350 0.351 0.349 0.352", True),
                                             ("0.350 0.351 0.349", False)])
def test_gain_post_receiver_levels(tmp_path, levels, code_ok):
    gain_run(tmp_path)
    (tmp_path / "rx_dc.txt").write_text(f"power_mw 28.3\nvif {levels}\n")
    code, figures = run_post(tmp_path, "gain_post.py", ["--if-hz", "20e6", "--prf-dbm", "-40", "--periods", "2",
                                                        "--levels", "rx_dc.txt"])
    assert (code == 0) == code_ok
    if code_ok:
        assert figures["vif_lo_v"] == pytest.approx(0.349)
        assert figures["vif_hi_v"] == pytest.approx(0.352)
        assert figures["power_mw"] == pytest.approx(28.3)
        assert figures["cg_db"] == pytest.approx(26.0, abs=0.01)
        assert "m1_bias_ratio" not in figures
