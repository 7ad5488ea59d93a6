"""Sign-off run record tests"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from meas import MeasurementError
from meas.records import extracted_cells, read_curve, read_figures, read_values
from test_p1db_post import GAINS_EARLY, GAINS_LATE, write_record

ROOT = Path(__file__).resolve().parent.parent

VALUES = """row,where,value,unit,netlist
cg,tt,27.47,dB,schematic
cg,ss_hot,26.9,dB,schematic
model_cg,tt,27.56,dB,configured
"""

NOISE_LOG = """noise_post: fitting the IF tones
noise_post: RF-side noise factor 1.5800 over the held states
nf_i_db = 3.93
nf_db = 3.93
nf_added_lna = 0.31
nf_added_switches = 0.63
"""

# Decks and the stop file that each writes below its transient
STOP_FILES = [
    ("benches/gain.sp", "gain_stop.txt"),
    ("benches/gain2m.sp", "gain_stop.txt"),
    ("benches/core.sp", "core_stop.txt"),
    ("benches/noise.sp", "noise_stop.txt"),
    ("benches/p1db.sp", "p1db_stop.txt"),
    ("benches/level.sp", "level_stop.txt"),
    ("model/decks/blocks.sp", "blocks_stop.txt"),
    ("model/decks/core_steps.sp", "core_steps_stop.txt"),
    ("model/decks/model_gain.sp", "model_gain_stop.txt"),
]
SPICE_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

CURVE = """* input dBm, model gain I dB, model gain Q dB
-45 27.58 27.57
-40 27.56 27.50
-20 25.10 24.90
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_values_known_answer(tmp_path):
    values = read_values(write(tmp_path, "values.csv", VALUES))
    print(f"values: {values}")
    assert values == {("cg", "tt"): 27.47, ("cg", "ss_hot"): 26.9, ("model_cg", "tt"): 27.56}


@pytest.mark.parametrize("text", [
    VALUES.replace("27.47", "abc"),
    VALUES.replace("27.47", ""),
    VALUES.replace("27.47", "nan"),
    VALUES + "cg,tt,27.0,dB,schematic\n",
    "name,corner,figure\ncg,tt,27.47\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_values(write(tmp_path, "values.csv", text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "values.csv")


def test_figures_known_answer(tmp_path):
    figures = read_figures(write(tmp_path, "post.log", NOISE_LOG), ["nf_db", "nf_added_switches"])
    print(f"figures: {figures}")
    assert figures == {"nf_i_db": 3.93, "nf_db": 3.93, "nf_added_lna": 0.31, "nf_added_switches": 0.63}


@pytest.mark.parametrize("text", [
    NOISE_LOG.replace("= 0.63", "= 0.6x3"),
    NOISE_LOG.replace("= 0.63", "= inf"),
    NOISE_LOG + "nf_added_lna = 0.5\n",
    NOISE_LOG.replace("nf_added_switches = 0.63\n", ""),
])
def test_garbled_figures_fail(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_figures(write(tmp_path, "post.log", text), ["nf_db", "nf_added_switches"])


def test_missing_figures_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_figures(tmp_path / "post.log", ["nf_db"])


def test_curve_known_answer(tmp_path):
    levels, gains_i, gains_q = read_curve(write(tmp_path, "model_compression.txt", CURVE), 3)
    assert levels == [-45, -40, -20]
    assert gains_i == [27.58, 27.56, 25.10]
    assert gains_q == [27.57, 27.50, 24.90]


@pytest.mark.parametrize("text", [
    CURVE.replace("25.10", "x"),
    CURVE.replace(" 24.90", ""),
    CURVE.replace("-20", "-45"),
    CURVE.replace("-20 25.10", "-50 25.10"),
    CURVE.replace("24.90", "nan"),
    CURVE.split("-40")[0],
    "",
])
def test_garbled_curve_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_curve(write(tmp_path, "model_compression.txt", text), 3)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_curve(tmp_path / "model_compression.txt", 3)


def spice_seconds(word):
    number, scale = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([munpf]?)", word.lower()).groups()
    return float(number) * SPICE_SCALE[scale]


@pytest.mark.parametrize("deck, name", STOP_FILES)
def test_deck_writes_its_stop_time(deck, name):
    lines = (ROOT / deck).read_text().splitlines()
    writes = [index for index, line in enumerate(lines) if line.startswith('echo "tstop ') and name in line]
    assert len(writes) == 1
    stop = re.fullmatch(rf'echo "tstop (\S+)" > {name}', lines[writes[0]])
    tran = re.fullmatch(r"tran (\S+) (\S+)(?: .*)?", lines[writes[0] - 1])
    print(f"{deck}: '{lines[writes[0] - 1]}', then '{lines[writes[0]]}'")
    assert stop and tran
    assert float(stop[1]) == pytest.approx(spice_seconds(tran[2]), rel=1e-12)

    # A resampled record needs the run's own end, written before linearize
    resampled = [index for index, line in enumerate(lines) if line.startswith("linearize")]
    if resampled:
        ends = [index for index, line in enumerate(lines) if line == f'echo "tran_end $&tran_end" >> {name}']
        assert len(ends) == 1 and writes[0] < ends[0] < resampled[0]


def test_extracted_cells(tmp_path):
    extracted = "* The cells of bench gain\n* mixer_core, extracted by Magic\n.subckt mixer_core a b\n.ends\n"
    schematic = "* The cells of bench gain\n.subckt mixer_core a b\n.ends\n"
    assert extracted_cells(write(tmp_path, "extracted.spice", extracted)) == ["mixer_core"]
    assert extracted_cells(write(tmp_path, "schematic.spice", schematic)) == []
    with pytest.raises(MeasurementError):
        extracted_cells(tmp_path / "absent.spice")


def run_plots(spec, out):
    result = subprocess.run([sys.executable, str(ROOT / "doc/plots/make_plots.py"), "--spec", str(spec),
                             "--out", str(out)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_plots_stop_on_a_missing_record(tmp_path):
    (tmp_path / "spec").mkdir()
    result = run_plots(tmp_path / "spec", tmp_path)
    assert result.returncode != 0
    assert "gain_if.txt" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_plots_stop_on_a_missing_corner(tmp_path):
    # Give the gain testbench at tt and the p1db testbench at tt alone
    for bench, name in (("gain", "gain_if.txt"), ("p1db", "p1db_if.txt")):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        write_record(folder / name, GAINS_EARLY, GAINS_LATE)
        write(folder, "cells.spice", "* mixer_core, extracted by Magic\n")
    result = run_plots(tmp_path / "spec", tmp_path)
    assert result.returncode != 0
    assert "ss_cold" in result.stderr
    assert [path.name for path in tmp_path.glob("*.png")] == ["if_outputs.png"]
