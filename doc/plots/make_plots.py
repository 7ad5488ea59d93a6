#!/usr/bin/env python3
"""Datasheet plots from a signoff run"""
import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.noise_post import GROUPS  # noqa: E402
from benches.p1db_post import LEVELS_DBM, step_gains  # noqa: E402
from meas import MeasurementError, filter as complex_filter, tone  # noqa: E402
from meas.records import extracted_cells, read_curve, read_figures, read_values  # noqa: E402

DPI = 90
GROUP_LABELS = {
    "pad_input": "pad and Lg",
    "lna": "LNA devices and load",
    "rf_pair": "RF pair and tanks",
    "switches": "switches",
    "gate_bias": "gate bias, bias cell",
    "loads": "load resistors",
    "if_loop": "IF level loop sense",
    "followers": "followers",
    "dummies_wiring": "dummies and wiring",
}
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def log(message):
    print(f"make_plots: {message}", flush=True)


def limit(name, bound):
    """A bound of a row of the specification."""
    for row in LIMITS["spec"]:
        if row["name"] == name and bound in row:
            return row[bound]
    raise MeasurementError(f"signoff/indfold.limits.toml has no {bound} for the row {name}")


LIMITS = tomllib.loads((ROOT / "signoff/indfold.limits.toml").read_text())
CORNERS = tuple(corner["name"] for corner in LIMITS["corner"])
CG_FLOOR_DB = limit("cg", "min")
NF_LIMIT_DB = limit("nf", "max")
P1DB_LIMIT_DBM = limit("p1db", "min")


def core_source(spec, bench, corners):
    """Say whether the runs of a bench took the mixer core from its extraction or its schematic."""
    sources = {"extracted core" if "mixer_core" in extracted_cells(spec / bench / corner / "cells.spice")
               else "schematic core" for corner in corners}
    return ", ".join(sorted(sources))


def corner_values(values, row):
    missing = [corner for corner in CORNERS if (row, corner) not in values]
    if missing:
        raise MeasurementError(f"values.csv has no {row} at {', '.join(missing)}")
    return [values[(row, corner)] for corner in CORNERS]


def save(figure, out, name, spec):
    figure.tight_layout()
    figure.savefig(out / name, dpi=DPI, metadata={"Software": "doc/plots/make_plots.py", "Source": str(spec)})
    plt.close(figure)
    log(f"wrote {out / name} ({(out / name).stat().st_size // 1024} kB)")


def plot_if_outputs(spec, out):
    """IF outputs of the gain testbench at tt"""
    wave = tone.read_wrdata(spec / "gain" / "tt" / "gain_if.txt", ["ifip", "ifin", "ifqp", "ifqn"])
    time = wave["time"]
    keep = time >= time[-1] - 100e-9
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(time[keep] * 1e9, (wave["ifip"] - wave["ifin"])[keep] * 1e3, label="IFI")
    axes.plot(time[keep] * 1e9, (wave["ifqp"] - wave["ifqn"])[keep] * 1e3, label="IFQ")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential IF (mV)")
    axes.set_title(f"IF outputs, -40 dBm at LO + 20 MHz, tt ({core_source(spec, 'gain', ['tt'])})", fontsize=10)
    axes.legend(loc="upper right")
    save(figure, out, "if_outputs.png", spec)


def plot_compression(spec, out):
    """Compression from the p1db testbench and from the model"""
    core = {corner: step_gains(spec / "p1db" / corner / "p1db_if.txt")["i"] for corner in CORNERS}
    model = {corner: read_curve(spec / "model" / corner / "model_compression.txt", 3) for corner in CORNERS}
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), sharex=True, sharey=True)
    for index, corner in enumerate(CORNERS):
        left.plot(LEVELS_DBM, core[corner], marker="o", markersize=3, color=f"C{index}", label=corner)
        levels, gains_i, _ = model[corner]
        right.plot(levels, gains_i, color=f"C{index}", label=corner)
    left.set_title(f"Transistors ({core_source(spec, 'p1db', CORNERS)}), p1db testbench", fontsize=10)
    right.set_title("Verilog-A model, model testbench", fontsize=10)
    left.set_ylabel("conversion gain, I (dB)")
    for axes in (left, right):
        axes.axvline(P1DB_LIMIT_DBM, color="grey", linestyle=":")
        axes.set_xlabel("available input power (dBm)")
        axes.grid(alpha=0.3)
    right.legend(fontsize=8)
    save(figure, out, "compression.png", spec)


