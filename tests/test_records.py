"""Level record tests"""
from pathlib import Path

import pytest

from meas import MeasurementError
from meas.records import read_levels, read_stop

CASES = Path(__file__).parent / "cases" / "stop"


def write(tmp_path, text):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    return path


def test_reads_each_line(tmp_path):
    path = write(tmp_path, "power_mw 14.6\nvif 0.35 0.36 0.34 0.35\n")
    levels = read_levels(path, ["power_mw", "vif"])
    assert levels["power_mw"] == [14.6]
    assert levels["vif"] == [0.35, 0.36, 0.34, 0.35]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_levels(tmp_path / "absent.txt", ["vif"])


def test_missing_name_fails(tmp_path):
    with pytest.raises(MeasurementError, match="vif"):
        read_levels(write(tmp_path, "power_mw 14.6\n"), ["power_mw", "vif"])


@pytest.mark.parametrize("text", ["vif 0.35 abc\n", "vif\n", "vif 1\nvif 2\n", "vif nan\n"])
def test_garbled_line_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_levels(write(tmp_path, text), ["vif"])


def test_gain_levels_case_holds_the_bias_currents():
    print("reading the gain testbench's DC level case")
    levels = read_levels(Path(__file__).parent / "cases" / "gain_dc.txt",
                         ["power_mw", "m1", "followers", "rf_pair"])
    assert len(levels["followers"]) == 4
    assert levels["rf_pair"] == [0.0058]


def test_stop_time_known_answers():
    print("reading the stop files of the gain and gain2m testbenches")
    assert read_stop(CASES / "gain.txt") == 125e-9
    assert read_stop(CASES / "gain2m.txt") == 525e-9


def test_resampled_run_that_ended_early_fails():
    with pytest.raises(MeasurementError, match="before resampling, the record ends at 371.3200 ns"):
        read_stop(CASES / "gain2m_cut.txt")


def test_missing_stop_time_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such record"):
        read_stop(tmp_path / "gain_stop.txt")


@pytest.mark.parametrize("text", [
    "",
    "tstop\n",
    "tstop 125n\n",
    "tstop abc\n",
    "tstop nan\n",
    "tstop 0\n",
    "tstop -125e-9\n",
    "tstop 125e-9 125e-9\n",
    "tstop 125e-9\ntstop 125e-9\n",
    "tstop 125e-9\nwindow 25e-9\n",
    "tran_end 125e-9\n",
    "tstop 125e-9\ntran_end\n",
])
def test_garbled_stop_time_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_stop(write(tmp_path, text))
