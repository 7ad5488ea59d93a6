"""indfold model bench: block runs, parameter fit and comparison with the transistors"""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasurementError, compression, gain, image, model_fit, tone
from meas.records import read_levels, read_stop

# Blocks that stay schematic; the mixer core comes from the sign-off netlist
SCHEMATICS = ["coil", "pad_esd", "lna", "fold_tanks", "if_buffer", "bias", "if_loop"]

RF_HZ = 2.44e9
INPUT_HZ = [2.40e9, 2.44e9, 2.48e9]
GAIN_LO_HZ = 2.42e9
GAIN_IF_HZ = 20e6
GAIN_PRF_DBM = -40
CORE_IF_HZ = 40e6
LO_EDGE_S = 50e-12
LOAD_F = 2e-12

# LNA transient: levels as receiver input powers, the end of each and the RF periods fitted
LNA_SMALL_DBM = -40
LNA_LARGE_DBM = -23
LNA_ENDS_S = [6e-9, 12e-9]
LNA_PERIODS = 5

# Core run levels, as the receiver input powers whose gate amplitudes they copy, and their windows
CORE_SMALL_DBM = GAIN_PRF_DBM
CORE_LARGE_DBM = -21
CORE_SMALL_END_S = 90e-9
CORE_LARGE_END_S = 121e-9

# Model compression steps: two references, 1 dB steps about the 1 dB point, then 2 dB steps to 0 dBm
STEP_LEVELS_DBM = [-45, -40] + list(range(-34, -14)) + list(range(-14, 1, 2))
STEP_SETTLE_S = 30e-9
STEP_LENGTH_S = 55e-9

IF_COLUMNS = ["ifip", "ifin", "ifqp", "ifqn"]

CARD_ORDER = ["rin", "lin", "cin", "a_lna", "f_lna", "q_lna", "vsat_lna", "vsat", "vlo", "clo",
              "g_mix", "f_if", "rout", "vcm", "idd"]


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"${name} is not set; run this bench through signoff")
    return value


def write_deck(template, folder, name, params=None, transistors=True):
    """Write a run deck: the template's title, the corner's header and netlists, then its body."""
    text = (ROOT / template).read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    lines = [title]
    if transistors:
        lines.append(f".include {environment('SIGNOFF_HEADER')}")
        lines.append(f".include {environment('SIGNOFF_NETLIST')}")
        lines += [f".include {ROOT / 'circuits' / (cell + '.spice')}" for cell in SCHEMATICS]
    else:
        lines.append(f".param vdd={float(environment('SIGNOFF_VDD')):.6g}")
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value:.9g}")
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n" + body)
    return deck


def simulate(deck, outputs):
    """Run ngspice on one deck and fail unless it ends cleanly and writes its outputs."""
    folder = deck.parent
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(deck.with_suffix(".log"), "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False,
                                env={**os.environ, "ROOT": str(ROOT)})
    text = deck.with_suffix(".log").read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"ngspice stopped with {result.returncode} on {deck.name}")
    for marker in ("Error:", "error:", "Timestep too small", "no such vector"):
        if marker in text:
            raise MeasurementError(f"{deck.name}: ngspice printed '{marker}'")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasurementError(f"{deck.name} wrote no {output}")


def read_record(folder, name, columns, stop_name):
    """A transient record of a run, refused unless it reaches the stop time that its deck wrote."""
    wave = tone.read_wrdata(folder / name, columns)
    tone.require_stop(wave["time"], read_stop(folder / stop_name))
    return wave


def read_blocks(folder):
    levels = read_levels(folder / "blocks.txt", ["op", "zin", "gate", "lo", "ifnode", "ifout"])
    for key, count in (("op", 3), ("zin", 6), ("gate", 3), ("lo", 3), ("ifnode", 2), ("ifout", 2)):
        if len(levels[key]) != count:
            raise MeasurementError(f"blocks.txt: {key} holds {len(levels[key])} values, not {count}")
    return levels


def fit_steering(folder, swing):
    """Gate steering scale from the I quad's RF output against the gate difference."""
    data = tone.read_table(folder / "blocks_steer.txt", 3)
    difference = data[:, 0]
    output = data[:, 1] + 1j * data[:, 2]

    # project on the phase at the most positive difference, so the curve keeps its sign
    reference = output[-1] / abs(output[-1])
    steering = np.real(output * np.conj(reference))
    return model_fit.steering_slope(difference, steering, swing)


