#!/usr/bin/env python3
"""Datasheet plots from a signoff run"""
import argparse
import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.p1db_post import LEVELS_DBM, STEP_ENDS  # noqa: E402
from meas import gain, tone  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot_if_outputs(spec, out):
    """I and Q outputs over the last two IF periods of the gain testbench at tt."""
    wave = tone.read_wrdata(spec / "gain" / "tt" / "gain_if.txt", ["ifip", "ifin", "ifqp", "ifqn"])
    time = wave["time"]
    keep = time >= time[-1] - 100e-9
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(time[keep] * 1e9, (wave["ifip"] - wave["ifin"])[keep] * 1e3, label="IFI")
    axes.plot(time[keep] * 1e9, (wave["ifqp"] - wave["ifqn"])[keep] * 1e3, label="IFQ")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential IF (mV)")
    axes.set_title("IF outputs, -40 dBm at LO + 20 MHz, tt (extracted core)")
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(out / "if_outputs.png", dpi=90)


def plot_compression(spec, out):
    """Conversion gain against input level at each corner from the p1db testbench."""
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        path = spec / "p1db" / corner / "p1db_if.txt"
        if not path.is_file():
            print(f"make_plots: no p1db record at {corner}", file=sys.stderr)
            continue
        wave = tone.read_wrdata(path, ["ifip", "ifin", "ifqp", "ifqn"])
        signal = wave["ifip"] - wave["ifin"]
        gains = []
        for level, end in zip(LEVELS_DBM, STEP_ENDS):
            inside = wave["time"] <= end * (1 + 1e-9)
            fit = tone.fit_tone(wave["time"][inside], signal[inside], 20e6, periods=1)
            gains.append(gain.conversion_gain_db(fit.amplitude, gain.dbm_to_emf_amplitude(level)))
        axes.plot(LEVELS_DBM, gains, marker="o", label=corner)
    axes.axvline(-25, color="grey", linestyle=":")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("conversion gain, I (dB)")
    axes.set_title("Compression (extracted core)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "compression.png", dpi=90)


def plot_corners(spec, out):
    """Conversion gain and noise figure at each corner from the run's values."""
    values = {}
    with open(spec / "values.csv") as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    figure, axes = plt.subplots(figsize=(6, 3))
    positions = range(len(CORNERS))
    missing = [(row, c) for row in ("cg", "nf") for c in CORNERS if (row, c) not in values]
    if missing:
        raise SystemExit(f"make_plots: values.csv lacks {missing}")
    axes.bar([p - 0.2 for p in positions], [values[("cg", c)] for c in CORNERS], 0.4, label="CG (dB)")
    axes.bar([p + 0.2 for p in positions], [values[("nf", c)] for c in CORNERS], 0.4, label="NF (dB)")
    axes.set_xticks(list(positions), CORNERS)
    axes.axhline(18, color="C0", linestyle=":")
    axes.axhline(6, color="C1", linestyle=":")
    axes.set_title("Gain and noise figure estimate at each corner (extracted core)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "corners.png", dpi=90)


def plot_layout(spec, out):
    """Drawn mixer core from build/gds/mixer_core.gds."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build/gds/mixer_core.gds"))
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/indfold/spec"))
    args = parser.parse_args()
    spec = Path(args.spec)
    out = Path(__file__).resolve().parent
    for step in (plot_if_outputs, plot_compression, plot_corners, plot_layout):
        print(f"make_plots: {step.__doc__}")
        step(spec, out)


if __name__ == "__main__":
    main()
