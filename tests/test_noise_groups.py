"""Noise grouping of extracted core devices"""
import pytest

from benches.noise_post import classify
from meas import MeasurementError

CORE = {
    "x0": (("a", "g3", "t", "vss"), "sg13_lv_nmos"),
    "x1": (("ifip", "gip", "a", "vdd"), "sg13_lv_pmos"),
    "x2": (("g3", "vbrf", "vss"), "rppd"),
    "x3": (("vbip", "gip", "vss"), "rppd"),
    "x4": (("ifqn", "vss", "vss"), "rppd"),
    "x5": (("vss", "vss", "vss"), "rppd"),
    "x6": (("vbx", "vby", "vss"), "rppd"),
    "rfloat0": (("net_1_2", "0"), "r"),
}


@pytest.mark.parametrize("path, group, side", [
    ("xdut.xcore.x0.nsg13_lv_nmos", "rf_pair", "rf"),
    ("xdut.xcore.x1.nsg13_lv_pmos", "switches", "if"),
    ("xdut.xcore.x2.nr1", "rf_pair", "rf"),
    ("xdut.xcore.x3.nr1", "gate_bias", "if"),
    ("xdut.xcore.x4.nr1", "loads", "if"),
    ("xdut.xcore.x5.nr1", "dummies_wiring", "rf"),
    ("xdut.xcore.rfloat0", "dummies_wiring", "rf"),
    ("xdut.xcore.xsip1.nsg13_lv_pmos", "switches", "if"),
    ("xdut.xlna.xm1.nsg13_lv_nmos", "lna", "rf"),
    ("xdut.xloop.xrsip.nr1", "if_loop", "if"),
    ("rtieip", "gate_bias", "if"),
    ("rsrc", "source", "rf"),
])
def test_groups(path, group, side):
    assert classify(path, CORE) == (group, side)


@pytest.mark.parametrize("path", ["xdut.xcore.x6.nr1", "xdut.xcore.x99.nr1", "xdut.xother.x1.nr1"])
def test_unknown_device_fails(path):
    with pytest.raises(MeasurementError):
        classify(path, CORE)


def test_extracted_name_needs_the_netlist():
    with pytest.raises(MeasurementError):
        classify("xdut.xcore.x0.nsg13_lv_nmos")
