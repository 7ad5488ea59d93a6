"""Input 1 dB compression point from the stepped p1db transient"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, compression, tone
from meas.records import read_stop

# Steps of p1db.sp and the end of each. The first sets the small-signal reference, at the gain
# testbench's level. No step is run at -35 or -30 dBm, because a 1 dB crossing below -25 dBm fails
# the limit whichever steps bracket it.
LEVELS_DBM = [-40, -25, -20, -15, -10, -5]
STEP_ENDS = [115e-9, 175e-9, 235e-9, 295e-9, 355e-9, 415e-9]
REFERENCE_STEPS = 1
IF_HZ = 20e6


def step_gains(path):
    """Conversion gain of each output in every step of a p1db_if.txt record.

    The record must reach the stop time in the p1db_stop.txt beside it.
    """
    wave = tone.read_wrdata(path, ["ifip", "ifin", "ifqp", "ifqn"])
    try:
        tone.require_stop(wave["time"], read_stop(Path(path).with_name("p1db_stop.txt")))
        return {output: compression.step_gains(wave["time"], wave[plus] - wave[minus], LEVELS_DBM,
                                               STEP_ENDS, IF_HZ)
                for output, (plus, minus) in (("i", ("ifip", "ifin")), ("q", ("ifqp", "ifqn")))}
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Fit each output over the last IF period of every step
    points = {}
    for output, gains in step_gains(folder / "p1db_if.txt").items():
        print(f"p1db_post: {output} gains " + " ".join(f"{value:.2f}" for value in gains), file=sys.stderr)
        points[output] = compression.input_p1db(LEVELS_DBM, gains, REFERENCE_STEPS)

    # Report the output that compresses first
    output = min(points, key=lambda name: points[name][0])
    print(f"ip1db_i_dbm = {points['i'][0]:.4g}")
    print(f"ip1db_q_dbm = {points['q'][0]:.4g}")
    print(f"last_step_compression_db = {points[output][1]:.4g}")
    print(f"ip1db_dbm = {points[output][0]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"p1db_post: {error}", file=sys.stderr)
        sys.exit(1)
