"""Level records written by the testbenches"""
import math
from pathlib import Path

from meas import MeasurementError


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