def plot_corners(spec, out):
    """Conversion gain and noise figure at each corner"""
    values = read_values(spec / "values.csv")
    core_gain = corner_values(values, "cg")
    model_gain = corner_values(values, "model_cg")
    noise_figure = corner_values(values, "nf")
    positions = list(range(len(CORNERS)))
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), gridspec_kw={"width_ratios": [3, 2]})

    # Plot the gain from the gain testbench and from the model
    left.plot([p - 0.1 for p in positions], core_gain, "o", label=f"{core_source(spec, 'gain', CORNERS)}, gain testbench")
    left.plot([p + 0.1 for p in positions], model_gain, "x", markersize=8, label="Verilog-A model, model testbench")
    left.axhline(CG_FLOOR_DB, color="black", linestyle=":", label=f"{CG_FLOOR_DB} dB floor")
    left.set_ylim(CG_FLOOR_DB - 2, max(core_gain + model_gain) + 2)
    left.set_ylabel("conversion gain (dB)")
    left.set_title("Conversion gain, 20 MHz IF, lower of I and Q", fontsize=10)
    left.legend(fontsize=7, loc="center right")

    # Plot the noise figure estimate
    right.plot(positions, noise_figure, "o", color="C2")
    right.axhline(NF_LIMIT_DB, color="black", linestyle=":", label=f"{NF_LIMIT_DB} dB limit")
    right.set_ylim(0, NF_LIMIT_DB + 1.5)
    right.set_ylabel("DSB NF estimate (dB)")
    right.set_title(f"Noise figure ({core_source(spec, 'noise', CORNERS)})", fontsize=10)
    right.legend(fontsize=7, loc="lower right")
    for axes in (left, right):
        axes.set_xticks(positions, CORNERS, fontsize=8)
        axes.set_xlim(-0.5, len(CORNERS) - 0.5)
        axes.grid(axis="y", alpha=0.3)
    save(figure, out, "corners.png", spec)


def plot_noise(spec, out):
    """Noise contributions at tt from the noise testbench"""
    groups = [group for group, _, _ in GROUPS]
    log_path = spec / "noise" / "tt" / "post.log"
    figures = read_figures(log_path, [f"nf_added_{group}" for group in groups] + ["nf_i_db", "nf_db"])
    total = read_values(spec / "values.csv").get(("nf", "tt"))
    if total is None:
        raise MeasurementError("values.csv has no nf at tt")
    if abs(total - figures["nf_db"]) > 0.01:
        raise MeasurementError(f"nf at tt is {total} dB in values.csv and {figures['nf_db']} dB in {log_path}")

    # Check that the groups add up to the I output's figure, so that no device is left out
    shares = [figures[f"nf_added_{group}"] for group in groups]
    summed_db = 10 * math.log10(1 + sum(shares))
    if abs(summed_db - figures["nf_i_db"]) > 0.02:
        raise MeasurementError(f"{log_path}: the groups add up to {summed_db:.3f} dB, nf_i_db is {figures['nf_i_db']}")
    labels = [GROUP_LABELS.get(group, group.replace("_", " ")) for group in groups]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    positions = range(len(groups))
    axes.barh(positions, shares, color="C2")
    for position, share in zip(positions, shares):
        axes.text(share, position, f" {share:.3f}", va="center", fontsize=8)
    axes.set_yticks(list(positions), labels, fontsize=8)
    axes.invert_yaxis()
    axes.set_xlim(0, max(shares) * 1.25)
    axes.set_xlabel("added noise factor (source = 1)")
    axes.set_title(f"Added noise factor by device group, I output, tt ({core_source(spec, 'noise', ['tt'])})\n"
                   f"DSB NF estimate {total:.2f} dB, .noise with the switches held at each LO phase", fontsize=9)
    save(figure, out, "noise.png", spec)


def plot_filter(spec, out):
    """Wanted and image responses of the channel filter at each corner"""
    figure, axes = plt.subplots(figsize=(6.5, 3.4))
    for index, corner in enumerate(CORNERS):
        folder = spec / "filter" / corner
        response = complex_filter.read_pair(folder / "filter_wanted.txt", folder / "filter_image.txt")
        freq, magnitude = complex_filter.two_sided(response)
        axes.plot(freq / 1e6, 20 * np.log10(magnitude), color=f"C{index}", label=corner)
    axes.set_xlim(-8, 8)
    axes.set_ylim(-90, 20)
    axes.set_xlabel("frequency, IFQ leading IFI positive (MHz)")
    axes.set_ylabel("gain to OI (dB)")
    axes.set_title("Channel filter, tuning held at the loop's level (schematic)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, out, "filter.png", spec)


def plot_layout(gds, out):
    """Drawn mixer core"""
    import klayout.lay as lay

    if not gds.is_file():
        raise MeasurementError(f"{gds} is missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LYP))

    # Hide the PCells' own annotation text
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_layer == 63:
            node.visible = False
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out / "layout.png"), 900, 640)
    log(f"wrote {out / 'layout.png'}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/indfold/spec"))
    parser.add_argument("--gds", default=str(ROOT / "build/gds/mixer_core.gds"))
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    args = parser.parse_args()
    spec = Path(args.spec)
    out = Path(args.out)
    if not spec.is_dir():
        sys.exit(f"make_plots: {spec} is not a sign-off run's spec folder")
    steps = [(plot_if_outputs, spec), (plot_compression, spec), (plot_corners, spec), (plot_noise, spec),
             (plot_filter, spec), (plot_layout, Path(args.gds))]
    for step, source in steps:
        log(f"{step.__doc__} from {source}")
        try:
            step(source, out)
        except MeasurementError as failure:
            sys.exit(f"make_plots: {failure}")


if __name__ == "__main__":
    main()
