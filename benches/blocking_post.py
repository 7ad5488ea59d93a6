"""Compression of the wanted tone by blockers in the channel filter"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.held_post import run_guarded
from meas import filter, tone
from meas.records import read_stop

PINS = ["oip", "oin", "oqp", "oqn"]
RUNS = {"ref": "blocking_ref.txt", "hi": "blocking_hi.txt", "lo": "blocking_lo.txt"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    stop = read_stop(folder / "blocking_stop.txt")

    # Fit the wanted tone on OI of every run
    amplitudes = {}
    for name, record in RUNS.items():
        print(f"blocking_post: reading {record}", file=sys.stderr)
        wave = tone.read_wrdata(folder / record, PINS)
        tone.require_stop(wave["time"], stop)
        amplitudes[name] = filter.tone_amplitude(wave["time"], wave["oip"] - wave["oin"])
        print(f"blocking_post: {name} tone {amplitudes[name] * 1e3:.5g} mV", file=sys.stderr)

    # Print each blocker's compression and the larger one
    drops, worst = filter.compression(amplitudes["ref"], {"hi": amplitudes["hi"], "lo": amplitudes["lo"]})
    print(f"comp_hi_db = {drops['hi']:.4g}")
    print(f"comp_lo_db = {drops['lo']:.4g}")
    print(f"comp_db = {worst:.4g}")


if __name__ == "__main__":
    run_guarded(main, "blocking_post")