def lna_compression(folder):
    """Pin amplitudes and the LNA's gain ratio between the two levels of the held transient."""
    wave = read_record(folder, "blocks_lna.txt", ["rfin", "g3"], "blocks_stop.txt")
    time = wave["time"]
    if time[-1] < LNA_ENDS_S[-1] * 0.999:
        raise MeasurementError("the LNA transient stops before its large level")
    pins, gains = [], []
    for end in LNA_ENDS_S:
        inside = time <= end * (1 + 1e-9)
        pin = tone.fit_tone(time[inside], wave["rfin"][inside], RF_HZ, periods=LNA_PERIODS)
        gate = tone.fit_tone(time[inside], wave["g3"][inside], RF_HZ, periods=LNA_PERIODS)
        pins.append(pin.amplitude)
        gains.append(gate.amplitude / pin.amplitude)
    return pins[0], pins[1], gains[1] / gains[0]


def if_tones(wave, freq, periods):
    """Fit the I and Q differential tones over the last periods of a record."""
    return {name: tone.fit_tone(wave["time"], wave[plus] - wave[minus], freq, periods=periods)
            for name, (plus, minus) in (("i", ("ifip", "ifin")), ("q", ("ifqp", "ifqn")))}


def core_gains(folder):
    """Core gain from the gate at both levels, with the gate amplitudes and the output level."""
    wave = read_record(folder, "core_steps.txt", IF_COLUMNS + ["g3"], "core_steps_stop.txt")
    time = wave["time"]
    if time[-1] < CORE_LARGE_END_S * 0.999:
        raise MeasurementError("the core run stops before its large level")
    rf_periods = round(RF_HZ / CORE_IF_HZ)
    result = []
    for end in (CORE_SMALL_END_S, CORE_LARGE_END_S):
        inside = time <= end * (1 + 1e-9)
        gate = tone.fit_tone(time[inside], wave["g3"][inside], RF_HZ, periods=rf_periods)
        gains = {}
        for name, (plus, minus) in (("i", ("ifip", "ifin")), ("q", ("ifqp", "ifqn"))):
            signal = (wave[plus] - wave[minus])[inside]
            fitted = tone.fit_tone(time[inside], signal, CORE_IF_HZ, periods=1)
            gains[name] = fitted.amplitude / gate.amplitude
        result.append((gate.amplitude, gains))

    # output level over the small level's window
    window = (time > CORE_SMALL_END_S - 1 / CORE_IF_HZ) & (time <= CORE_SMALL_END_S)
    level = np.mean([np.mean(wave[name][window]) for name in ("ifip", "ifin", "ifqp", "ifqn")])
    return result, float(level)


def fit_parameters(folder, vdd):
    """Model parameters from the block runs of this corner."""
    blocks = read_blocks(folder)
    _, vbsw, lna_current = blocks["op"]
    impedances = [complex(*blocks["zin"][index:index + 2]) for index in (0, 2, 4)]
    rin, lin, cin = model_fit.input_series(INPUT_HZ, impedances)
    a_lna, f_lna, q_lna = model_fit.bandpass(INPUT_HZ, blocks["gate"])
    lna_gain = a_lna * model_fit.bandpass_gain(RF_HZ, f_lna, q_lna)
    lo_real, lo_imag, coupling = blocks["lo"]
    clo = lo_imag / (2 * math.pi * GAIN_LO_HZ)
    if clo <= 0 or lo_real < 0:
        raise MeasurementError(f"LO pin admittance {lo_real:.4g}{lo_imag:+.4g}j is not capacitive")
    f_if = model_fit.pole_hz(GAIN_IF_HZ, *blocks["ifnode"])
    rout = blocks["ifout"][0]
    if rout <= 0:
        raise MeasurementError(f"follower output resistance {rout:.4g} ohm")

    # LO limiter slope: the gate steering scale referred to the pins by the coupling ratio
    swing = coupling * vdd
    vlo = fit_steering(folder, swing) / coupling
    log(f"LNA current {lna_current * 1e3:.3f} mA, vbsw {vbsw:.3f} V, rin {rin:.2f} ohm, lin {lin * 1e9:.3f} nH, "
        f"cin {cin * 1e15:.1f} fF, "
        f"LNA to gate {20 * math.log10(lna_gain):.2f} dB at 2.44 GHz, band-pass at "
        f"{f_lna / 1e9:.3f} GHz with Q {q_lna:.2f}, clo {clo * 1e15:.0f} fF, "
        f"coupling {coupling:.3f}, vlo {vlo:.3f} V, IF pole {f_if / 1e6:.0f} MHz, "
        f"rout {rout:.0f} ohm")
    # LNA compression on the pin voltage
    small, large, ratio = lna_compression(folder)
    vsat_lna = model_fit.fit_vsat(small, large, ratio)
    log(f"LNA {20 * math.log10(ratio):.3f} dB at {large * 1e3:.1f} mV on the pin, vsat {vsat_lna:.3f} V")
    return {"rin": rin, "lin": lin, "cin": cin, "a_lna": a_lna, "f_lna": f_lna, "q_lna": q_lna,
            "vsat_lna": vsat_lna,
            "vlo": vlo, "clo": clo, "f_if": f_if, "rout": rout, "idd": lna_current}


