"""Channel filter with its tuning held at the loop's level, and the chain's noise with the front end"""
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.filter_runs import environment, held_tuning, simulate, write_deck
from benches.held_post import run_guarded
from benches.noise_post import estimate
from meas import MeasurementError, noise

# The front end's noise testbench's stimulus
PRF_DBM = -40.0
IF_HZ = 20e6

# Devices of the filter, whose noise is its own
FILTER = "xf."

POSTS = ("benches/filter_post.py", "benches/blocking_post.py")

# Integrator nodes of path I, whose common-mode loops the deck measures
NODES = 5


def filter_figures(folder):
    """The filter's wanted and image gains at 2 MHz and its own output noise at OI."""
    path = folder / "filter_gains.txt"
    fields = path.read_text().split() if path.is_file() else []
    if len(fields) != 3 or fields[0] != "gains":
        raise MeasurementError("filter_gains.txt: expected 'gains WANTED IMAGE'")
    try:
        wanted, image = float(fields[1]), float(fields[2])
    except ValueError as error:
        raise MeasurementError(f"filter_gains.txt: {error}") from None
    path = folder / "filter_noise.txt"
    if not path.is_file():
        raise MeasurementError("no filter_noise.txt")
    totals = noise.device_totals(path.read_text())
    own = sum(value for device, value in totals.items() if device.startswith(FILTER))
    if own <= 0:
        raise MeasurementError("filter_noise.txt: no noise from the filter's own devices")
    return wanted, image, own


def run_post(folder, script):
    """Run a post script on the records in folder and pass on what it prints."""
    result = subprocess.run([sys.executable, str(ROOT / script)], cwd=folder, capture_output=True, text=True,
                            check=False, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{script} exited with {result.returncode}")
    sys.stdout.write(result.stdout)


def main():
    folder = Path(environment("SIGNOFF_DIR"))

    # Run the loop alone from near its level
    print("filter_held: tuning loop alone", file=sys.stderr)
    level, tuning = held_tuning(folder)
    print(f"vtune_held_v = {level:.5g}")
    print(f"tuning_power_mw = {tuning:.4g}")

    # Run the filter with its tuning pin on that level
    print(f"filter_held: filter with vtune at {level:.4f} V", file=sys.stderr)
    log = simulate(write_deck("benches/filter_held.sp", folder, "filter.sp", params={"vtune_held": level}),
                   ["filter_wanted.txt", "filter_image.txt", "filter_gains.txt", "filter_noise.txt",
                    "blocking_lo.txt"])
    figures = dict(line.split(" = ") for line in log.splitlines() if line.startswith(("core_power_mw =", "cm_pm_")))
    margins = [float(value) for name, value in figures.items() if name.startswith("cm_pm_")]
    if "core_power_mw" not in figures or len(margins) != NODES:
        raise MeasurementError(f"filter.sp printed no power or {len(margins)} of {NODES} common-mode margins")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cm_pm_deg = {min(margins):.5g}")
    print(f"power_mw = {float(figures['core_power_mw']) + tuning:.4g}")
    for script in POSTS:
        run_post(folder, script)

    # Rerun the front end's held-phase noise estimate, as the noise testbench does
    print("filter_held: front end's noise runs", file=sys.stderr)
    simulate(write_deck("benches/noise.sp", folder, "run.sp"), ["noise_if_tone.txt"])
    factors, cg, _, _ = estimate(folder, PRF_DBM, IF_HZ)

    # Chain noise: the worse front-end output against the filter's OI figures
    wanted, image, own = filter_figures(folder)
    output = max(factors, key=lambda name: factors[name])
    factor = noise.chain_noise_factor(factors[output], cg[output], wanted, image, own)
    print(f"fe_nf_db = {noise.nf_db(factors[output]):.4g}")
    print(f"fe_cg_db = {cg[output]:.4g}")
    print(f"filter_gain_db = {20 * math.log10(wanted):.4g}")
    print(f"filter_noise_nv = {1e9 * math.sqrt(own) / wanted:.4g}")
    print(f"chain_nf_db = {noise.nf_db(factor):.4g}")


if __name__ == "__main__":
    run_guarded(main, "filter_held")
