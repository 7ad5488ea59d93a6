"""Ringing after the RF kick, with the lone-tank check of the ring testbench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.held_post import held_guard, run_guarded
from meas import MeasurementError, ring, tone

KICK = 1e-9
NODES = ("lna_out", "a", "b")


def residual(wave, name):
    """Ringing from 20 to 25 ns after the kick, relative to the first peak."""
    return ring.residual_db(wave["time"] - KICK, wave[name], start=20e-9, stop=25e-9)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    held_guard(folder)
    worst = None
    for state in ("held", "off"):
        wave = tone.read_wrdata(folder / f"ring_{state}.txt", ["lna_out", "a", "b", "tank200", "tank10"])

        # Prove the deck's integration on the lone tanks first
        high_q, low_q = residual(wave, "tank200"), residual(wave, "tank10")
        print(f"ring_post: {state} run, lone tanks read {high_q:.2f} dB (Q 200) and {low_q:.1f} dB (Q 10)",
              file=sys.stderr)
        if not -7.7 <= high_q <= -5.7 or low_q >= -40:
            raise MeasurementError("the lone RLC tanks do not read -6.7 +- 1 dB and below -40 dB")
        for node in NODES:
            value = residual(wave, node)
            print(f"ring_{state}_{node}_db = {value:.4g}")
            worst = value if worst is None else max(worst, value)
    print(f"residual_db = {worst:.4g}")


if __name__ == "__main__":
    run_guarded(main, "ring_post")
