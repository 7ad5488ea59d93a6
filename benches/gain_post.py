"""Conversion gain, image rejection and DC levels from the gain testbenches"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, gain, image, tone
from meas.records import read_levels, read_stop


def print_front_end_levels(path, lna_ratio):
    levels = read_levels(path, ["power_mw", "m1", "followers", "rf_pair"])
    followers = levels["followers"]
    if len(followers) != 4 or len(levels["rf_pair"]) != 1:
        raise MeasurementError(f"{path.name}: needs four follower currents and one RF pair current")
    current_m1, current_replica = levels["m1"]
    print(f"power_mw = {levels['power_mw'][0]:.4g}")
    print(f"m1_bias_ratio = {current_m1 / (lna_ratio * current_replica):.4g}")
    print(f"follower_ua_max = {max(followers) * 1e6:.4g}")
    print(f"follower_ua_min = {min(followers) * 1e6:.4g}")
    print(f"rf_pair_ma = {levels['rf_pair'][0] * 1e3:.4g}")


def print_receiver_levels(path):
    levels = read_levels(path, ["power_mw", "vif"])
    if len(levels["vif"]) != 4 or len(levels["power_mw"]) != 1:
        raise MeasurementError(f"{path.name}: needs one power and four IF levels")
    print(f"power_mw = {levels['power_mw'][0]:.4g}")
    print(f"vif_lo_v = {min(levels['vif']):.4g}")
    print(f"vif_hi_v = {max(levels['vif']):.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--if-hz", type=float, required=True)
    parser.add_argument("--prf-dbm", type=float, required=True)
    parser.add_argument("--lna-ratio", type=float)
    parser.add_argument("--levels", help="the receiver-with-divider record of power and quad IF levels")
    parser.add_argument("--periods", type=int, choices=(1, 2), default=2)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Check that the IF record reaches the deck's stop time
    print("gain_post: reading the IF record", file=sys.stderr)
    wave = tone.read_wrdata(folder / "gain_if.txt", ["ifip", "ifin", "ifqp", "ifqn"])
    tone.require_stop(wave["time"], read_stop(folder / "gain_stop.txt"))

    # Power and the bias currents, or the quad IF levels behind the divider
    print("gain_post: reading DC levels", file=sys.stderr)
    if args.levels:
        print_receiver_levels(folder / args.levels)
    else:
        if args.lna_ratio is None:
            raise MeasurementError("--lna-ratio is needed without --levels")
        print_front_end_levels(folder / "gain_dc.txt", args.lna_ratio)

    # IF tones over the last IF periods, each half of the window checked against the other
    print("gain_post: fitting the IF tones", file=sys.stderr)
    segment = args.periods / 2
    time = wave["time"]
    in_phase = wave["ifip"] - wave["ifin"]
    quadrature = wave["ifqp"] - wave["ifqn"]
    for name, signal in (("I", in_phase), ("Q", quadrature)):
        delta_db, delta_deg = tone.coherence(time, signal, args.if_hz, segment=segment)
        print(f"gain_post: {name} halves of the window differ by {delta_db:.4f} dB, {delta_deg:.4f} deg",
              file=sys.stderr)
    common = (wave["ifip"] + wave["ifin"] + wave["ifqp"] + wave["ifqn"]) / 4
    previous, last = tone.period_fits(time, common, args.if_hz, 2, segment)
    print(f"if_cm_drift_mv = {(last.offset - previous.offset) * 1e3:.4g}")
    tone_i = tone.fit_tone(time, in_phase, args.if_hz, periods=args.periods)
    tone_q = tone.fit_tone(time, quadrature, args.if_hz, periods=args.periods)

    # Gain and image rejection, refused unless IFQ leads IFI
    emf = gain.dbm_to_emf_amplitude(args.prf_dbm)
    gains = {"i": gain.conversion_gain_db(tone_i.amplitude, emf),
             "q": gain.conversion_gain_db(tone_q.amplitude, emf)}
    result = image.image_rejection(tone_i.amplitude, tone_i.phase_deg,
                                   tone_q.amplitude, tone_q.phase_deg)
    signed = tone.wrap_deg(tone_q.phase_deg - tone_i.phase_deg)
    print(f"quad_phase_deg = {signed:.4g}")
    if not image.quadrature_ok(result):
        raise MeasurementError(f"IFQ does not lead IFI by 90 degrees (Q minus I is {signed:.1f} deg)")
    print(f"cg_i_db = {gains['i']:.4g}")
    print(f"cg_q_db = {gains['q']:.4g}")
    print(f"cg_db = {gain.lower_of(gains)[1]:.4g}")
    print(f"irr_db = {result.irr_db:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"gain_post: {error}", file=sys.stderr)
        sys.exit(1)
