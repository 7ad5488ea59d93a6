"""Level record tests"""
import pytest

from meas import MeasurementError
from meas.records import read_levels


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
