"""LO divider figures at the receiver's LO pins"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, lo, tone
from meas.records import read_levels, read_stop

PINS = ["loip", "loin", "loqp", "loqn"]
READ_PERIODS = 8


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Check that the record reaches the deck's stop time
    print("divider_post: reading the LO record", file=sys.stderr)
    wave = tone.read_wrdata(folder / "divider_lo.txt", ["lo2p", "lo2n"] + PINS)
    time = wave["time"]
    tone.require_stop(time, read_stop(folder / "divider_stop.txt"))
    levels = read_levels(folder / "divider_dc.txt", ["power_mw", "vdd"])
    vdd = levels["vdd"][0]
    print(f"power_mw = {levels['power_mw'][0]:.4g}")

    # LO cycles per LO2 cycle at every pin, 0.5 for a division by two
    lo2 = wave["lo2p"] - wave["lo2n"]
    cycles = [lo.cycles_per_input_cycle(time, lo2, wave[pin] - 0.5 * vdd, 2 * READ_PERIODS) for pin in PINS]
    print(f"divider_post: LO cycles per LO2 cycle {', '.join(f'{value:.4f}' for value in cycles)}",
          file=sys.stderr)
    print(f"lo_per_lo2 = {lo.worst(cycles, 0.5):.5g}")
    if min(cycles) < 0.25:
        print("divider_post: a pin does not toggle, so no other figure is measured", file=sys.stderr)
        return

    # Read the other figures over the same LO2 periods
    lo2_period = lo.mean_period(time, lo2, 0.0, time[0])
    start = time[-1] - 2 * READ_PERIODS * lo2_period

    # Duty cycle and edges of every pin
    duties = [lo.duty_cycle(time, wave[pin], 0.5 * vdd, start) for pin in PINS]
    edges = [lo.edge_times(time, wave[pin], 0.1 * vdd, 0.9 * vdd, start) for pin in PINS]
    print(f"duty_min_pct = {min(duties):.4g}")
    print(f"duty_max_pct = {max(duties):.4g}")
    print(f"edge_max_ps = {max(max(pair) for pair in edges) * 1e12:.4g}")

    # I/Q phase error at the LO fundamental
    lo_hz = 1.0 / (2.0 * lo2_period)
    error = lo.quadrature_error_deg(time, wave["loip"] - wave["loin"], wave["loqp"] - wave["loqn"],
                                    lo_hz, READ_PERIODS)
    print(f"iq_error_deg = {error:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"divider_post: {error}", file=sys.stderr)
        sys.exit(1)
