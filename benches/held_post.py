"""Held-phase guards and figures of the held testbenches"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError
from meas.held import (AC_NETS, NODES, PHASES, SWITCHES, STATES, GuardError, check_held, gate_capacitance,
                       load_resistance, node_impedance, read_ac, running_currents)
from meas.records import read_levels
from meas.tone import read_wrdata

LO_HZ = 2.42e9


def held_guard(folder):
    """Check the held records of a testbench through its nets and print the switch currents."""
    names = ["plateau", "windows", "probe_dc"] + [f"state_{state}" for state in STATES]
    levels = read_levels(folder / "held.txt", names)
    unknown = [name for name in levels if name not in names]
    if unknown:
        raise MeasurementError(f"held.txt holds an unknown line '{unknown[0]}'")
    states = {state: levels[f"state_{state}"] for state in STATES}
    windows = levels["windows"]
    if len(windows) != 2 * len(PHASES):
        raise MeasurementError("held.txt: expected an on window for each of the four gates")
    windows = {phase: (windows[2 * index], windows[2 * index + 1]) for index, phase in enumerate(PHASES)}

    # Load of each IF node, then each switch's running current
    probe_current, *probe_levels = levels["probe_dc"]
    resistance = load_resistance(states["off"], probe_levels, probe_current)
    runs = read_ac(folder / "held_ac.txt", LO_HZ)
    impedance = node_impedance(runs)
    capacitance = gate_capacitance(runs, impedance, LO_HZ)
    wave = read_wrdata(folder / "held_wave.txt", AC_NETS)
    running = running_currents(wave, windows, LO_HZ, resistance, impedance, capacitance)
    print("held_post: IF loads (ohm) " + " ".join(f"{node} {resistance[node]:.2f}" for node in NODES), file=sys.stderr)
    print("held_post: running currents (mA, " + " ".join(SWITCHES) + "): "
          + " ".join(f"{value * 1e3:.4f}" for value in running), file=sys.stderr)
    for state, values in states.items():
        currents = " ".join(f"{values[index] / resistance[node] * 1e3:.4g}" for index, node in enumerate(NODES))
        gates = " ".join(f"{value:.4f}" for value in values[len(NODES):])
        print(f"held_post: {state} IF currents (mA, {' '.join(NODES)}): {currents}, gates (V): {gates}", file=sys.stderr)

    worst_on, worst_off, worst_gate = check_held(running, states, levels["plateau"], resistance)
    print(f"held_on_error_pct = {worst_on * 100:.3g}")
    print(f"held_off_pct = {worst_off * 100:.3g}")
    print(f"held_gate_offset_mv = {worst_gate * 1e3:.3g}")
    print("held_guard_ok = 1")


def run_guarded(main, name):
    """Run a held testbench's post. A failed guard prints held_guard_ok = 0 and withholds the rest."""
    try:
        main()
    except GuardError as error:
        print(f"{name}: {error}", file=sys.stderr)
        print("held_guard_ok = 0")
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    held_guard(folder)
    names = sys.argv[1:]
    figures = read_levels(folder / "figures.txt", names)
    for name in names:
        print(f"{name} = {figures[name][0]:.5g}")


if __name__ == "__main__":
    run_guarded(main, "held_post")
