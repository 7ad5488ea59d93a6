"""Input 1 dB compression point from the stepped p1db transient"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, compression, gain, tone

LEVELS_DBM = list(range(-45, 0, 5))
STEP = 100e-9
IF_HZ = 20e6

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = tone.read_wrdata(folder / "p1db_if.txt", ["ifip", "ifin", "ifqp", "ifqn"])
    time = wave["time"]
    if time[-1] < len(LEVELS_DBM) * STEP * 0.999:
        raise MeasurementError("the transient stops before its last step")

    # Fit each output over the last IF period of every step
    points = {}
    for output, (plus, minus) in (("i", ("ifip", "ifin")), ("q", ("ifqp", "ifqn"))):
        signal = wave[plus] - wave[minus]
        gains = []
        for step, level in enumerate(LEVELS_DBM):
            inside = time <= (step + 1) * STEP * (1 + 1e-9)
            fit = tone.fit_tone(time[inside], signal[inside], IF_HZ, periods=1)
            gains.append(gain.conversion_gain_db(fit.amplitude, gain.dbm_to_emf_amplitude(level)))
        print(f"p1db_post: {output} gains " + " ".join(f"{value:.2f}" for value in gains), file=sys.stderr)
        points[output] = compression.input_p1db(LEVELS_DBM, gains)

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
