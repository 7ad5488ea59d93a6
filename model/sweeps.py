"""indfold model sweeps: compression, gain across the band and the IF spectrum"""
import argparse
import math
import os
import shutil
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
from meas import MeasurementError, compression, gain, spectrum, tone  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Compression: the gain testbench's LO and RF, 1 dB steps
COMPRESSION_DBM = list(range(-60, 1))

# Band: LO across the band with the RF tone at the product's own IF above it
BAND_IF_HZ = 2e6
BAND_LO_HZ = [2.400e9 + step * 2e6 for step in range(41)] + [2.4815e9]
BAND_PRF_DBM = -40
BAND_SETTLE_S = 30e-9
BAND_STEP_S = 0.1e-9
BAND_RELTOL = 1e-4

# Spectrum at tt: a long record and a windowed FFT of I + jQ from SPECTRUM_START_S on
SPECTRUM_CORNER = "tt"
SPECTRUM_LO_HZ = 2.44e9
SPECTRUM_STOP_S = 20e-6
SPECTRUM_START_S = 1e-6
SPECTRUM_STEP_S = 0.25e-9
SPECTRUM_RELTOL = 1e-6
SPECTRUM_BAND_HZ = 20e6
SPECTRUM_HARMONICS = range(2, 6)
SPECTRUM_PLOT_HZ = 25e6


def say(message):
    print(f"sweeps: {message}", flush=True)


