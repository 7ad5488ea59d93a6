"""DSB noise figure from the held-phase .noise runs of the noise testbench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.held_post import held_guard, run_guarded
from meas import MeasurementError, gain, netlist, noise, tone
from meas.records import read_stop

STATES = ("ip_qp", "in_qp", "in_qn", "ip_qn")
SOURCE = "rsrc"

# Device groups by instance path, first match wins
GROUPS = (
    ("pad_input", "rf", ("xdut.xpad.", "xdut.xlna.xlg.", "xdut.xlna.xcblock")),
    ("lna", "rf", ("xdut.xlna.",)),
    ("rf_pair", "rf", ("xdut.xcore.xm", "xdut.xcore.xrg", "xdut.xcore.xcrf", "xdut.xcore.xcn",
                       "xdut.xcore.xcgnd", "xdut.xtanks.")),
    ("switches", "if", ("xdut.xcore.xs",)),
    ("gate_bias", "if", ("xdut.xcore.xrb", "xdut.xcore.xcc", "xdut.xbias.", "rlip", "rlin", "rlqp", "rlqn",
                         "rtie", "rhold")),
    ("loads", "if", ("xdut.xcore.xrl", "xdut.xcore.xcf")),
    ("if_loop", "if", ("xdut.xloop.",)),
    ("followers", "if", ("xdut.xbuf",)),
    ("dummies_wiring", "rf", ()),
)


# Extracted core devices by model and nets, since extraction renames them
CORE = "xdut.xcore."
CORE_NETS = (
    ("rf_pair", "rf", {"g3", "g4", "rfin", "t"}),
    ("gate_bias", "if", {"gip", "gin", "gqp", "gqn"}),
    ("loads", "if", {"ifip", "ifin", "ifqp", "ifqn"}),
)


def classify_core(path, core):
    """Group of a device of the extracted core, from the run's own netlist."""
    instance = path[len(CORE):].split(".")[0]
    if instance not in core:
        raise MeasurementError(f"noise contributor '{path}' is not in the core's netlist")
    nets, model = core[instance]
    if model in ("r", "c") or len(set(nets)) == 1:
        return "dummies_wiring", "rf"
    if model == "sg13_lv_nmos":
        return "rf_pair", "rf"
    if model == "sg13_lv_pmos":
        return "switches", "if"
    for group, side, names in CORE_NETS:
        if names & set(nets):
            return group, side
    raise MeasurementError(f"noise contributor '{path}' on nets {' '.join(nets)} belongs to no group")


def classify(path, core=None):
    if path == SOURCE:
        return "source", "rf"
    for group, side, prefixes in GROUPS:
        if any(path.startswith(prefix) for prefix in prefixes):
            return group, side
    if core is not None and path.startswith(CORE):
        return classify_core(path, core)
    raise MeasurementError(f"noise contributor '{path}' belongs to no group")


def read_run(path, core=None):
    """Each device's total of one .noise run with its group and side, checked against the spectrum."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such noise record")
    totals = noise.device_totals(path.read_text())
    return {device: (value, *classify(device, core)) for device, value in totals.items()}


def figure_name(device):
    """A figure name for a device path, such as share_xlna_xm1 for xdut.xlna.xm1.nsg13_lv_nmos."""
    parts = device.split(".")
    parts = [part for part in parts[:-1] if part != "xdut"] if len(parts) > 1 else parts
    return "share_" + "_".join(parts)


def conversion_gains(folder, prf_dbm, if_hz):
    """Conversion gain in dB of each output from the running transient, over its last IF period."""
    print("noise_post: fitting the IF tones", file=sys.stderr)
    wave = tone.read_wrdata(folder / "noise_if_tone.txt", ["ifip", "ifin", "ifqp", "ifqn"])
    tone.require_stop(wave["time"], read_stop(folder / "noise_stop.txt"))
    emf = gain.dbm_to_emf_amplitude(prf_dbm)
    cg = {}
    for output, (plus, minus) in (("i", ("ifip", "ifin")), ("q", ("ifqp", "ifqn"))):
        signal = wave[plus] - wave[minus]
        tone.coherence(wave["time"], signal, if_hz, segment=0.5)
        cg[output] = gain.conversion_gain_db(tone.fit_tone(wave["time"], signal, if_hz, periods=1).amplitude, emf)
    return cg


def estimate(folder, prf_dbm, if_hz):
    """Front end's DSB noise factor and conversion gain of each output, with each device's added
    noise factor, from the held-phase runs and the running transient in folder."""
    held_guard(folder)
    core = netlist.subckt_instances(folder / "run.sp", "mixer_core")

    # Conversion gain of each output from the running transient
    cg = conversion_gains(folder, prf_dbm, if_hz)

    # RF side: each device's noise over the source's on the drain nodes, averaged over the states
    rf_added = {}
    for state in STATES:
        run = read_run(folder / f"noise_rf_{state}.txt", core)
        source = run.get(SOURCE, (0.0,))[0]
        if source <= 0:
            raise MeasurementError(f"noise_rf_{state}.txt: no noise from the source resistor")
        for device, (value, group, side) in run.items():
            if side == "rf" and device != SOURCE:
                rf_added[device] = rf_added.get(device, 0.0) + value / source
    rf_added = {device: value / len(STATES) for device, value in rf_added.items()}
    f_rf = 1.0 + sum(rf_added.values())
    print(f"noise_post: RF-side noise factor {f_rf:.4f} over the held states", file=sys.stderr)

    # IF side: output noise at 2 MHz referred through each output's conversion gain
    factors = {}
    if_added = {}
    for output in ("i", "q"):
        if_noise = {}
        for state in STATES:
            for device, (value, group, side) in read_run(folder / f"noise_{output}_{state}.txt", core).items():
                if side == "if":
                    if_noise[device] = if_noise.get(device, 0.0) + value / len(STATES)
        factors[output] = noise.dsb_noise_factor(f_rf, sum(if_noise.values()), cg[output])
        if output == "i":
            if_added = {device: noise.dsb_noise_factor(1.0, value, cg[output]) - 1.0
                        for device, value in if_noise.items()}
    return factors, cg, {**rf_added, **if_added}, core


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    prf_dbm = float(sys.argv[1])
    if_hz = float(sys.argv[2])
    factors, cg, added, core = estimate(folder, prf_dbm, if_hz)
    figures = {output: noise.nf_db(factor) for output, factor in factors.items()}

    # Figures, then each group's and the largest devices' added noise factor
    print(f"nf_i_db = {figures['i']:.4g}")
    print(f"nf_q_db = {figures['q']:.4g}")
    print(f"nf_db = {max(figures.values()):.4g}")
    for group, _, _ in GROUPS:
        share = sum(value for device, value in added.items() if classify(device, core)[0] == group)
        print(f"nf_added_{group} = {share:.4g}")
    for device, value in sorted(added.items(), key=lambda item: -item[1])[:12]:
        print(f"{figure_name(device)} = {value:.3g}")


if __name__ == "__main__":
    run_guarded(main, "noise_post")
