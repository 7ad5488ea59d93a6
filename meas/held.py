"""Held-phase switch checks"""
import math

import numpy as np

from meas import MeasurementError
from meas.tone import read_table


class GuardError(MeasurementError):
    """A held state that does not copy the running transient."""

ON_TOLERANCE = 0.10
OFF_LIMIT = 0.01
GATE_TOLERANCE = 0.05
OFF_GATE_SLACK = 1e-3

# Switch order in every record: quad I phase P (from A, from B), phase N, then quad Q
SWITCHES = ("ip_a", "ip_b", "in_a", "in_b", "qp_a", "qp_b", "qn_a", "qn_b")
PHASES = ("ip", "in", "qp", "qn")
PARTNER = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}
STATES = ("off", "ip_qp", "in_qp", "in_qn", "ip_qn")

# IF nodes ahead of the followers (iflip ...), named after the phase whose A-side switch feeds them
NODES = PHASES

# AC sweeps of held.ctl in file order: every switch off, then gates driven in ip_qp and in_qn
HARMONICS = 20
AC_NETS = ("iflip", "iflin", "iflqp", "iflqn", "gip", "gin", "gqp", "gqn")
AC_RUNS = ("off", "off_ip", "off_in", "off_qp", "off_qn",
           "ip_qp", "ip_qp_ip", "ip_qp_in", "ip_qp_qp", "ip_qp_qn",
           "in_qn", "in_qn_ip", "in_qn_in", "in_qn_qp", "in_qn_qn")

# The gate-to-IF capacitance is read at the third LO harmonic, above the drain tanks, because
# at the LO itself the tank node swings with the gate and hides the capacitance in the gain.
TRANSCAP_HARMONIC = 3
DFT_POINTS = 512

# An IF node may drift by this share of its level over the LO period that is rebuilt
SETTLE_LIMIT = 0.005


def conducting(state):
    """Indices of the switches that a held state turns on, for example 'ip_qn' or 'off'."""
    if state == "off":
        return set()
    phases = state.split("_")
    if len(phases) != 2 or phases[0] not in ("ip", "in") or phases[1] not in ("qp", "qn"):
        raise MeasurementError(f"unknown held state '{state}'")
    return {index for index, name in enumerate(SWITCHES) if name[:2] in phases}


def node_of(switch):
    """IF node fed by a switch: the A side feeds its own phase's node, the B side the partner's."""
    phase, side = switch.split("_")
    return phase if side == "a" else PARTNER[phase]


def read_ac(path, lo_hz):
    """Read held_ac.txt into run -> net -> complex response at each LO harmonic."""
    data = read_table(path, 3 * len(AC_NETS))
    if data.shape[0] != len(AC_RUNS) * HARMONICS:
        raise MeasurementError(f"{path}: {data.shape[0]} rows, expected {len(AC_RUNS) * HARMONICS}")

    # Check every sweep's frequencies, then split it by net
    wanted = lo_hz * np.arange(1, HARMONICS + 1)
    runs = {}
    for index, run in enumerate(AC_RUNS):
        block = data[index * HARMONICS:(index + 1) * HARMONICS]
        for column in range(0, data.shape[1], 3):
            if not np.allclose(block[:, column], wanted, rtol=1e-6):
                raise MeasurementError(f"{path}: sweep {run} is not at the LO harmonics")
        runs[run] = {net: block[:, 3 * position + 1] + 1j * block[:, 3 * position + 2]
                     for position, net in enumerate(AC_NETS)}
    return runs


def load_resistance(off_levels, probe_levels, probe_current):
    """DC resistance of each IF node from the step of its test current, switches off."""
    if probe_current <= 0 or len(off_levels) < len(NODES) or len(probe_levels) != len(NODES):
        raise MeasurementError("load step record is incomplete")
    resistance = {}
    for node, off, probed in zip(NODES, off_levels, probe_levels):
        value = (probed - off) / probe_current
        if not value > 0:
            raise MeasurementError(f"IF node {node}: load resistance {value:.4g} ohm")
        resistance[node] = value
    return resistance


def node_impedance(runs):
    """Impedance of each IF node at the LO harmonics, switches off, less the undriven sweep."""
    return {node: runs[f"off_{node}"][f"ifl{node}"] - runs["off"][f"ifl{node}"] for node in NODES}


def gate_capacitance(runs, impedance, lo_hz):
    """(phase, node, 'on' or 'off') -> capacitance from a switch gate to an IF node."""
    k = TRANSCAP_HARMONIC - 1
    omega = 2 * math.pi * lo_hz * TRANSCAP_HARMONIC
    capacitance = {}
    for state in ("ip_qp", "in_qn"):
        on = state.split("_")
        for phase in PHASES:
            run = runs[f"{state}_{phase}"]
            gate = run[f"g{phase}"][k] - runs[state][f"g{phase}"][k]
            if abs(gate) == 0:
                raise MeasurementError(f"driving gate {phase} in {state} does not move it")
            for node in NODES:
                current = (run[f"ifl{node}"][k] - runs[state][f"ifl{node}"][k]) / impedance[node][k]
                capacitance[(phase, node, "on" if phase in on else "off")] = (current / gate).imag / omega
    return capacitance


def _change(time, values, start, stop):
    return float(np.interp(stop, time, values) - np.interp(start, time, values))