def corner_supplies():
    """VDD of each corner from the locked limits."""
    with open(ROOT / "signoff/indfold.limits.toml", "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


def prepare(folder, card, vdd):
    """Make a run folder with the corner's card; the model decks read VDD from the environment."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(card, folder / "model_card.spice")
    os.environ["SIGNOFF_VDD"] = f"{vdd:.6g}"


def tone_run(folder, lo_hz, rf_hz, p_dbm, start, stop, step, reltol):
    """Run the model with one RF tone and the gain testbench's LO at lo_hz; return the record."""
    emf = gain.dbm_to_emf_amplitude(p_dbm)
    (folder / "model_tone_source.spice").write_text(
        "* LO and RF of this run, written by model/sweeps.py\n"
        "* These replace the gain testbench's values, because ngspice keeps a parameter's last\n"
        "* definition. tlo and emf are given again, since they were worked out from the old ones.\n"
        f".param flo={lo_hz:.12g} tlo={{1/flo}} frf={rf_hz:.12g} prf_dbm={p_dbm:.6g} emf={emf:.9g}\n"
        f".csparam tstep={step:.6g} tstop={stop:.12g} tstart={start:.12g}\n"
        f".option reltol={reltol:.3g}\n")
    deck = characterise.write_deck("model/decks/model_tone.sp", folder, "model_tone.sp",
                                   transistors=False)
    characterise.simulate(deck, ["model_tone.txt"])
    wave = tone.read_wrdata(folder / "model_tone.txt", ["ifip", "ifin", "ifqp", "ifqn"])
    if wave["time"][-1] < stop * 0.999:
        raise MeasurementError(f"{folder}: the run stops at {wave['time'][-1]:g} s")
    return wave


def run_compression(corner, card, vdd, out):
    folder = out / "compression" / corner
    prepare(folder, card, vdd)
    curves = characterise.model_compression(folder, COMPRESSION_DBM)

    # drop the record of about 150 MB, the curve is kept in model_compression.txt
    (folder / "model_steps.txt").unlink()
    result = {"gain": curves}
    for name, curve in curves.items():
        result[f"p1db_{name}"], result[f"last_{name}"] = compression.input_p1db(COMPRESSION_DBM,
                                                                                curve)
    return result


def run_band_point(corner, card, vdd, out, lo_hz):
    folder = out / "band" / corner / f"{lo_hz / 1e6:.1f}"
    prepare(folder, card, vdd)
    stop = BAND_SETTLE_S + 1 / BAND_IF_HZ
    wave = tone_run(folder, lo_hz, lo_hz + BAND_IF_HZ, BAND_PRF_DBM, BAND_SETTLE_S / 2, stop,
                    BAND_STEP_S, BAND_RELTOL)
    fits = characterise.if_tones(wave, BAND_IF_HZ, 1)

    # drop the record, every point's gains are kept in band.txt
    (folder / "model_tone.txt").unlink()
    return characterise.gains_db(fits, BAND_PRF_DBM)


def run_spectrum(corner, card, vdd, out):
    folder = out / "spectrum" / corner
    prepare(folder, card, vdd)
    # Run at reltol 1e-6, because the bench's 1e-4 leaves the lines at odd multiples of the IF 6 to
    # 15 dB higher, moving with the time step. At 1e-6 halving the time step no longer moves them.
    wave = tone_run(folder, SPECTRUM_LO_HZ, SPECTRUM_LO_HZ + BAND_IF_HZ, BAND_PRF_DBM, 0.0,
                    SPECTRUM_STOP_S, SPECTRUM_STEP_S, SPECTRUM_RELTOL)
    i = wave["ifip"] - wave["ifin"]
    q = wave["ifqp"] - wave["ifqn"]
    points = round((SPECTRUM_STOP_S - SPECTRUM_START_S) / SPECTRUM_STEP_S)
    result = spectrum.complex_spectrum(wave["time"], i, q, SPECTRUM_START_S, SPECTRUM_STOP_S, points)

    # the wanted tone above the LO, with IFQ leading IFI, turns the other way in I + jQ
    wanted = spectrum.line_at(result, -BAND_IF_HZ)
    image = spectrum.line_at(result, BAND_IF_HZ)
    if wanted.amplitude <= image.amplitude:
        raise MeasurementError("the wanted tone is not at -2 MHz in I + jQ")
    lines = {"wanted": wanted, "image": image, "dc": spectrum.line_at(result, 0.0)}
    for order in SPECTRUM_HARMONICS:
        lines[f"h{order}_wanted_side"] = spectrum.line_at(result, -order * BAND_IF_HZ)
        lines[f"h{order}_image_side"] = spectrum.line_at(result, order * BAND_IF_HZ)
    lines["largest_spur"] = spectrum.largest_line(result, -SPECTRUM_BAND_HZ, SPECTRUM_BAND_HZ,
                                                  [0.0, -BAND_IF_HZ])
    known = [0.0] + [sign * order * BAND_IF_HZ for order in range(1, 11) for sign in (1, -1)]
    lines["largest_other"] = spectrum.largest_line(result, -SPECTRUM_BAND_HZ, SPECTRUM_BAND_HZ,
                                                   known)

    # keep the spectrum about the IF for the plot
    keep = np.abs(result.freqs) <= 2 * SPECTRUM_PLOT_HZ
    peak = float(np.max(np.abs(result.values)))
    levels = [spectrum.relative_db(abs(value), peak) for value in result.values[keep]]
    rows = [f"{freq:.6g} {level:.4f}" for freq, level in zip(result.freqs[keep], levels)]
    (folder / "spectrum.txt").write_text("* frequency Hz, bin level dB against the wanted tone's bin "
                                         "(I + jQ, Blackman-Harris)\n" + "\n".join(rows) + "\n")
    (folder / "model_tone.txt").unlink()
    gain_db = gain.conversion_gain_db(wanted.amplitude, gain.dbm_to_emf_amplitude(BAND_PRF_DBM))
    return {"lines": lines, "gain_db": gain_db, "bin_hz": result.bin_hz}


def task(kind, corner, card, vdd, out, *extra):
    """Run one sweep task; return its result or the failure as text."""
    runner = {"compression": run_compression, "band": run_band_point, "spectrum": run_spectrum}[kind]
    try:
        return runner(corner, card, vdd, out, *extra), None
    except (MeasurementError, OSError) as failure:
        return None, str(failure)


def fit_figures(fits, corner):
    """Figures that the model bench printed at a corner (model and transistor gain, error)."""
    log = fits / corner / "spec" / "model" / corner / "command.log"
    figures = {}
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            key, equals, value = line.partition(" = ")
            if equals and key.isidentifier():
                try:
                    figures[key] = float(value)
                except ValueError:
                    pass
    return figures


def write_records(out, fitted, failures, compressions, band, spectra):
    """Tables of every sweep's results in out."""
    rows = ["* corner, model gain dB, transistor gain dB, model error dB (model bench, gain testbench)"]
    for corner in CORNERS:
        figures = fitted.get(corner)
        if figures is not None:
            rows.append(f"{corner} {figures.get('cg_db', math.nan):.4g} "
                        f"{figures.get('transistor_cg_db', math.nan):.4g} "
                        f"{figures.get('cg_error_db', math.nan):.4g}")
    (out / "fit.txt").write_text("\n".join(rows) + "\n")

    rows = ["* corner, gain at -60 dBm I and Q dB, input P1dB I and Q dBm, compression at 0 dBm "
            "I and Q dB"]
    for corner, result in compressions.items():
        rows.append(f"{corner} {result['gain']['i'][0]:.4f} {result['gain']['q'][0]:.4f} "
                    f"{result['p1db_i']:.3f} {result['p1db_q']:.3f} "
                    f"{result['last_i']:.3f} {result['last_q']:.3f}")
    (out / "compression.txt").write_text("\n".join(rows) + "\n")

    rows = ["* corner, LO Hz, gain I dB, gain Q dB, RF 2 MHz above the LO at -40 dBm"]
    for corner, points in band.items():
        rows += [f"{corner} {lo:.12g} {gains['i']:.4f} {gains['q']:.4f}"
                 for lo, gains in sorted(points.items())]
    (out / "band.txt").write_text("\n".join(rows) + "\n")

    rows = ["* corner, points, lowest gain dB and its LO Hz, highest gain dB and its LO Hz, spread dB "
            "(lower of I and Q)"]
    for corner, points in band.items():
        low, low_hz, high, high_hz, spread = band_summary(points)
        rows.append(f"{corner} {len(points)} {low:.3f} {low_hz:.12g} {high:.3f} {high_hz:.12g} "
                    f"{spread:.3f}")
    (out / "band_summary.txt").write_text("\n".join(rows) + "\n")

    rows = ["* corner, line, frequency Hz, level dB against the wanted tone (wanted: conversion gain dB)"]
    for corner, result in spectra.items():
        for name, line in result["lines"].items():
            level = (result["gain_db"] if name == "wanted"
                     else spectrum.relative_db(line.amplitude, result["lines"]["wanted"].amplitude))
            rows.append(f"{corner} {name} {line.freq:.6g} {level:.3f}")
    (out / "spectrum.txt").write_text("\n".join(rows) + "\n")

    (out / "failures.txt").write_text("".join(f"{failure}\n" for failure in failures))


def band_summary(points):
    """Lowest and highest of the lower of I and Q over the band, where, and the spread."""
    lower = {lo: min(gains.values()) for lo, gains in points.items()}
    low = min(lower, key=lower.get)
    high = max(lower, key=lower.get)
    return lower[low], low, lower[high], high, lower[high] - lower[low]


def draw_plots(out, plots, compressions, band, spectra):
    """Compression curves, gain across the band and the spectrum, from the records in out."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plots.mkdir(parents=True, exist_ok=True)
    if compressions:
        figure, axes = plt.subplots(figsize=(6, 3.5))
        for corner in compressions:
            data = np.loadtxt(out / "compression" / corner / "model_compression.txt", comments="*")
            axes.plot(data[:, 0], np.minimum(data[:, 1], data[:, 2]), label=corner)
        axes.axvline(-25, color="grey", linestyle=":")
        axes.set_xlabel("available input power (dBm)")
        axes.set_ylabel("conversion gain, lower of I and Q (dB)")
        axes.set_title("Model compression, LO 2.42 GHz, RF 20 MHz above")
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(plots / "model_compression.png", dpi=90)
        plt.close(figure)

    if band:
        figure, axes = plt.subplots(figsize=(6, 3.5))
        table = np.genfromtxt(out / "band.txt", comments="*", dtype=None, encoding=None)
        for corner in band:
            rows = [row for row in table if row[0] == corner]
            lo = np.array([row[1] for row in rows]) / 1e9
            lower = np.minimum([row[2] for row in rows], [row[3] for row in rows])
            axes.plot(lo, lower, label=corner)
        axes.set_xlabel("LO (GHz), RF 2 MHz above")
        axes.set_ylabel("conversion gain, lower of I and Q (dB)")
        axes.set_title("Model gain across the band, -40 dBm")
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(plots / "model_band.png", dpi=90)
        plt.close(figure)

    if spectra:
        corner = next(iter(spectra))
        data = np.loadtxt(out / "spectrum" / corner / "spectrum.txt", comments="*")
        keep = np.abs(data[:, 0]) <= SPECTRUM_PLOT_HZ
        figure, axes = plt.subplots(figsize=(6, 3.5))
        axes.plot(data[keep, 0] / 1e6, data[keep, 1], linewidth=0.7)
        axes.set_xlabel("frequency of I + jQ (MHz)")
        axes.set_ylabel("level against the wanted tone (dB)")
        axes.set_title(f"Model IF spectrum, {corner}, -40 dBm at LO + 2 MHz, LO 2.44 GHz")
        axes.set_ylim(bottom=max(float(np.min(data[keep, 1])), -200) - 5, top=10)
        figure.tight_layout()
        figure.savefig(plots / "model_spectrum.png", dpi=90)
        plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fits", type=Path, default=ROOT / "build/sweeps/fit")
    parser.add_argument("--out", type=Path, default=ROOT / "build/sweeps")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc/plots")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()
    fits = args.fits.resolve()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    supplies = corner_supplies()
    started = time.monotonic()
    if not (ROOT / "build/model/indfold.osdi").is_file():
        say("build/model/indfold.osdi is missing; run make model")
        return 1

    # cards of the corners whose fit finished
    failures = []
    cards = {}
    fitted = {}
    for corner in args.corners.split(","):
        card = fits / corner / "spec" / "model" / corner / "model_card.spice"
        if (fits / f"{corner}.ok").is_file() and card.is_file():
            cards[corner] = card
            fitted[corner] = fit_figures(fits, corner)
            figures = fitted[corner]
            say(f"{corner}: card from the fit, model {figures.get('cg_db', math.nan):.2f} dB against "
                f"{figures.get('transistor_cg_db', math.nan):.2f} dB on transistors")
        else:
            failures.append(f"{corner} fit: no card, see {fits / corner}.log")
            say(failures[-1])

    # every run as its own task, two ngspice runs at once
    jobs = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for corner, card in cards.items():
            vdd = supplies[corner]
            if corner == SPECTRUM_CORNER:
                jobs[("spectrum", corner, None)] = pool.submit(task, "spectrum", corner, card, vdd, out)
            jobs[("compression", corner, None)] = pool.submit(task, "compression", corner, card, vdd,
                                                              out)
            for lo_hz in BAND_LO_HZ:
                jobs[("band", corner, lo_hz)] = pool.submit(task, "band", corner, card, vdd, out, lo_hz)

        # report each run as it ends
        compressions, band, spectra = {}, {}, {}
        keys = {job: key for key, job in jobs.items()}
        for job in as_completed(keys):
            kind, corner, lo_hz = keys[job]
            result, failure = job.result()
            if failure is not None:
                where = f" at LO {lo_hz / 1e9:.4f} GHz" if lo_hz else ""
                failures.append(f"{corner} {kind}{where}: {failure}")
                say(failures[-1])
                continue
            if kind == "compression":
                compressions[corner] = result
                say(f"{corner}: gain {min(result['gain']['i'][0], result['gain']['q'][0]):.2f} dB at "
                    f"-60 dBm, input P1dB {min(result['p1db_i'], result['p1db_q']):.2f} dBm "
                    f"(I {result['p1db_i']:.2f}, Q {result['p1db_q']:.2f})")
            elif kind == "spectrum":
                spectra[corner] = result
                lines = result["lines"]
                wanted = lines["wanted"].amplitude
                spur = lines["largest_spur"]
                say(f"{corner}: spectrum gain {result['gain_db']:.2f} dB, image "
                    f"{spectrum.relative_db(lines['image'].amplitude, wanted):.1f} dBc, largest spur "
                    f"{spectrum.relative_db(spur.amplitude, wanted):.1f} dBc at {spur.freq / 1e6:.3f} MHz")
            else:
                band.setdefault(corner, {})[lo_hz] = result
                if len(band[corner]) == len(BAND_LO_HZ):
                    low, low_hz, high, high_hz, spread = band_summary(band[corner])
                    say(f"{corner}: band gain {low:.2f} dB at LO {low_hz / 1e9:.4f} GHz to {high:.2f} dB "
                        f"at {high_hz / 1e9:.4f} GHz, spread {spread:.2f} dB")

    # corners in their usual order
    compressions = {corner: compressions[corner] for corner in CORNERS if corner in compressions}
    band = {corner: band[corner] for corner in CORNERS if corner in band}
    write_records(out, fitted, failures, compressions, band, spectra)
    draw_plots(out, args.plots, compressions, band, spectra)
    say(f"records in {out}, plots in {args.plots}, {time.monotonic() - started:.0f} s")
    if failures:
        say(f"{len(failures)} failed, see {out / 'failures.txt'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
