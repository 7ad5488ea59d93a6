"""Gain and image rejection of the whole receiver at the filter's outputs, from make chain's runs"""
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasurementError, gain, tone
from meas.records import read_stop

IF_HZ = 2e6
PRF_DBM = -60.0
PERIODS = 2
COLUMNS = ["oip", "oin", "oqp", "oqn", "vtune"]


def output_tone(folder):
    """Amplitude of the 2 MHz tone at OI and OQ over the run's last two IF periods."""
    wave = tone.read_wrdata(folder / "chain_out.txt", COLUMNS)
    tone.require_stop(wave["time"], read_stop(folder / "chain_stop.txt"))
    amplitudes = {}
    for output in ("i", "q"):
        signal = wave[f"o{output}p"] - wave[f"o{output}n"]
        amplitudes[output] = tone.fit_tone(wave["time"], signal, IF_HZ, periods=PERIODS).amplitude
    return amplitudes, float(wave["vtune"][-1])


def main():
    if len(sys.argv) != 3:
        raise MeasurementError("usage: chain_post.py WANTED_RUN_FOLDER IMAGE_RUN_FOLDER")
    wanted_folder, image_folder = Path(sys.argv[1]), Path(sys.argv[2])

    # Read both runs
    print(f"chain_post: reading {wanted_folder} and {image_folder}", file=sys.stderr)
    wanted, vtune = output_tone(wanted_folder)
    image, _ = output_tone(image_folder)
    emf = gain.dbm_to_emf_amplitude(PRF_DBM)

    # Gain at each output and the image rejection of the lower output
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=False).stdout.strip() or "unknown"
    print(f"commit = {commit}")
    print(f"vtune_v = {vtune:.4g}")
    for output in ("i", "q"):
        print(f"chain_cg_{output}_db = {gain.conversion_gain_db(wanted[output], emf):.4g}")
        print(f"chain_irr_{output}_db = {20 * math.log10(wanted[output] / image[output]):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"chain_post: {error}", file=sys.stderr)
        sys.exit(1)
