"""Core conversion gain from the RF pair's gate"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, gain, tone
from meas.records import read_stop

RF_HZ = 2.44e9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--if-hz", type=float, required=True)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Fit the RF tone at the gate and the IF tones over the last two IF periods
    print("core_post: fitting the gate and IF tones", file=sys.stderr)
    wave = tone.read_wrdata(folder / "core_if.txt", ["ifip", "ifin", "ifqp", "ifqn", "g3"])
    time = wave["time"]
    tone.require_stop(time, read_stop(folder / "core_stop.txt"))
    window = 2.0 / args.if_hz
    rf_periods = round(window * RF_HZ)
    gate = tone.fit_tone(time, wave["g3"], RF_HZ, periods=rf_periods)
    print(f"core_post: gate amplitude {gate.amplitude * 1e3:.4g} mV", file=sys.stderr)
    gains = {}
    for name, signal in (("i", wave["ifip"] - wave["ifin"]), ("q", wave["ifqp"] - wave["ifqn"])):
        delta_db, delta_deg = tone.coherence(time, signal, args.if_hz)
        print(f"core_post: {name} last two periods differ by {delta_db:.4f} dB, {delta_deg:.4f} deg",
              file=sys.stderr)
        fitted = tone.fit_tone(time, signal, args.if_hz, periods=2)
        gains[name] = gain.voltage_gain_db(fitted.amplitude, gate.amplitude)
    print(f"core_cg_i_db = {gains['i']:.4g}")
    print(f"core_cg_q_db = {gains['q']:.4g}")
    print(f"core_cg_db = {gain.lower_of(gains)[1]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"core_post: {error}", file=sys.stderr)
        sys.exit(1)
