"""Held-phase check tests"""
import pytest

from meas import MeasurementError
from meas.held import check_held, conducting

RUNNING = [0.70e-3, 0.71e-3, 0.69e-3, 0.70e-3, 0.70e-3, 0.72e-3, 0.70e-3, 0.68e-3]


def held(state, on_scale=1.0, leak=1e-9):
    on = conducting(state)
    return [value * on_scale if index in on else leak for index, value in enumerate(RUNNING)]


def test_conducting_switches_follow_the_state():
    assert conducting("ip_qp") == {0, 1, 4, 5}
    assert conducting("in_qn") == {2, 3, 6, 7}
    assert conducting("off") == set()
    with pytest.raises(MeasurementError):
        conducting("qp_ip")


def test_matching_states_pass_with_their_errors():
    states = {"ip_qp": held("ip_qp", 1.04), "in_qn": held("in_qn"), "off": held("off", leak=5e-6)}
    worst_on, worst_off = check_held(RUNNING, states)
    assert worst_on == pytest.approx(0.04)
    assert worst_off == pytest.approx(5e-6 / (sum(RUNNING) / 8))


def test_pmos_currents_read_with_either_sign():
    states = {"ip_qp": [-value for value in held("ip_qp")]}
    assert check_held([-value for value in RUNNING], states)[0] == pytest.approx(0.0)


@pytest.mark.parametrize("factor", [0.5, 2.0, 0.88, 1.12])
def test_on_current_off_by_more_than_ten_percent_fails(factor):
    with pytest.raises(MeasurementError, match="ip_qp"):
        check_held(RUNNING, {"ip_qp": held("ip_qp", factor)})


def test_worst_state_is_found_in_either_order():
    low = held("ip_qp", 0.97)
    high = held("in_qn", 1.05)
    for order in (("ip_qp", "in_qn"), ("in_qn", "ip_qp")):
        states = {name: {"ip_qp": low, "in_qn": high}[name] for name in order}
        assert check_held(RUNNING, states)[0] == pytest.approx(0.05)


def test_off_switch_above_one_percent_fails():
    with pytest.raises(MeasurementError, match="off switch"):
        check_held(RUNNING, {"off": held("off", leak=8e-6)})


def test_switch_left_on_in_its_off_phase_fails():
    currents = held("ip_qp")
    currents[2] = 0.7e-3
    with pytest.raises(MeasurementError, match="in_a"):
        check_held(RUNNING, {"ip_qp": currents})


@pytest.mark.parametrize("running, states", [
    (RUNNING, {}), (RUNNING[:4], {"off": held("off")}), (RUNNING, {"off": [0.0, 0.0]}),
    ([0.0] + RUNNING[1:], {"off": held("off")})])
def test_missing_or_dead_records_fail(running, states):
    with pytest.raises(MeasurementError):
        check_held(running, states)
