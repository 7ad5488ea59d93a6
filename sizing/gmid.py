#!/usr/bin/env python3
"""gm/ID table generator"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from lookup import COLUMNS, FOLDER, Table, TableError, table_name

LENGTHS = {"nmos": (0.13, 0.5, 1.0, 2.0), "pmos": (0.13, 0.3, 0.5, 1.0, 2.0)}
# The RF devices (M1, M2, M3/M4) use the rfmode=1 model, whose gate capacitance is about 10 % higher
RF_LENGTHS = {"nmos": (0.13,), "pmos": ()}
WIDTH = 10.0
VDS = 0.6
VGS_START = 0.05
VGS_STEP = 0.01
POINTS = 116
FREQUENCY = 1e9


class SimulationError(RuntimeError):
    """ngspice failed or printed no usable data."""


def fingers(kind, length):
    # Use 2 um fingers at L = 0.13 um, as in M1 and the RF pair, and 5 um fingers elsewhere.
    # The bias and IF devices draw 5 to 20 um fingers, and a narrow NMOS finger reads up to
    # 30 mV higher VGS in weak inversion.
    return 5 if kind == "nmos" and length < 0.5 else 2


def spiceinit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")


def run_ngspice(deck):
    """Run a deck in a scratch folder and return ngspice's output."""
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        try:
            shutil.copy(spiceinit(), work)
        except OSError as error:
            raise SimulationError(f"cannot copy the PDK's .spiceinit: {error}") from None
        with open(os.path.join(work, "deck.sp"), "w") as handle:
            handle.write(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env,
                                    capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SimulationError(f"ngspice did not run: {error}") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}:\n{output[-2000:]}")

    # Reject a run that reported an error, even one that ngspice itself shrugged off
    for line in output.splitlines():
        if re.search(r"\berror\b|too small|singular|no convergence", line, re.IGNORECASE):
            raise SimulationError(f"ngspice reported: {line.strip()}")
    return output


def variants(kind):
    return [(length, False) for length in LENGTHS[kind]] + [(length, True) for length in RF_LENGTHS[kind]]


