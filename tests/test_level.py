"""Settled IF level tests"""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches.level_post import final_drift, settling_time, time_mean
from meas import MeasurementError
from test_p1db_post import run_post
from test_tone import write_wrdata

CASES = Path(__file__).parent / "cases"
STOP = 350e-9
LO_HZ = 2.42e9


def common_mode(tau, kick=-20e-3, level=0.34, ripple=2e-3, stop=STOP):
    """IF common mode settling exponentially from a kick, with an LO-rate ripple on top."""
    time = np.arange(0.0, stop + 1e-15, 10e-12)
    return time, level + kick * np.exp(-time / tau) + ripple * np.sin(2 * math.pi * LO_HZ * time)


def expected_settling(tau, kick=20e-3, within=1e-3, stop=STOP, window=50e-9):
    final = kick * tau / window * (math.exp(-(stop - window) / tau) - math.exp(-stop / tau))
    return tau * math.log(kick / (within + final))


@pytest.mark.parametrize("tau", [30e-9, 60e-9])
@pytest.mark.parametrize("kick", [-20e-3, 20e-3])
def test_settling_time_of_an_exponential(tau, kick):
    time, common = common_mode(tau, kick)
    found = settling_time(time, common)
    print(f"tau {tau * 1e9:.0f} ns, kick {kick * 1e3:+.0f} mV: settles at {found * 1e9:.2f} ns")
    assert found == pytest.approx(expected_settling(tau, abs(kick)), abs=1e-9)


@pytest.mark.parametrize("kick", [-20e-3, 20e-3])
def test_final_drift_of_an_exponential(kick):
    tau = 100e-9
    time, common = common_mode(tau, kick, ripple=0.0)

    def mean(start, stop):
        return kick * tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))

    expected = mean(325e-9, 350e-9) - mean(300e-9, 325e-9)
    found = final_drift(time, common)
    print(f"kick {kick * 1e3:+.0f} mV: drift {found * 1e3:+.4f} mV, expected {expected * 1e3:+.4f} mV")
    assert found == pytest.approx(expected, rel=0.01)
    assert math.copysign(1, found) == -math.copysign(1, kick)


def test_time_mean_weighs_steps_by_their_length():
    # samples crowd on the high part of a square wave, which a plain mean of the samples would follow
    time = np.concatenate([np.linspace(0, 5e-9, 501), np.linspace(5.1e-9, 10e-9, 10)])
    values = np.where(time <= 5e-9, 1.0, 0.0)
    found = time_mean(time, values, 0.0, 10e-9)
    print(f"time mean {found:.4f}, sample mean {values.mean():.4f}")
    assert found == pytest.approx(0.505, abs=0.01)
    assert values.mean() > 0.9


def test_settled_record_reads_zero():
    time, common = common_mode(60e-9, kick=0.5e-3)
    assert settling_time(time, common) == 0.0


@pytest.mark.parametrize("time, common", [
    (np.array([]), np.array([])),
    (np.array([0.0, 1e-9]), np.array([0.3, 0.3])),
    (np.linspace(0, 350e-9, 100)[::-1], np.full(100, 0.3)),
])
def test_short_or_garbled_record_fails(time, common):
    with pytest.raises(MeasurementError):
        settling_time(time, common)


def level_run(folder, tau=60e-9, end=STOP, dc_case="level_dc.txt", stop_case="level.txt"):
    time, common = common_mode(tau, stop=end)
    write_wrdata(folder / "level_cm.txt", np.column_stack([time, common]))
    if dc_case:
        shutil.copyfile(CASES / dc_case, folder / "level_dc.txt")
    if stop_case:
        shutil.copyfile(CASES / "stop" / stop_case, folder / "level_stop.txt")


def test_level_post_known_answer(tmp_path):
    level_run(tmp_path)
    code, figures = run_post(tmp_path, "level_post.py")
    assert code == 0
    assert figures["vif_lo_v"] == pytest.approx(0.34)
    assert figures["vif_hi_v"] == pytest.approx(0.36)
    assert figures["gate_headroom_mv"] == pytest.approx(540.0)
    assert figures["power_mw"] == pytest.approx(17.7)
    assert figures["if_settle_ns"] == pytest.approx(expected_settling(60e-9) * 1e9, abs=1.0)


@pytest.mark.parametrize("change", [
    {"tau": 250e-9},
    {"end": 330e-9},
    {"dc_case": None},
    {"stop_case": None},
    {"dc_case": "gain_dc.txt"},
])
def test_level_post_refuses(tmp_path, change):
    # an IF level still settling in the final window, a cut record or a missing level must fail
    level_run(tmp_path, **change)
    code, figures = run_post(tmp_path, "level_post.py")
    assert code != 0
    assert not figures
