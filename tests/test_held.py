"""Held-phase check tests"""
import math

import numpy as np
import pytest

from benches.held_post import held_guard
from meas import MeasurementError
from meas.held import (AC_NETS, AC_RUNS, HARMONICS, NODES, PHASES, STATES, SWITCHES, check_held, conducting,
                       gate_capacitance, load_resistance, node_of, read_ac, running_currents)

LO_HZ = 2.42e9
RUNNING = [0.70e-3, 0.71e-3, 0.69e-3, 0.70e-3, 0.70e-3, 0.72e-3, 0.70e-3, 0.68e-3]
RESISTANCE = {"ip": 400.0, "in": 390.0, "qp": 410.0, "qn": 395.0}
PLATEAU = [0.29, 1.05, 0.30, 1.04, 0.28, 1.05, 0.29, 1.06]
LEVELS = {phase: (PLATEAU[2 * index], PLATEAU[2 * index + 1]) for index, phase in enumerate(PHASES)}
WINDOWS = {"ip": (58.1198e-9, 58.2562e-9), "in": (57.9132e-9, 58.0496e-9),
           "qp": (58.2231e-9, 58.3595e-9), "qn": (58.0165e-9, 58.1529e-9)}


def held(state, on_scale=1.0, leak=1e-9, gate_shift=0.0):
    """Four IF levels and four gate levels of a held state, each on switch at on_scale of its running current."""
    nodes = {node: leak * RESISTANCE[node] for node in NODES}
    for index in conducting(state):
        node = node_of(SWITCHES[index])
        nodes[node] = RUNNING[index] * on_scale * RESISTANCE[node]
    on = state.split("_")
    gates = [LEVELS[phase][0 if phase in on else 1] + gate_shift for phase in PHASES]
    return [nodes[node] for node in NODES] + gates


def all_states(**changes):
    states = {state: held(state) for state in STATES}
    states.update(changes)
    return states


def test_conducting_switches_follow_the_state():
    assert conducting("ip_qp") == {0, 1, 4, 5}
    assert conducting("in_qn") == {2, 3, 6, 7}
    assert conducting("off") == set()
    with pytest.raises(MeasurementError):
        conducting("qp_ip")


def test_each_if_node_has_one_switch_of_each_phase():
    assert [node_of(switch) for switch in SWITCHES] == ["ip", "in", "in", "ip", "qp", "qn", "qn", "qp"]
    for state in STATES[1:]:
        assert sorted(node_of(SWITCHES[index]) for index in conducting(state)) == sorted(NODES)


def test_matching_states_pass_with_their_errors():
    states = all_states(ip_qp=held("ip_qp", 1.04), off=held("off", leak=5e-6))
    worst_on, worst_off, worst_gate = check_held(RUNNING, states, PLATEAU, RESISTANCE)
    assert worst_on == pytest.approx(0.04)
    assert worst_off == pytest.approx(5e-6 / (sum(RUNNING) / 8))
    assert worst_gate == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("factor", [0.5, 2.0, 0.88, 1.12])
def test_on_current_off_by_more_than_ten_percent_fails(factor):
    with pytest.raises(MeasurementError, match="ip_qp"):
        check_held(RUNNING, all_states(ip_qp=held("ip_qp", factor)), PLATEAU, RESISTANCE)


def test_on_current_is_read_through_the_node_resistance():
    resistance = dict(RESISTANCE, qn=2 * RESISTANCE["qn"])
    with pytest.raises(MeasurementError, match="qp_b"):
        check_held(RUNNING, all_states(), PLATEAU, resistance)


def test_worst_state_is_found_in_either_order():
    for order in (("ip_qp", "in_qn"), ("in_qn", "ip_qp")):
        scales = {"ip_qp": 0.97, "in_qn": 1.05}
        states = {name: held(name, scales[name]) for name in order}
        states.update({name: held(name) for name in STATES if name not in states})
        assert check_held(RUNNING, states, PLATEAU, RESISTANCE)[0] == pytest.approx(0.05)


def test_worst_off_node_is_found_in_either_order():
    for low, high in (("ip", "qn"), ("qn", "ip")):
        off = held("off")
        off[NODES.index(low)] = 1e-6 * RESISTANCE[low]
        off[NODES.index(high)] = 3e-6 * RESISTANCE[high]
        worst_off = check_held(RUNNING, all_states(off=off), PLATEAU, RESISTANCE)[1]
        assert worst_off == pytest.approx(3e-6 / (sum(RUNNING) / 8))


