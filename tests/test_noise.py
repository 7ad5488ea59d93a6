"""Noise figure tests"""
import math
from pathlib import Path

import pytest

from meas import MeasurementError
from meas.noise import (BOLTZMANN, device_totals, dsb_noise_factor, nf_db, parse_noise_print, rf_factor,
                        shares)

CASES = Path(__file__).parent / "cases"

# IF noise that adds exactly 0.5 to F at 20 dB gain into 50 ohm
HALF = 0.5 * 2 * 100 * BOLTZMANN * 290.0 * 50.0


def test_known_noise_figure():
    factor = dsb_noise_factor(1.5, HALF, 20.0)
    assert factor == pytest.approx(2.0)
    assert nf_db(factor) == pytest.approx(3.0103, abs=1e-4)


def test_if_noise_scaling():
    assert dsb_noise_factor(1.5, 2 * HALF, 20.0) == pytest.approx(2.5)
    assert nf_db(dsb_noise_factor(1.5, 2 * HALF, 20.0)) == pytest.approx(3.9794, abs=1e-4)
    assert dsb_noise_factor(1.5, HALF, 20.0 - 20 * math.log10(2)) == pytest.approx(3.5)
    assert dsb_noise_factor(1.5, HALF, 20.0, rs=100.0) == pytest.approx(1.75)
    assert dsb_noise_factor(1.5, 0.0, 20.0) == pytest.approx(1.5)


def test_rf_factor():
    assert rf_factor(3.0e-18, 1.5e-18) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        rf_factor(1.5e-18, 3.0e-18)


@pytest.mark.parametrize("call", [
    lambda: rf_factor(-1e-18, 1e-18),
    lambda: rf_factor(1e-18, 0.0),
    lambda: rf_factor(float("nan"), 1e-18),
    lambda: dsb_noise_factor(1.5, -HALF, 20.0),
    lambda: dsb_noise_factor(float("nan"), HALF, 20.0),
    lambda: dsb_noise_factor(1.5, HALF, float("nan")),
    lambda: dsb_noise_factor(0.5, HALF, 20.0),
    lambda: dsb_noise_factor(1.5, HALF, 20.0, rs=0.0),
    lambda: nf_db(0.0),
    lambda: nf_db(float("nan")),
    lambda: shares({}, 1e-16),
    lambda: shares({"rl1": -1e-17}, 1e-16),
    lambda: shares({"rl1": float("nan")}, 1e-16),
    lambda: shares({"rl1": 1e-17}, 0.0),
    lambda: shares({"rl1": 2e-8, "rl2": 1e-8}, 4e-16),
])
def test_bad_inputs_fail(call):
    with pytest.raises(MeasurementError):
        call()


def test_shares_sorted_in_both_orders():
    total = 4e-16
    expected = [("rl1", 0.625), ("rl2", 0.25), ("mn1", 0.125)]
    forward = shares({"rl1": 2.5e-16, "rl2": 1e-16, "mn1": 5e-17}, total)
    backward = shares({"mn1": 5e-17, "rl2": 1e-16, "rl1": 2.5e-16}, total)
    for result in (forward, backward):
        assert [name for name, _ in result] == [name for name, _ in expected]
        assert [value for _, value in result] == pytest.approx([value for _, value in expected])


def test_parse_noise_print():
    values = parse_noise_print((CASES / "noise_print.txt").read_text())
    assert values == {
        "onoise_spectrum": 4e-16,
        "inoise_spectrum": 1e-18,
        "onoise_r.xdut.rl1": 2.5e-16,
        "onoise_r.xdut.rl2": 1e-16,
        "onoise_m.xdut.mn1": 5e-17,
    }
    devices = {name: value for name, value in values.items() if not name.endswith("_spectrum")}
    name, fraction = shares(devices, values["onoise_spectrum"])[0]
    assert name == "onoise_r.xdut.rl1"
    assert fraction == pytest.approx(0.625)


def test_parse_noise_print_failures():
    with pytest.raises(MeasurementError):
        parse_noise_print("")
    with pytest.raises(MeasurementError):
        parse_noise_print("Index   frequency       onoise_spectrum\n0\t2.000000e+06\t4.0e-16\n")
    with pytest.raises(MeasurementError):
        parse_noise_print("onoise_spectrum = 4.0e-1x6\n")
    with pytest.raises(MeasurementError):
        parse_noise_print("onoise_spectrum = nan\n")
    with pytest.raises(MeasurementError):
        parse_noise_print("onoise_spectrum = 4e-16\nonoise_spectrum = 5e-16\n")


def test_device_totals_skip_mechanisms_and_repeats():
    totals = device_totals((CASES / "noise_psp_print.txt").read_text())
    assert totals == {"xdut.xm1.nsg13_lv_nmos": 3e-22, "xdut.xlg.rcoil": 1e-22, "rsrc": 6e-22}


def test_device_totals_must_add_up():
    text = (CASES / "noise_psp_print.txt").read_text().replace("onoise_rsrc = 6.0e-22", "onoise_rsrc = 3.0e-22")
    with pytest.raises(MeasurementError, match="add up"):
        device_totals(text)


@pytest.mark.parametrize("text", ["", "onoise_rsrc = 1e-21\n", "onoise_spectrum = 1e-21\nonoise_rsrc = 1e-2x\n",
                                  "onoise_spectrum = 1e-21\nonoise_r.a = 5e-22\nonoise_m.a = 5e-22\n"])
def test_device_totals_refuse_garbled_prints(text):
    with pytest.raises(MeasurementError):
        device_totals(text)
