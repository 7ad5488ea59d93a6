"""LO divider holding its division: LO cycles per LO2 cycle in every 16 LO2 periods of a long run"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, lo, tone
from meas.records import read_levels, read_stop

PINS = ["loip", "loin", "loqp", "loqn"]
WINDOW_PERIODS = 16
# The windows start once the divider's bias filter and the chains' AC coupling have settled. Until
# about 4 ns the pins' phase still moves against LO2, by some 10 ps a window at fast transistors
# and -40 C, and an edge may cross a window's bound.
START_S = 5e-9
# A divider just outside its lock range keeps step for tens of nanoseconds
MIN_STOP_S = 80e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Check that the record reaches the deck's stop time
    print("dividerhold_post: reading the LO record", file=sys.stderr)
    wave = tone.read_wrdata(folder / "divider_lo.txt", ["lo2p", "lo2n"] + PINS)
    time = wave["time"]
    stop = read_stop(folder / "divider_stop.txt")
    tone.require_stop(time, stop)
    if stop < MIN_STOP_S * (1 - 1e-6):
        raise MeasurementError(f"the run stops at {stop * 1e9:.3f} ns, before {MIN_STOP_S * 1e9:.0f} ns")
    vdd = read_levels(folder / "divider_dc.txt", ["vdd"])["vdd"][0]

    # LO cycles per LO2 cycle in every window at every pin, 0.5 for a division by two. Each pin's
    # windows have their own bounds, within an LO2 period of the other pins'.
    lo2 = wave["lo2p"] - wave["lo2n"]
    runs = [lo.cycles_per_window(time, lo2, wave[pin] - 0.5 * vdd, WINDOW_PERIODS, START_S) for pin in PINS]
    for index, window in enumerate(runs[0][0]):
        values = " ".join(f"{figures[index]:.4f}" for _, figures in runs)
        print(f"dividerhold_post: from {window[0] * 1e9:7.3f} ns {values}", file=sys.stderr)
    print(f"lo_per_lo2 = {lo.worst([value for _, figures in runs for value in figures], 0.5):.5g}")

    # How long the division held: to the start of the first window off 0.5 at any pin, or to the
    # end of the last window
    held = []
    for windows, figures in runs:
        off = [window[0] for window, value in zip(windows, figures) if value != 0.5]
        held.append(off[0] if off else windows[-1][1])
    print(f"held_ns = {min(held) * 1e9:.4g}")

if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"dividerhold_post: {error}", file=sys.stderr)
        sys.exit(1)
