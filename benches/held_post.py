"""Held-phase guards and figures of the held testbenches"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError
from meas.held import SWITCHES, check_held
from meas.records import read_levels


def held_guard(folder):
    """Check the held.txt record of a testbench and print its switch currents."""
    levels = read_levels(folder / "held.txt", ["running"])
    running = levels.pop("running")
    states = {}
    for name, currents in levels.items():
        if not name.startswith("state_"):
            raise MeasurementError(f"held.txt holds an unknown line '{name}'")
        states[name[len("state_"):]] = currents
    for name, currents in states.items():
        shown = " ".join(f"{abs(value) * 1e3:.3f}" for value in currents)
        print(f"held_post: {name} switch currents (mA, {' '.join(SWITCHES)}): {shown}", file=sys.stderr)
    worst_on, worst_off = check_held(running, states)
    print(f"held_on_error_pct = {worst_on * 100:.3g}")
    print(f"held_off_pct = {worst_off * 100:.3g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    held_guard(folder)
    names = sys.argv[1:]
    figures = read_levels(folder / "figures.txt", names)
    for name in names:
        print(f"{name} = {figures[name][0]:.5g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"held_post: {error}", file=sys.stderr)
        sys.exit(1)