def running_currents(wave, windows, lo_hz, resistance, impedance, capacitance):
    """Each switch's mean current over its own on plateau, read from its IF node.

    The IF node's current is rebuilt from its voltage over one LO period and its impedance at
    each harmonic. The charge that the on and off gates still move through their gate-to-drain
    capacitance across the window is then taken out, so that the result is the channel current.
    """
    period = 1.0 / lo_hz
    time = wave["time"]
    start = min(window[0] for window in windows.values())
    if start < time[0] or start + period > time[-1]:
        raise MeasurementError("the waveform does not cover one LO period from the first window")
    samples = start + np.arange(DFT_POINTS) * period / DFT_POINTS
    currents = []
    for switch in SWITCHES:
        phase = switch[:2]
        partner = PARTNER[phase]
        node = node_of(switch)
        first, last = windows[phase]
        if not first < last <= time[-1]:
            raise MeasurementError(f"plateau window of {phase} is empty or out of range")
        voltage = wave[f"ifl{node}"]
        drift = _change(time, voltage, start, start + period)
        spectrum = np.fft.rfft(np.interp(samples, time, voltage)) / DFT_POINTS
        if not abs(drift) <= SETTLE_LIMIT * abs(spectrum[0].real):
            raise MeasurementError(f"IF node {node} drifts {drift * 1e3:.3g} mV over the rebuilt LO period")

        # Mean of R x (IF current) over the window, one harmonic at a time
        level = spectrum[0].real
        for k in range(1, HARMONICS + 1):
            omega = 2j * math.pi * k * lo_hz
            average = (np.exp(omega * (last - start)) - np.exp(omega * (first - start))) / (omega * (last - first))
            level += (2 * spectrum[k] * resistance[node] / impedance[node][k - 1] * average).real

        # Remove the gate charge that flows into the node within the window
        moved = (capacitance[(phase, node, "on")] * _change(time, wave[f"g{phase}"], first, last)
                 + capacitance[(partner, node, "off")] * _change(time, wave[f"g{partner}"], first, last))
        current = level / resistance[node] - moved / (last - first)
        if not current > 0:
            raise MeasurementError(f"switch {switch} never conducts while the LO runs")
        currents.append(current)
    return currents


def check_held(running, states, plateau, resistance):
    """Check the held states against the running transient.

    running: each switch's mean current over its on plateau with the LO running.
    states: state name -> four IF node levels then four gate levels, as held.
    plateau: on and off level of each gate (on_ip, off_ip, on_in ...) from the running transient.
    resistance: DC resistance of each IF node.
    Every gate must sit within 5 % of its on-to-off swing of the plateau that it copies, and no
    off gate may sit lower than in the all-off state. The one on switch that feeds an IF node must
    carry within 10 % of its running on-current, and with every switch off, each IF node must
    carry under 1 % of the mean running on-current. Returns the worst on error, the worst off
    ratio and the worst gate offset in volts.
    """
    if len(running) != len(SWITCHES) or len(plateau) != 2 * len(PHASES):
        raise MeasurementError("expected eight running currents and eight plateau levels")
    if min(running) <= 0:
        raise MeasurementError("a switch never conducts while the LO runs")
    missing = [state for state in STATES if state not in states]
    if missing:
        raise MeasurementError(f"no held record for state {', '.join(missing)}")
    unknown = [state for state in states if state not in STATES]
    if unknown:
        raise MeasurementError(f"unknown held state {', '.join(unknown)}")
    levels = {phase: (plateau[2 * index], plateau[2 * index + 1]) for index, phase in enumerate(PHASES)}
    for phase, (on, off) in levels.items():
        if not off - on > 0:
            raise MeasurementError(f"gate {phase} has no swing between its plateaus")
    for state, values in states.items():
        if len(values) != len(NODES) + len(PHASES):
            raise MeasurementError(f"state {state}: {len(values)} levels for four IF nodes and four gates")
    mean_on = sum(running) / len(running)
    worst_on = worst_off = worst_gate = 0.0

    # Gates against their plateaus
    off_gates = dict(zip(PHASES, states["off"][len(NODES):]))
    for state in STATES:
        on = {SWITCHES[index][:2] for index in conducting(state)}
        for phase, held in zip(PHASES, states[state][len(NODES):]):
            wanted = levels[phase][0] if phase in on else levels[phase][1]
            offset = abs(held - wanted)
            if offset > GATE_TOLERANCE * (levels[phase][1] - levels[phase][0]):
                raise GuardError(f"state {state}: gate {phase} held at {held:.4f} V against its "
                                       f"{'on' if phase in on else 'off'} plateau {wanted:.4f} V")
            if phase not in on and held < off_gates[phase] - OFF_GATE_SLACK:
                raise GuardError(f"state {state}: off gate {phase} sits {off_gates[phase] - held:.4f} V "
                                       "under its all-off level")
            worst_gate = max(worst_gate, offset)

    # On switches, one to each IF node
    for state in STATES[1:]:
        nodes = dict(zip(NODES, states[state][:len(NODES)]))
        for index in sorted(conducting(state)):
            node = node_of(SWITCHES[index])
            ratio = nodes[node] / resistance[node] / running[index]
            if abs(ratio - 1.0) > ON_TOLERANCE:
                raise GuardError(f"state {state}: switch {SWITCHES[index]} carries {ratio:.3f} "
                                       "of its running on-current")
            worst_on = max(worst_on, abs(ratio - 1.0))

    # Off switches, both of each IF node together
    for node, level in zip(NODES, states["off"][:len(NODES)]):
        ratio = abs(level) / resistance[node] / mean_on
        if ratio >= OFF_LIMIT:
            raise GuardError(f"state off: the off switches into IF node {node} carry "
                                   f"{ratio:.2%} of the running on-current")
        worst_off = max(worst_off, ratio)
    return worst_on, worst_off, worst_gate
