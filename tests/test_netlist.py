"""Subcircuit reader tests"""
from pathlib import Path

import pytest

from meas import MeasurementError
from meas.netlist import subckt_instances

CASES = Path(__file__).parent / "cases" / "netlist"


def test_reads_instances_through_an_include():
    core = subckt_instances(CASES / "deck.sp", "core")
    assert core["x0"] == (("out", "in", "vss", "vss"), "sg13_lv_nmos")
    assert core["x1"] == (("out", "in", "vdd", "vdd"), "sg13_lv_pmos")
    assert core["x2"] == (("in", "vdd", "vss"), "rppd")
    assert core["cw0"] == (("in", "out"), "c")
    assert core["rfloat0"] == (("net_1_2", "0"), "r")
    assert "x9" not in core


def test_names_are_case_blind():
    assert subckt_instances(CASES / "cells.spice", "CORE").keys() == subckt_instances(CASES / "deck.sp", "core").keys()


def test_other_subcircuit_alone():
    assert subckt_instances(CASES / "cells.spice", "other") == {"x9": (("a", "b"), "rppd")}


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError):
        subckt_instances(CASES / "deck.sp", "mixer_core")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        subckt_instances(tmp_path / "run.sp", "core")


@pytest.mark.parametrize("text", [
    ".subckt core a b\nX0 a\n.ends\n",
    ".subckt core a b\nX0 a b rppd\n",
    ".subckt core a b\nM0 a b a a nmos\n.ends\n",
    "+ w=1u\n.subckt core a b\nX0 a b rppd\n.ends\n",
    ".subckt core a b\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "run.sp"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        subckt_instances(path, "core")
