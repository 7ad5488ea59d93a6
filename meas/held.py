"""Held-phase switch checks"""
from meas import MeasurementError

ON_TOLERANCE = 0.10
OFF_LIMIT = 0.01

# Switch order in every record: quad I phase P (from A, from B), phase N, then quad Q
SWITCHES = ("ip_a", "ip_b", "in_a", "in_b", "qp_a", "qp_b", "qn_a", "qn_b")


def conducting(state):
    """Indices of the switches that a held state turns on, for example 'ip_qn' or 'off'."""
    if state == "off":
        return set()
    phases = state.split("_")
    if len(phases) != 2 or phases[0] not in ("ip", "in") or phases[1] not in ("qp", "qn"):
        raise MeasurementError(f"unknown held state '{state}'")
    return {index for index, name in enumerate(SWITCHES) if name[:2] in phases}


def check_held(running, states):
    """Check held switch currents against the running transient's plateau on-currents.

    running: each switch's mean current over its on plateau with the LO running.
    states: state name -> each switch's current with the gates held at their plateaus.
    An on switch must be within 10 % of its running on-current, and an off switch must carry
    under 1 % of the mean running on-current. Returns the worst on error and the worst off ratio.
    """
    running = [abs(value) for value in running]
    if len(running) != len(SWITCHES) or not states:
        raise MeasurementError("expected eight running currents and at least one held state")
    if min(running) <= 0:
        raise MeasurementError("a switch never conducts while the LO runs")
    mean_on = sum(running) / len(running)
    worst_on = worst_off = 0.0
    for state, currents in states.items():
        if len(currents) != len(SWITCHES):
            raise MeasurementError(f"state {state}: {len(currents)} currents for eight switches")
        on = conducting(state)
        for index, current in enumerate(abs(value) for value in currents):
            if index in on:
                error = abs(current / running[index] - 1.0)
                if error > ON_TOLERANCE:
                    raise MeasurementError(f"state {state}: switch {SWITCHES[index]} carries "
                                           f"{current / running[index]:.3f} of its running on-current")
                worst_on = max(worst_on, error)
            else:
                ratio = current / mean_on
                if ratio >= OFF_LIMIT:
                    raise MeasurementError(f"state {state}: off switch {SWITCHES[index]} carries "
                                           f"{ratio:.2%} of the running on-current")
                worst_off = max(worst_off, ratio)
    return worst_on, worst_off