def test_off_switches_above_one_percent_fail():
    with pytest.raises(MeasurementError, match="off switches"):
        check_held(RUNNING, all_states(off=held("off", leak=8e-6)), PLATEAU, RESISTANCE)


def test_swapped_state_fails():
    with pytest.raises(MeasurementError, match="gate"):
        check_held(RUNNING, all_states(in_qp=held("ip_qp")), PLATEAU, RESISTANCE)


def test_swapped_i_and_q_gates_fail():
    levels = held("in_qp")
    gates = levels[4:]
    levels[4:] = [gates[2], gates[3], gates[0], gates[1]]
    with pytest.raises(MeasurementError, match="in_qp: gate"):
        check_held(RUNNING, all_states(in_qp=levels), PLATEAU, RESISTANCE)


@pytest.mark.parametrize("gate, level", [(0, 1.05), (1, 0.30)])
def test_gate_held_at_the_other_plateau_fails(gate, level):
    levels = held("ip_qp")
    levels[4 + gate] = level
    with pytest.raises(MeasurementError, match="ip_qp: gate"):
        check_held(RUNNING, all_states(ip_qp=levels), PLATEAU, RESISTANCE)


def test_gate_offset_is_held_to_five_percent_of_its_swing():
    swing = LEVELS["ip"][1] - LEVELS["ip"][0]
    assert check_held(RUNNING, all_states(ip_qp=held("ip_qp", gate_shift=0.04 * swing)),
                      PLATEAU, RESISTANCE)[2] == pytest.approx(0.04 * swing)
    with pytest.raises(MeasurementError, match="gate"):
        check_held(RUNNING, all_states(ip_qp=held("ip_qp", gate_shift=-0.06 * swing)), PLATEAU, RESISTANCE)


def test_off_gate_under_its_all_off_level_fails():
    levels = held("in_qn")
    levels[4] -= 0.005
    with pytest.raises(MeasurementError, match="off gate ip"):
        check_held(RUNNING, all_states(in_qn=levels), PLATEAU, RESISTANCE)


@pytest.mark.parametrize("running, states, plateau", [
    (RUNNING[:4], all_states(), PLATEAU),
    ([0.0] + RUNNING[1:], all_states(), PLATEAU),
    (RUNNING, {state: held(state) for state in STATES[1:]}, PLATEAU),
    (RUNNING, all_states(off=[0.0, 0.0]), PLATEAU),
    (RUNNING, all_states(ip_in=held("off")), PLATEAU),
    (RUNNING, all_states(), PLATEAU[:6]),
    (RUNNING, all_states(), [1.05, 0.29] + PLATEAU[2:])])
def test_missing_or_garbled_records_fail(running, states, plateau):
    with pytest.raises(MeasurementError):
        check_held(running, states, plateau, RESISTANCE)


def test_load_resistance_from_the_probe_step():
    off = held("off")
    probed = [off[index] + 1e-4 * RESISTANCE[node] for index, node in enumerate(NODES)]
    assert load_resistance(off, probed, 1e-4) == pytest.approx(RESISTANCE)
    with pytest.raises(MeasurementError):
        load_resistance(off, off[:4], 1e-4)
    with pytest.raises(MeasurementError):
        load_resistance(off, probed[:3], 1e-4)


def rc_impedance(resistance, capacitance, harmonics=HARMONICS):
    omega = 2 * math.pi * LO_HZ * np.arange(1, harmonics + 1)
    return resistance / (1 + 1j * omega * resistance * capacitance)


