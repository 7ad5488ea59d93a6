"""DSB noise figure from the held-phase .noise runs of the noise testbench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError, gain, noise, tone

STATES = ("ip_qp", "in_qp", "in_qn", "ip_qn")
SOURCE = "rsrc"

# Device groups by instance path, first match wins
GROUPS = (
    ("pad_input", "rf", ("xdut.xpad.", "xdut.xlna.xlg.", "xdut.xlna.xcblock")),
    ("lna", "rf", ("xdut.xlna.",)),
    ("rf_pair", "rf", ("xdut.xcore.xm", "xdut.xcore.xrg", "xdut.xcore.xcrf", "xdut.xcore.xcn",
                       "xdut.xcore.xcgnd", "xdut.xtanks.")),
    ("switches", "if", ("xdut.xcore.xs",)),
    ("gate_bias", "if", ("xdut.xcore.xrb", "xdut.xcore.xcc", "xdut.xbias.", "rlip", "rlin", "rlqp", "rlqn")),
    ("loads", "if", ("xdut.xcore.xrl", "xdut.xcore.xcf")),
    ("followers", "if", ("xdut.xbuf",)),
)


def classify(path):
    if path == SOURCE:
        return "source", "rf"
    for group, side, prefixes in GROUPS:
        if any(path.startswith(prefix) for prefix in prefixes):
            return group, side
    raise MeasurementError(f"noise contributor '{path}' belongs to no group")


def read_run(path):
    """Group totals of one .noise run, checked against its output spectrum."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such noise record")
    totals = noise.device_totals(path.read_text())
    groups = {}
    for device, value in totals.items():
        group, side = classify(device)
        groups[(group, side)] = groups.get((group, side), 0.0) + value
    return groups


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    prf_dbm = float(sys.argv[1])
    if_hz = float(sys.argv[2])

    # Conversion gain of each output from the running transient
    print("noise_post: fitting the IF tones", file=sys.stderr)
    wave = tone.read_wrdata(folder / "noise_if_tone.txt", ["ifip", "ifin", "ifqp", "ifqn"])
    emf = gain.dbm_to_emf_amplitude(prf_dbm)
    cg = {}
    for output, (plus, minus) in (("i", ("ifip", "ifin")), ("q", ("ifqp", "ifqn"))):
        signal = wave[plus] - wave[minus]
        tone.coherence(wave["time"], signal, if_hz)
        cg[output] = gain.conversion_gain_db(tone.fit_tone(wave["time"], signal, if_hz, periods=2).amplitude, emf)

    # RF side: its own noise factor from the drain nodes, averaged over the held states
    added = {}
    rf_factors = []
    for state in STATES:
        groups = read_run(folder / f"noise_rf_{state}.txt")
        source = groups.get(("source", "rf"), 0.0)
        rf_total = sum(value for (group, side), value in groups.items() if side == "rf")
        rf_factors.append(noise.rf_factor(rf_total, source))
        for (group, side), value in groups.items():
            if side == "rf" and group != "source":
                added[group] = added.get(group, 0.0) + value / source / len(STATES)
    f_rf = sum(rf_factors) / len(rf_factors)
    print(f"noise_post: RF-side noise factor {f_rf:.4f} over the held states", file=sys.stderr)

    # IF side: output noise at 2 MHz referred through each output's conversion gain
    figures = {}
    for output in ("i", "q"):
        if_groups = {}
        for state in STATES:
            for (group, side), value in read_run(folder / f"noise_{output}_{state}.txt").items():
                if side == "if":
                    if_groups[group] = if_groups.get(group, 0.0) + value / len(STATES)
        if_noise = sum(if_groups.values())
        factor = noise.dsb_noise_factor(f_rf, if_noise, cg[output])
        figures[output] = noise.nf_db(factor)
        if output == "i":
            for group, value in if_groups.items():
                added[group] = noise.dsb_noise_factor(1.0, value, cg[output]) - 1.0

    # Figures, worst output first
    print(f"nf_i_db = {figures['i']:.4g}")
    print(f"nf_q_db = {figures['q']:.4g}")
    print(f"nf_db = {max(figures.values()):.4g}")
    for group, _, _ in GROUPS:
        print(f"nf_added_{group} = {added.get(group, 0.0):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