def sweep_deck(kind, devices, corner, temp):
    sign = 1 if kind == "nmos" else -1
    lines = [f"gm/ID sweep of sg13_lv_{kind}",
             f".lib cornerMOSlv.lib mos_{corner}",
             ".options num_threads=1",
             f".temp {temp}"]
    for index, (length, rf) in enumerate(devices):
        lines += [f"vd{index} d{index} 0 {sign * VDS}",
                  f"vg{index} g{index} 0 dc 0 ac 1",
                  f"xm{index} d{index} g{index} 0 0 sg13_lv_{kind} "
                  f"w={WIDTH:g}u l={length:g}u ng={fingers(kind, length)} rfmode={int(rf)}"]

    # Step VGS, take ID, gm and gds from the operating point and Cgg from the gate's AC current
    # The kit's [cgg] probe reads far below the gate's AC current, so it is not used.
    lines += [".control", "let k = 0", f"while k < {POINTS}",
              f"  let vgs = {sign} * ({VGS_START} + k * {VGS_STEP})"]
    lines += [f"  alter vg{index} dc = vgs" for index in range(len(devices))]
    lines.append("  op")
    for index in range(len(devices)):
        probe = f"@n.xm{index}.nsg13_lv_{kind}"
        lines += [f"  let id = abs({probe}[ids])",
                  f"  let gm = abs({probe}[gm])",
                  f"  let gds = abs({probe}[gds])",
                  f'  echo "op {index} $&k $&id $&gm $&gds"']
    lines.append(f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for index in range(len(devices)):
        lines += [f"  let cgg = abs(imag(i(vg{index}))) / (2 * pi * {FREQUENCY:g})",
                  f'  echo "ac {index} $&k $&cgg"']
    lines += ["  destroy all", "  let k = k + 1", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(kind, devices=None, corner="tt", temp=27):
    """Sweep sg13_lv_<kind> and return a Table, per um of width, for each (length, rf)."""
    devices = variants(kind) if devices is None else list(devices)
    output = run_ngspice(sweep_deck(kind, devices, corner, temp))

    # Collect the echoed points
    operating = {}
    capacitance = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0] not in ("op", "ac"):
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            continue
        key = (int(values[0]), int(round(values[1])))
        if fields[0] == "op" and len(values) == 5:
            operating[key] = values[2:]
        elif fields[0] == "ac" and len(values) == 3:
            capacitance[key] = values[2]
    if not operating and not capacitance:
        raise SimulationError(f"ngspice printed no data for sg13_lv_{kind}")

    tables = {}
    for index, (length, rf) in enumerate(devices):
        name = f"sg13_lv_{kind} L = {length:g} um{' rfmode=1' if rf else ''}"
        keys = [(index, point) for point in range(POINTS)]
        absent = [key for key in keys if key not in operating or key not in capacitance]
        if absent:
            raise SimulationError(f"{name}: {len(absent)} of {POINTS} points missing")
        drain, gm, gds = np.array([operating[key] for key in keys]).T
        cgg = np.array([capacitance[key] for key in keys])
        if np.any(drain <= 0) or np.any(cgg <= 0):
            raise SimulationError(f"{name}: zero current or capacitance")
        columns = {"vgs": VGS_START + VGS_STEP * np.arange(POINTS),
                   "id_per_um": drain / WIDTH,
                   "gm_id": gm / drain,
                   "gds_id": gds / drain,
                   "ft_hz": gm / (2 * math.pi * cgg),
                   "cgg_per_um": cgg / WIDTH}
        try:
            tables[length, rf] = Table(columns, source=name)
        except TableError as error:
            raise SimulationError(str(error)) from None
    return tables


def comment(kind, length, rf, corner, temp):
    return (f"# generated by sizing/gmid.py: sg13_lv_{kind} W = {WIDTH:g} um"
            f" ng = {fingers(kind, length)} L = {length:g} um rfmode = {int(rf)},"
            f" |VDS| = {VDS:g} V, mos_{corner} {temp} C,"
            f" |VGS| {VGS_START:g} to {VGS_START + VGS_STEP * (POINTS - 1):g} V,"
            f" Cgg from the gate's AC current at {FREQUENCY / 1e9:g} GHz, per um of width")


def write_table(path, table, header):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        handle.write(",".join(COLUMNS) + "\n")
        rows = np.array([table.columns[name] for name in COLUMNS]).T
        for row in rows:
            handle.write(f"{row[0]:.3f}," + ",".join(f"{value:.6g}" for value in row[1:]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos.")
    parser.add_argument("--out", default=FOLDER, help="folder for the tables (default sizing/tables)")
    args = parser.parse_args(argv)

    # Sweep every device before writing, so that a failure leaves no table behind
    results = {}
    try:
        for kind in LENGTHS:
            labels = [f"{length:g}{' (rfmode=1)' if rf else ''}" for length, rf in variants(kind)]
            print(f"sweeping sg13_lv_{kind}, L = {', '.join(labels)} um, |VDS| = {VDS:g} V, tt 27 C",
                  flush=True)
            results[kind] = sweep(kind)
    except SimulationError as error:
        print(f"gmid.py: {error}", file=sys.stderr)
        print("gmid.py: no table written", file=sys.stderr)
        return 1

    # Summarize every table, then write them
    summary = []
    for kind, tables in results.items():
        for (length, rf), table in tables.items():
            try:
                figures = (table.gm_id_range[1], table.at("id_per_um", 10) * 1e6,
                           table.at("ft_hz", 10) / 1e9, table.at("cgg_per_um", 10) * 1e15)
            except TableError as error:
                print(f"gmid.py: {error}\ngmid.py: no table written", file=sys.stderr)
                return 1
            header = comment(kind, length, rf, "tt", 27)
            summary.append((table_name(kind, length, rf), header, table, figures))
    os.makedirs(args.out, exist_ok=True)
    print(f"{'table':28s} {'gm/ID max':>10s} {'ID/W at 10/V':>14s} {'fT at 10/V':>11s} {'Cgg at 10/V':>12s}")
    for name, header, table, (peak, density, ft, cgg) in summary:
        write_table(os.path.join(args.out, name), table, header)
        print(f"{name:28s} {peak:8.1f}/V {density:8.2f} uA/um {ft:7.1f} GHz {cgg:7.2f} fF/um")
    print(f"wrote {len(summary)} tables to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
