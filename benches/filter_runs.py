"""Decks of the channel filter's command testbenches, built from templates and run in turn"""
import os
import subprocess
import sys
from pathlib import Path

from meas import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# Schematics that the templates' top levels use besides the sign-off netlist
SCHEMATICS = ["coil", "pad_esd", "lna", "fold_tanks", "if_buffer", "bias", "if_loop", "filter_gm",
              "filter_gm_in", "filter_cmfb", "filter_tuning"]

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"${name} is not set; run this bench through signoff")
    return value


def subckts(path):
    """Names of the subcircuits that a netlist file defines."""
    return {line.split()[1].lower() for line in Path(path).read_text().splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def write_deck(template, folder, name, params=None, marks=None):
    """A run deck: the template's title, the corner's header and netlists, then its body.

    A schematic that the sign-off netlist already holds is left out, from the list and from the
    template's own includes, so that no subcircuit is defined twice.
    """
    netlist = Path(environment("SIGNOFF_NETLIST"))
    given = subckts(netlist)
    text = (ROOT / template).read_text().replace("$ROOT", str(ROOT))
    for mark, value in (marks or {}).items():
        text = text.replace(mark, value)
    title, body = text.split("\n", 1)
    kept = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].endswith(".spice") \
                and subckts(fields[1]) <= given:
            continue
        kept.append(line)

    # The netlist goes in by its name beside the deck, where the noise groups look for the core
    include = netlist.name if netlist.parent.resolve() == folder.resolve() else netlist
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {include}"]
    for cell in SCHEMATICS:
        path = ROOT / "circuits" / (cell + ".spice")
        if not subckts(path) <= given:
            lines.append(f".include {path}")
    lines += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    deck = folder / name
    deck.write_text("\n".join(lines + kept) + "\n")
    return deck


def simulate(deck, outputs):
    """Run ngspice on one deck and fail unless it ends cleanly and writes its outputs."""
    folder = deck.parent
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False,
                                env={**os.environ, "ROOT": str(ROOT)})
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"ngspice stopped with {result.returncode} on {deck.name}")
    for marker in ("Error:", "error:", "Timestep too small", "no such vector"):
        if marker in text:
            raise MeasurementError(f"{deck.name}: ngspice printed '{marker}'")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasurementError(f"{deck.name} wrote no {output}")
    return text


# Settled means the last 0.5 us moved by less than this, about 0.25 % of the tuned gm
DRIFT_MV = 1.0

# Tuning states that the loop settles to after 12 us on the bias cell's current (vtune, the
# amplifier's inner node and the master node's mean), the held runs' starting points
STARTS = {"tt": (0.6621, 0.7506, 0.8771), "ss_cold": (0.6237, 0.5854, 0.7939),
          "ss_hot": (0.7405, 0.6147, 0.7610), "ff_cold": (0.6629, 0.9021, 0.9765),
          "ff_hot": (0.6700, 0.9285, 0.9549)}


def held_level(folder):
    """The tuning loop's settled level from its run alone."""
    path = folder / "tuning_held.txt"
    fields = path.read_text().split() if path.is_file() else []
    if len(fields) != 3 or fields[0] != "held":
        raise MeasurementError(f"{path}: expected 'held LEVEL DRIFT'")
    try:
        level, drift = float(fields[1]), float(fields[2])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not 0.3 < level < 1.4:
        raise MeasurementError(f"tuning level {level} V is not a settled reading")
    if not 0 <= drift < DRIFT_MV:
        raise MeasurementError(f"the tuning loop moved {drift} mV in its last 0.5 us, so it has not settled")
    return level


def tuning_start():
    """The tuning loop's starting states at this corner, typical ones where the table has none."""
    vtune, amp, node = STARTS.get(os.environ.get("SIGNOFF_CORNER", ""), STARTS["tt"])
    return {"vtune_start": vtune, "amp_start": amp, "node_start": node}


def tuning_power(folder):
    """The tuning loop's supply power in mW from its run alone."""
    path = folder / "tuning_power.txt"
    fields = path.read_text().split() if path.is_file() else []
    if len(fields) != 2 or fields[0] != "power":
        raise MeasurementError(f"{path}: expected 'power MW'")
    try:
        power = float(fields[1])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not 0 < power < 10:
        raise MeasurementError(f"tuning power {power} mW is not a reading")
    return power


def held_tuning(folder):
    """Run the tuning loop alone from near its level, once for 7 us and, if it has not settled by
    then, once more for 12 us. Returns the held level and the loop's power."""
    for stop in (7, 12):
        marks = {"@STOP@": f"{stop}u", "@LATE@": f"{stop - 0.5}u", "@EARLY@": f"{stop - 1}u"}
        deck = write_deck("benches/tuning_alone.sp", folder, "tuning.sp", params=tuning_start(), marks=marks)
        simulate(deck, ["tuning_held.txt", "tuning_power.txt"])
        try:
            return held_level(folder), tuning_power(folder)
        except MeasurementError as error:
            if stop == 12:
                raise
            print(f"filter_runs: {error}; running 12 us", file=sys.stderr)

