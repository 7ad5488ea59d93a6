"""Instances of a subcircuit in a simulated deck"""
import re
from pathlib import Path

from meas import MeasurementError

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)


def _lines(path, seen):
    """The deck's lines with continuations joined, following includes that lie beside it."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"{path}: continuation with no line before it")
            joined[-1] += " " + line[1:]
            continue
        joined.append(line)
    lines = []
    for line in joined:
        match = INCLUDE.match(line)
        if match and not Path(match.group(1).strip("'\"")).is_absolute():
            lines.extend(_lines(path.parent / match.group(1).strip("'\""), seen))
        else:
            lines.append(line)
    return lines


def subckt_instances(deck, name):
    """Map each instance of subcircuit `name` (lower case) to its nets and its model or subcircuit."""
    instances = {}
    inside = found = False
    for line in _lines(deck, set()):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            if found:
                raise MeasurementError(f"{deck}: subcircuit {name} defined twice")
            inside = found = True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword.startswith(("*", ".")):
            continue

        # two-terminal elements keep their letter as the model
        if keyword[0] in "rcl":
            if len(fields) < 4:
                raise MeasurementError(f"{deck}: cannot read element line '{line.strip()}'")
            instances[keyword] = ((fields[1].lower(), fields[2].lower()), keyword[0])
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if keyword[0] != "x" or len(nodes) < 2:
            raise MeasurementError(f"{deck}: cannot read instance line '{line.strip()}'")
        instances[keyword] = (tuple(node.lower() for node in nodes[:-1]), nodes[-1].lower())
    if not found:
        raise MeasurementError(f"{deck}: no subcircuit {name}")
    if inside:
        raise MeasurementError(f"{deck}: subcircuit {name} has no .ends")
    if not instances:
        raise MeasurementError(f"{deck}: subcircuit {name} has no instances")
    return instances
