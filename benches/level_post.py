"""Settled IF level, gate bias and settling time after the LO starts"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, tone
from meas.records import read_levels, read_stop

FINAL_WINDOW_S = 50e-9
AVERAGE_S = 5e-9
SETTLED_MV = 1.0
# The trapezoidal rule at reltol=1e-4 moves 25 ns means of the common mode by up to 0.2 mV from run
# to run, so the final window may drift by 0.5 mV at most.
MAX_DRIFT_MV = 0.5


def settling_time(time, common, final_window=FINAL_WINDOW_S, average=AVERAGE_S, within_mv=SETTLED_MV):
    """Time after which the common mode, averaged over `average`, stays within `within_mv` of its
    mean over the final window."""
    time = np.asarray(time, dtype=float)
    common = np.asarray(common, dtype=float)
    if time.size < 2 or time.shape != common.shape or np.any(np.diff(time) <= 0):
        raise MeasurementError("the common-mode record is empty or not increasing in time")
    if time[-1] - time[0] < final_window + average:
        raise MeasurementError("the common-mode record is shorter than its final window")
    step = average / 50
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, common)
    width = int(round(average / step))
    smooth = np.convolve(values, np.ones(width) / width, mode="valid")
    centres = grid[:smooth.size] + average / 2
    final = values[grid >= time[-1] - final_window].mean()
    outside = np.nonzero(np.abs(smooth - final) * 1e3 > within_mv)[0]
    return 0.0 if outside.size == 0 else float(centres[outside[-1]])


def time_mean(time, values, start, stop):
    """Mean over time from start to stop, weighting each sample by the steps around it."""
    grid = np.linspace(start, stop, int(round((stop - start) / 1e-12)) + 1)
    samples = np.interp(grid, time, values)
    return float((samples.sum() - (samples[0] + samples[-1]) / 2) / (grid.size - 1))


def final_drift(time, common, final_window=FINAL_WINDOW_S):
    """Mean of the second half of the final window less the mean of its first half.

    The simulator's steps crowd at the LO edges, so a plain mean of the samples would weigh the edges
    and move with the step pattern. The means are taken over time.
    """
    time = np.asarray(time, dtype=float)
    common = np.asarray(common, dtype=float)
    end = time[-1]
    start = end - final_window
    if time.size < 2 or start < time[0] or np.count_nonzero(time >= start) < 4:
        raise MeasurementError("too few samples in the final window")
    middle = end - final_window / 2
    return time_mean(time, common, middle, end) - time_mean(time, common, start, middle)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Settled DC levels
    print("level_post: reading the settled levels", file=sys.stderr)
    levels = read_levels(folder / "level_dc.txt", ["power_mw", "vdd", "vif", "gate"])
    vif = levels["vif"]
    gates = levels["gate"]
    if len(vif) != 4 or len(gates) != 4:
        raise MeasurementError("expected four IF levels and four gate means")

    # Settling of the IF common mode, refused unless settled over the final window
    print("level_post: reading the IF common mode", file=sys.stderr)
    wave = tone.read_wrdata(folder / "level_cm.txt", ["common"])
    stop = read_stop(folder / "level_stop.txt")
    tone.require_stop(wave["time"], stop)
    settle = settling_time(wave["time"], wave["common"])
    drift = final_drift(wave["time"], wave["common"]) * 1e3
    print(f"level_post: IF common mode within {SETTLED_MV:g} mV from {settle * 1e9:.1f} ns, "
          f"{drift:+.3f} mV between the halves of the final window", file=sys.stderr)
    if settle > stop - FINAL_WINDOW_S or abs(drift) > MAX_DRIFT_MV:
        raise MeasurementError(f"the IF level is not settled over the final window from "
                               f"{(stop - FINAL_WINDOW_S) * 1e9:.0f} ns")
    print(f"if_cm_drift_mv = {drift:.4g}")
    print(f"if_settle_ns = {settle * 1e9:.4g}")
    print(f"power_mw = {levels['power_mw'][0]:.4g}")
    print(f"vif_lo_v = {min(vif):.4g}")
    print(f"vif_hi_v = {max(vif):.4g}")
    print(f"gate_headroom_mv = {(levels['vdd'][0] - max(gates)) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"level_post: {error}", file=sys.stderr)
        sys.exit(1)
