"""Channel filter testbench with its tuning held at the level that the loop settles to"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.filter_runs import environment, held_tuning, simulate, write_deck
from benches.held_post import run_guarded
from meas import MeasurementError

FIGURE = re.compile(r"^\w+ = [-+0-9.eE]+$")

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    template, post = sys.argv[1], sys.argv[2:]

    # Run the loop alone from near its level
    print("filter_held: tuning loop alone", file=sys.stderr)
    level, tuning = held_tuning(folder)
    print(f"vtune_held_v = {level:.5g}")
    print(f"tuning_power_mw = {tuning:.4g}")

    # Run the filter with its tuning pin on that level
    print(f"filter_held: {template} with vtune at {level:.4f} V", file=sys.stderr)
    deck = write_deck(template, folder, "run.sp", params={"vtune_held": level})
    log = simulate(deck, [])

    # Pass on the figures that the deck prints itself, and the filter's power with its loop
    figures = [line for line in log.splitlines() if FIGURE.match(line)]
    if not post and not figures:
        raise MeasurementError(f"{template} printed no figures")
    print("\n".join(figures))
    for line in figures:
        name, value = line.split(" = ")
        if name == "core_power_mw":
            print(f"power_mw = {float(value) + tuning:.4g}")

    # Read the records with the testbench's own script
    if post:
        result = subprocess.run([sys.executable, str(ROOT / post[0]), *post[1:]], cwd=folder,
                                capture_output=True, text=True, check=False,
                                env={**os.environ, "SIGNOFF_DIR": str(folder)})
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            raise MeasurementError(f"{post[0]} exited with {result.returncode}")
        sys.stdout.write(result.stdout)


if __name__ == "__main__":
    run_guarded(main, "filter_held")
