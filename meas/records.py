"""Records written by the testbenches and sign-off runs"""
import csv
import math
import re
from pathlib import Path

from meas import MeasurementError
from meas.tone import require_stop


def read_levels(path, names):
    """Read 'name value ...' lines, each name once, and return name -> list of floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    levels = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2 or fields[0] in levels:
            raise MeasurementError(f"{path}:{number}: cannot read '{line}'")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        levels[fields[0]] = values
    missing = [name for name in names if name not in levels]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return levels


def read_stop(path):
    """Stop time in seconds of a testbench's transient, from the 'tstop' line of its stop file.

    A deck that resamples its record onto a grid up to the stop time also writes the last time that
    its run reached (tran_end), which must then lie at the stop time as well.
    """
    levels = read_levels(path, ["tstop"])
    unknown = sorted(set(levels) - {"tstop", "tran_end"})
    if unknown:
        raise MeasurementError(f"{path}: unknown line '{unknown[0]}'")
    if any(len(values) != 1 for values in levels.values()):
        raise MeasurementError(f"{path}: each line holds one time")
    stop = levels["tstop"][0]
    if not stop > 0:
        raise MeasurementError(f"{path}: stop time {stop:g} s is not positive")
    if "tran_end" in levels:
        try:
            require_stop(levels["tran_end"], stop)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: before resampling, {error}") from None
    return stop


def read_values(path):
    """Read a sign-off run's values.csv and return (row, where) -> value."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: no row, where and value columns")
        values = {}
        for number, entry in enumerate(reader, 2):
            key = (entry["row"], entry["where"])
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}:{number}: cannot read value '{entry['value']}'") from None
            if not math.isfinite(value) or key in values:
                raise MeasurementError(f"{path}:{number}: value of {key[0]} at {key[1]} is not finite or repeats")
            values[key] = value
    return values


def read_figures(path, names):
    """Read the 'name = number' lines of a bench's log, each name once; other lines are messages."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read '{line}'") from None
        if not math.isfinite(value) or name in figures:
            raise MeasurementError(f"{path}:{number}: {name} is not finite or repeats")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return figures


def read_curve(path, width):
    """Read rows of `width` numbers after '*' comment lines, the first column strictly rising."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read '{line}'") from None
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: needs {width} finite numbers, has '{line}'")
        if rows and values[0] <= rows[-1][0]:
            raise MeasurementError(f"{path}:{number}: {values[0]:g} does not rise from {rows[-1][0]:g}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least 2 needed")
    return [list(column) for column in zip(*rows)]


def extracted_cells(path):
    """Cells that a run's cells.spice takes from an extraction, from its '* CELL, extracted by' lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    return re.findall(r"^\* (\w+), extracted by ", path.read_text(), re.MULTILINE)