def gate_amplitude(params, p_dbm):
    """Gate amplitude that the receiver's LNA gives at an input power."""
    omega = 2 * math.pi * RF_HZ
    impedance = complex(params["rin"], omega * params["lin"] - 1 / (omega * params["cin"]))
    pin = gain.dbm_to_emf_amplitude(p_dbm) * abs(impedance / (impedance + 50))
    lna_gain = params["a_lna"] * model_fit.bandpass_gain(RF_HZ, params["f_lna"], params["q_lna"])
    return lna_gain * pin * model_fit.tanh_gain(pin, params["vsat_lna"])


def mixer_gain(params, small_gate, core_gain, vdd):
    """g_mix that makes the model copy the core's gain at the core run's IF and gate level."""
    period = 1 / (RF_HZ - CORE_IF_HZ)
    tau = 50 * params["clo"]
    _, wave = model_fit.lo_wave(vdd, period, LO_EDGE_S, tau)
    coefficient = model_fit.mixing_coefficient(wave, params["vlo"])
    output_pole = 1 / (2 * math.pi * params["rout"] * LOAD_F)
    shape = (coefficient * model_fit.tanh_gain(small_gate, params["vsat"])
             * model_fit.pole_gain(CORE_IF_HZ, params["f_if"])
             * model_fit.pole_gain(CORE_IF_HZ, output_pole))
    return core_gain / shape


def write_card(folder, params):
    values = " ".join(f"{key}={params[key]:.6g}" for key in CARD_ORDER)
    card = folder / "model_card.spice"
    card.write_text(f"* indfold model parameters, written by model/characterise.py at corner "
                    f"{os.environ.get('SIGNOFF_CORNER', '?')}\n"
                    f".model indfold_model indfold {values}\n")
    return card


def write_steps(folder, levels):
    """Write the stepped RF source of the model's compression run; return each step's end."""
    points = []
    ends = []
    time = 0.0
    for index, level in enumerate(levels):
        emf = gain.dbm_to_emf_amplitude(level)
        start = time + (1e-9 if index else 0.0)
        time += STEP_SETTLE_S + STEP_LENGTH_S if index == 0 else STEP_LENGTH_S
        points += [f"{start:.12g} {emf:.9g}", f"{time:.12g} {emf:.9g}"]
        ends.append(time)
    (folder / "model_steps_source.spice").write_text(
        "* stepped RF EMF, written by model/characterise.py\n"
        f"vemf emf 0 pwl({' '.join(points)})\n"
        f".csparam tstop={ends[-1]:.12g}\n")
    return ends


def model_compression(folder, levels):
    """Gain of the model at every step, for each output."""
    ends = write_steps(folder, levels)
    deck = write_deck("model/decks/model_steps.sp", folder, "model_steps.sp", transistors=False)
    simulate(deck, ["model_steps.txt"])
    wave = tone.read_wrdata(folder / "model_steps.txt", ["ifip", "ifin", "ifqp", "ifqn"])
    tone.require_stop(wave["time"], ends[-1])
    curves = {name: compression.step_gains(wave["time"], wave[plus] - wave[minus], levels, ends,
                                           GAIN_IF_HZ)
              for name, (plus, minus) in (("i", ("ifip", "ifin")), ("q", ("ifqp", "ifqn")))}

    # keep the curve for the datasheet's plots
    rows = [f"{level} {gain_i:.6g} {gain_q:.6g}"
            for level, gain_i, gain_q in zip(levels, curves["i"], curves["q"])]
    (folder / "model_compression.txt").write_text(
        "* input dBm, model gain I dB, model gain Q dB\n" + "\n".join(rows) + "\n")
    return curves


