"""Held tuning level and filter figure readers of the channel filter's command testbenches"""
import pytest

from benches.filter_held import filter_figures
from benches.filter_runs import held_level
from meas import MeasurementError

NOISE = """Circuit: made-up filter noise print

No. of Data Rows : 1
onoise_spectrum = 4.000000e-16
inoise_spectrum = 1.000000e-18
onoise_m.xf.xi.xm1 = 3.000000e-16
onoise_m.xbufip.xmf = 1.000000e-16
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_held_level_reads_a_settled_loop(tmp_path):
    print("held_level: 0.7235 V after 0.21 mV of drift")
    write(tmp_path, "tuning_held.txt", "held 0.7235 0.21\n")
    assert held_level(tmp_path) == pytest.approx(0.7235)


@pytest.mark.parametrize("text", ["held 0.7235 1.2\n", "held 0.7235 -1\n", "held 1.9 0.1\n",
                                  "held -1 0\n", "held 0.72\n", "level 0.72 0.1\n", "held 0.7x 0.1\n", ""])
def test_held_level_refuses_unsettled_or_garbled(tmp_path, text):
    print(f"held_level: refusing {text!r}")
    write(tmp_path, "tuning_held.txt", text)
    with pytest.raises(MeasurementError):
        held_level(tmp_path)


def test_held_level_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasurementError):
        held_level(tmp_path)


def test_filter_figures_keep_only_the_filters_devices(tmp_path):
    print("filter_figures: the follower's share is the front end's")
    write(tmp_path, "filter_gains.txt", "gains 2.8 0.001\n")
    write(tmp_path, "filter_noise.txt", NOISE)
    wanted, image, own = filter_figures(tmp_path)
    assert (wanted, image) == (2.8, 0.001)
    assert own == pytest.approx(3e-16, rel=1e-6)


@pytest.mark.parametrize("gains", ["gains 2.8\n", "gain 2.8 0.1\n", "gains two 0.1\n"])
def test_filter_figures_refuse_garbled_gains(tmp_path, gains):
    write(tmp_path, "filter_gains.txt", gains)
    write(tmp_path, "filter_noise.txt", NOISE)
    with pytest.raises(MeasurementError):
        filter_figures(tmp_path)


def test_filter_figures_refuse_a_missing_record(tmp_path):
    write(tmp_path, "filter_gains.txt", "gains 2.8 0.001\n")
    with pytest.raises((MeasurementError, FileNotFoundError)):
        filter_figures(tmp_path)