def synthetic_wave(channel, gates, resistance, capacitance, gate_capacitance_f):
    """IF node voltage of an RC load driven by a channel current plus gate charge, from harmonics."""
    period = 1 / LO_HZ
    time = np.linspace(57.5e-9, 58.6e-9, 6000)
    omega = 2 * math.pi * LO_HZ
    voltage = np.full_like(time, channel[0] * resistance)
    gate_waves = {}
    for name, terms in gates.items():
        gate_waves[name] = np.full_like(time, terms[0])
        for k, amplitude in terms[1:]:
            gate_waves[name] = gate_waves[name] + (amplitude * np.exp(1j * k * omega * time)).real
    for k, amplitude in channel[1:]:
        voltage = voltage + (amplitude * rc_impedance(resistance, capacitance, k)[-1]
                             * np.exp(1j * k * omega * time)).real
    for terms in gates.values():
        for k, amplitude in terms[1:]:
            current = gate_capacitance_f * 1j * k * omega * amplitude
            voltage = voltage + (current * rc_impedance(resistance, capacitance, k)[-1]
                                 * np.exp(1j * k * omega * time)).real
    assert period < time[-1] - WINDOWS["in"][0]
    return time, voltage, gate_waves


def channel_mean(channel, start, stop):
    omega = 2 * math.pi * LO_HZ
    total = channel[0]
    for k, amplitude in channel[1:]:
        w = 1j * k * omega
        total += (amplitude * (np.exp(w * stop) - np.exp(w * start)) / (w * (stop - start))).real
    return total


CHANNEL = [0.86e-3, (2, -0.12e-3 + 0.05e-3j), (4, 0.03e-3j)]
GATES = {"gip": [0.66, (1, 0.38 - 0.05j), (3, 0.04j)], "gin": [0.66, (1, -0.30 + 0.12j), (3, 0.02)],
         "gqp": [0.66, (1, 0.05 + 0.38j)], "gqn": [0.66, (1, -0.05 - 0.38j)]}


def synthetic_inputs(gate_capacitance_f=70e-15, load_capacitance=1.4e-12):
    wave = {}
    for node in NODES:
        quad = {name: terms for name, terms in GATES.items() if name[1] == node[0]}
        time, voltage, gate_waves = synthetic_wave(CHANNEL, quad, RESISTANCE[node], load_capacitance,
                                                   gate_capacitance_f)
        wave["time"] = time
        wave[f"ifl{node}"] = voltage
        wave.update(gate_waves)
    impedance = {node: rc_impedance(RESISTANCE[node], load_capacitance) for node in NODES}
    capacitance = {(phase, node, kind): gate_capacitance_f
                   for phase in PHASES for node in NODES for kind in ("on", "off")}
    return wave, impedance, capacitance


def test_running_current_is_rebuilt_from_the_if_node():
    wave, impedance, capacitance = synthetic_inputs()
    currents = running_currents(wave, WINDOWS, LO_HZ, RESISTANCE, impedance, capacitance)
    for index, switch in enumerate(SWITCHES):
        expected = channel_mean(CHANNEL, *WINDOWS[switch[:2]])
        assert currents[index] == pytest.approx(expected, rel=2e-3), switch


def test_running_current_needs_the_gate_charge_taken_out():
    wave, impedance, capacitance = synthetic_inputs()
    expected = channel_mean(CHANNEL, *WINDOWS["ip"])
    flipped = {key: -value for key, value in capacitance.items()}
    assert abs(running_currents(wave, WINDOWS, LO_HZ, RESISTANCE, impedance, flipped)[0] / expected - 1) > 0.02


def test_running_current_needs_the_right_impedance():
    wave, impedance, capacitance = synthetic_inputs()
    expected = channel_mean(CHANNEL, *WINDOWS["ip"])
    doubled = {node: rc_impedance(RESISTANCE[node], 2.8e-12) for node in NODES}
    assert abs(running_currents(wave, WINDOWS, LO_HZ, RESISTANCE, doubled, capacitance)[0] / expected - 1) > 0.02


def test_swapped_window_edges_fail():
    wave, impedance, capacitance = synthetic_inputs()
    windows = dict(WINDOWS, qn=WINDOWS["qn"][::-1])
    with pytest.raises(MeasurementError, match="qn"):
        running_currents(wave, windows, LO_HZ, RESISTANCE, impedance, capacitance)


def test_unsettled_if_node_fails():
    wave, impedance, capacitance = synthetic_inputs()
    wave["iflqn"] = wave["iflqn"] * (1 + 0.02 * (wave["time"] - wave["time"][0]) / 1e-9)
    with pytest.raises(MeasurementError, match="qn drifts"):
        running_currents(wave, WINDOWS, LO_HZ, RESISTANCE, impedance, capacitance)