def gains_db(fits, p_dbm):
    emf = gain.dbm_to_emf_amplitude(p_dbm)
    return {name: gain.conversion_gain_db(fit.amplitude, emf) for name, fit in fits.items()}


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    if not (ROOT / "build/model/indfold.osdi").is_file():
        raise MeasurementError("build/model/indfold.osdi is missing; run make model")

    # Receiver blocks in small signal
    log("running the receiver blocks in small signal")
    lna_levels = {"emf_small": gain.dbm_to_emf_amplitude(LNA_SMALL_DBM),
                  "emf_large": gain.dbm_to_emf_amplitude(LNA_LARGE_DBM)}
    simulate(write_deck("model/decks/blocks.sp", folder, "blocks.sp", lna_levels),
             ["blocks.txt", "blocks_steer.txt", "blocks_lna.txt", "blocks_stop.txt"])
    params = fit_parameters(folder, vdd)

    # Core at the gate levels that -40 and -21 dBm give at the receiver input
    small_target = gate_amplitude(params, CORE_SMALL_DBM)
    large_target = gate_amplitude(params, CORE_LARGE_DBM)
    log(f"running the core at {small_target * 1e3:.1f} and {large_target * 1e3:.1f} mV on the gate")
    # The coupling MIM and the gate form a divider of about 0.9
    deck = write_deck("model/decks/core_steps.sp", folder, "core_steps.sp",
                      {"emf_small": small_target / 0.9, "emf_large": large_target / 0.9})
    simulate(deck, ["core_steps.txt", "core_dc.txt", "core_steps_stop.txt"])
    levels, vcm = core_gains(folder)
    (small, gains_small), (large, gains_large) = levels
    core_small = min(gains_small.values())
    ratio = min(gains_large[name] / gains_small[name] for name in gains_small)
    params["vsat"] = model_fit.fit_vsat(small, large, ratio)
    params["g_mix"] = mixer_gain(params, small, core_small, vdd)
    params["vcm"] = vcm
    params["idd"] += -read_levels(folder / "core_dc.txt", ["idd"])["idd"][0]
    log(f"core gain {20 * math.log10(core_small):.3f} dB at {small * 1e3:.1f} mV, "
        f"{20 * math.log10(ratio):.3f} dB at {large * 1e3:.1f} mV, vsat {params['vsat']:.3f} V, "
        f"g_mix {params['g_mix']:.3f}, output level {vcm:.3f} V")
    card = write_card(folder, params)
    log(f"wrote {card}")

    # Model with the gain testbench's stimulus, then stepped for its compression
    log("running the model with the gain testbench's stimulus")
    simulate(write_deck("model/decks/model_gain.sp", folder, "model_gain.sp", transistors=False),
             ["model_if.txt", "model_gain_stop.txt"])
    model_wave = read_record(folder, "model_if.txt", IF_COLUMNS, "model_gain_stop.txt")
    model_tones = if_tones(model_wave, GAIN_IF_HZ, 2)
    model_gains = gains_db(model_tones, GAIN_PRF_DBM)
    quadrature = image.image_rejection(model_tones["i"].amplitude, model_tones["i"].phase_deg,
                                       model_tones["q"].amplitude, model_tones["q"].phase_deg)
    if not image.quadrature_ok(quadrature):
        raise MeasurementError("the model's IFQ does not lead its IFI by 90 degrees")
    lna_gain = params["a_lna"] * model_fit.bandpass_gain(RF_HZ, params["f_lna"], params["q_lna"])
    print(f"lna_gate_gain_db = {20 * math.log10(lna_gain):.4g}")
    print(f"core_gain_db = {20 * math.log10(core_small):.4g}")
    print(f"cg_db = {min(model_gains.values()):.4g}")
    log("running the model's compression steps")
    curves = model_compression(folder, STEP_LEVELS_DBM)
    ip1db = min(compression.input_p1db(STEP_LEVELS_DBM, curves[name])[0] for name in curves)
    print(f"ip1db_dbm = {ip1db:.4g}")

    # Whole receiver on transistors, the gain testbench itself
    log("running the receiver on transistors with the gain testbench")
    simulate(write_deck("benches/gain.sp", folder, "receiver.sp"),
             ["gain_if.txt", "gain_dc.txt", "gain_stop.txt"])
    receiver_wave = read_record(folder, "gain_if.txt", IF_COLUMNS, "gain_stop.txt")
    receiver_gains = gains_db(if_tones(receiver_wave, GAIN_IF_HZ, 1), GAIN_PRF_DBM)
    for name in ("i", "q"):
        log(f"{name}: model {model_gains[name]:.3f} dB, transistors {receiver_gains[name]:.3f} dB")
    error = model_fit.gain_error_db(model_gains, receiver_gains)
    print(f"transistor_cg_db = {min(receiver_gains.values()):.4g}")
    print(f"cg_error_db = {error:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
