"""Finger merge of the extracted mixer core"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
KEPT = {"cap_cmim": 2, "rppd": 3}
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_value(text):
    """A SPICE number with an engineering suffix, in SI units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lower = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * scale[suffix]
    return float(lower)


def format_value(value):
    return f"{value:.6g}"


def join_continuations(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_mos(number, fields):
    """Nets, model and parameters of one extracted MOS finger."""
    if len(fields) < 6:
        raise NetlistError(f"line {number}: MOS line too short")
    drain, gate, source, bulk, model = fields[1:6]
    params = {}
    for item in fields[6:]:
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"line {number}: cannot read parameter {item!r}")
        params[key.lower()] = value
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise NetlistError(f"line {number}: MOS without {key}")
        try:
            parse_value(params[key])
        except ValueError:
            raise NetlistError(f"line {number}: cannot read {key}={params[key]}") from None
    return {"name": fields[0], "d": drain, "g": gate, "s": source, "b": bulk, "model": model.lower(),
            "params": params}


def group_key(finger):
    """Fingers merge when they share all four nets (drain and source either way) and every size."""
    ends = tuple(sorted((finger["d"], finger["s"])))
    fixed = tuple(sorted((key, value) for key, value in finger["params"].items() if key not in AREAS))
    return finger["model"], finger["g"], finger["b"], ends, fixed


def merge_group(fingers):
    """One device of m copies for a group of parallel fingers, with the areas shared out.

    The kit divides each MOS's outer fringe capacitance by ng, so fingers merged into one device
    with ng would lose 3.6 fF of gate overlap per 48 um switch against the finger-by-finger
    netlist. Copies made with m keep each finger's own geometry and gate network.
    """
    first = fingers[0]
    drain, source = sorted((first["d"], first["s"]))
    area = defaultdict(float)
    perimeter = defaultdict(float)
    for finger in fingers:
        area[finger["d"]] += parse_value(finger["params"]["ad"])
        area[finger["s"]] += parse_value(finger["params"]["as"])
        perimeter[finger["d"]] += parse_value(finger["params"]["pd"])
        perimeter[finger["s"]] += parse_value(finger["params"]["ps"])
    if drain == source:
        area[drain] /= 2
        perimeter[drain] /= 2
    params = dict(first["params"])
    copies = len(fingers) * int(params.get("m", "1"))
    params["m"] = str(copies)
    params["ad"] = format_value(area[drain] / copies)
    params["as"] = format_value(area[source] / copies)
    params["pd"] = format_value(perimeter[drain] / copies)
    params["ps"] = format_value(perimeter[source] / copies)
    text = " ".join(f"{key}={value}" for key, value in params.items())
    return f"{first['name']}_{len(fingers)}f {drain} {first['g']} {source} {first['b']} {first['model']} {text}"


def merge(text):
    """Merged netlist text and the count of fingers and devices."""
    groups = {}
    order = []
    out = []
    fingers = 0
    for number, line in join_continuations(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            out.append(line)
            continue
        keyword = fields[0].lower()
        if keyword.startswith("."):
            if keyword not in (".subckt", ".ends"):
                raise NetlistError(f"line {number}: unexpected control line {fields[0]}")
            if keyword == ".ends":
                out.append(None)
            out.append(line)
            continue
        if keyword[0] in "cr":
            if len(fields) != 4:
                raise NetlistError(f"line {number}: cannot read {fields[0]}")
            parse_value(fields[3])
            out.append(line)
            continue
        # kit capacitors and resistors stay as drawn
        if keyword[0] == "x" and any(len(fields) > count + 1 and fields[count + 1].lower() == model
                                     and all("=" in field for field in fields[count + 2:])
                                     for model, count in KEPT.items()):
            out.append(line)
            continue
        if keyword[0] != "x" or len(fields) < 6 or fields[5].lower() not in MOS:
            raise NetlistError(f"line {number}: cannot read device line {line.strip()!r}")
        finger = parse_mos(number, fields)
        fingers += 1
        key = group_key(finger)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(finger)
    if None not in out:
        raise NetlistError("no .ends line")
    merged = [merge_group(groups[key]) for key in order]
    at = out.index(None)
    return out[:at] + merged + out[at + 1:], fingers, len(merged)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args()
    source = Path(args.extracted)
    if not source.is_file():
        print(f"merge_fingers: no extracted netlist {source}", file=sys.stderr)
        return 1
    try:
        lines, fingers, devices = merge(source.read_text())
    except (NetlistError, ValueError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    header = [f"* Generated by layout/merge_fingers.py from {source}, do not edit.",
              f"* {fingers} MOS fingers merged into {devices} devices, every capacitor and resistor kept."]
    Path(args.merged).write_text("\n".join(header + lines) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices, wrote {args.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