def test_short_waveform_fails():
    wave, impedance, capacitance = synthetic_inputs()
    keep = wave["time"] < 58.2e-9
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(MeasurementError):
        running_currents(short, WINDOWS, LO_HZ, RESISTANCE, impedance, capacitance)


def ac_runs(gate_capacitance_f=70e-15, gain=-4e-3):
    """AC sweeps as held.ctl records them, with a background from the testbench's own sources."""
    omega = 2 * math.pi * LO_HZ * np.arange(1, HARMONICS + 1)
    background = {net: (1e-3 + 2e-3j) * np.ones(HARMONICS) for net in AC_NETS}
    runs = {}
    for run in AC_RUNS:
        responses = {net: values.copy() for net, values in background.items()}
        parts = run.split("_")
        if run.startswith("off_"):
            node = parts[1]
            responses[f"ifl{node}"] += rc_impedance(RESISTANCE[node], 1.4e-12)
        elif len(parts) == 3:
            phase = parts[2]
            on = phase in parts[:2]
            gate = 0.2 - 0.1j
            responses[f"g{phase}"] += gate
            for node in NODES:
                admittance = 1j * omega * gate_capacitance_f + (gain if on else 0.0)
                responses[f"ifl{node}"] += admittance * gate * rc_impedance(RESISTANCE[node], 1.4e-12)
        runs[run] = responses
    return runs


def write_ac(path, runs):
    frequencies = LO_HZ * np.arange(1, HARMONICS + 1)
    with open(path, "w") as handle:
        for run in AC_RUNS:
            for k in range(HARMONICS):
                fields = []
                for net in AC_NETS:
                    value = runs[run][net][k]
                    fields += [f"{frequencies[k]:.10e}", f"{value.real:.10e}", f"{value.imag:.10e}"]
                handle.write(" ".join(fields) + "\n")


def test_gate_capacitance_is_read_from_the_quadrature_part():
    runs = ac_runs()
    impedance = {node: runs[f"off_{node}"][f"ifl{node}"] - runs["off"][f"ifl{node}"] for node in NODES}
    assert impedance["in"] == pytest.approx(rc_impedance(RESISTANCE["in"], 1.4e-12))
    capacitance = gate_capacitance(runs, impedance, LO_HZ)
    assert len(capacitance) == 2 * len(PHASES) * len(NODES)
    assert all(value == pytest.approx(70e-15, rel=1e-9) for value in capacitance.values())


def test_ac_record_round_trip(tmp_path):
    runs = ac_runs()
    write_ac(tmp_path / "held_ac.txt", runs)
    read = read_ac(tmp_path / "held_ac.txt", LO_HZ)
    assert read["ip_qp_in"]["iflqn"] == pytest.approx(runs["ip_qp_in"]["iflqn"], rel=1e-9)


def test_garbled_ac_records_fail(tmp_path):
    path = tmp_path / "held_ac.txt"
    with pytest.raises(MeasurementError):
        read_ac(path, LO_HZ)
    write_ac(path, ac_runs())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="rows"):
        read_ac(path, LO_HZ)
    path.write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]) + "\n")
    with pytest.raises(MeasurementError):
        read_ac(path, LO_HZ)
    path.write_text("\n".join(lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:]) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_ac(path, LO_HZ)
    fields = lines[0].split()
    fields[0] = f"{float(fields[0]) * 1.01:.10e}"
    path.write_text("\n".join([" ".join(fields)] + lines[1:]) + "\n")
    with pytest.raises(MeasurementError, match="harmonics"):
        read_ac(path, LO_HZ)


def test_held_guard_without_records_fails(tmp_path):
    with pytest.raises(MeasurementError):
        held_guard(tmp_path)


def test_run_guarded_reports_a_failed_guard(capsys):
    from benches.held_post import run_guarded
    from meas.held import GuardError

    def failing():
        raise GuardError("state ip_qp: gate in held at its on plateau")

    run_guarded(failing, "test")
    assert capsys.readouterr().out.strip() == "held_guard_ok = 0"


def test_run_guarded_fails_on_bad_data():
    from benches.held_post import run_guarded

    def broken():
        raise MeasurementError("missing record")

    with pytest.raises(SystemExit) as stop:
        run_guarded(broken, "test")
    assert stop.value.code == 1
