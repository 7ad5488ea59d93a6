"""Complex channel filter figures from its AC testbench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.held_post import run_guarded
from meas import filter

CENTRE_MHZ = 2.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Read the wanted and image runs
    print("filter_post: reading the wanted and image runs", file=sys.stderr)
    response = filter.read_pair(folder / "filter_wanted.txt", folder / "filter_image.txt")
    print(f"filter_post: {response.freq.size} points from {response.freq[0]:.4g} to {response.freq[-1]:.4g} Hz",
          file=sys.stderr)

    # Print the figures of |H(f)| over both sides
    figures = filter.figures(response)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")

    # The centre is the shift cells' gm over the node capacitors, so its error is the common gm/C error
    print(f"gmc_error_pct = {100 * (figures['centre_mhz'] / CENTRE_MHZ - 1):.4g}")


if __name__ == "__main__":
    run_guarded(main, "filter_post")
