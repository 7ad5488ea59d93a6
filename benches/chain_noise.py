"""Chain noise figure estimate, front end and channel filter, each held as its method needs"""
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.filter_runs import environment, held_tuning, simulate, write_deck
from benches.held_post import run_guarded
from benches.noise_post import estimate
from meas import MeasurementError, noise

PRF_DBM = -40.0
IF_HZ = 20e6
FILTER = "xf."


def filter_figures(folder):
    """The filter's wanted and image gains at 2 MHz and its own output noise at OI."""
    fields = (folder / "filter_gains.txt").read_text().split()
    if len(fields) != 3 or fields[0] != "gains":
        raise MeasurementError("filter_gains.txt: expected 'gains WANTED IMAGE'")
    try:
        wanted, image = float(fields[1]), float(fields[2])
    except ValueError as error:
        raise MeasurementError(f"filter_gains.txt: {error}") from None
    totals = noise.device_totals((folder / "filter_noise.txt").read_text())
    own = sum(value for device, value in totals.items() if device.startswith(FILTER))
    if own <= 0:
        raise MeasurementError("filter_noise.txt: no noise from the filter's own devices")
    return wanted, image, own


def main():
    folder = Path(environment("SIGNOFF_DIR"))

    # Rerun the front end's held-phase noise estimate, as the noise testbench does
    print("chain_noise: front end's noise runs", file=sys.stderr)
    deck = write_deck("benches/noise.sp", folder, "run.sp")
    simulate(deck, ["noise_if_tone.txt"])
    factors, cg, _, _ = estimate(folder, PRF_DBM, IF_HZ)

    # Filter's own noise behind the real followers, its tuning held at the loop's level
    print("chain_noise: tuning loop alone, then the filter's noise run", file=sys.stderr)
    level, _ = held_tuning(folder)
    deck = write_deck("benches/filter_noise.sp", folder, "filter_noise.sp", params={"vtune_held": level})
    simulate(deck, ["filter_gains.txt", "filter_noise.txt"])
    wanted, image, own = filter_figures(folder)

    # Worst front-end output against the filter's OI figures
    output = max(factors, key=lambda name: factors[name])
    factor = noise.chain_noise_factor(factors[output], cg[output], wanted, image, own)
    print(f"fe_nf_db = {noise.nf_db(factors[output]):.4g}")
    print(f"fe_cg_db = {cg[output]:.4g}")
    print(f"filter_gain_db = {20 * math.log10(wanted):.4g}")
    print(f"filter_noise_nv = {1e9 * (own / wanted ** 2) ** 0.5:.4g}")
    print(f"chain_nf_db = {noise.nf_db(factor):.4g}")


if __name__ == "__main__":
    run_guarded(main, "chain_noise")
