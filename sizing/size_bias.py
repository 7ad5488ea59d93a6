#!/usr/bin/env python3
"""Bias cell sizing"""

import sys

import numpy as np

import gmid
import lookup

# Project figures used below
VDD = 1.2
VDD_ENDS = (1.08, 1.32)
I_CORE = 10e-6
TARGET_UNITS = (7, 24.0638)
WINDOW = (0.31, 0.39)
LOOP_TAIL = 60e-6
PLANT_GAIN = 1.35
LOOP_LOAD = 8e-12
MIRROR_DEGENERATION = 2.5e3


def table(kind, length):
    print(f"reading {lookup.table_name(kind, length)}")
    return lookup.load(kind, length)


def rppd_ohms(w, l, corner="typ", temp=27):
    deck = f"""rppd
.lib cornerRES.lib res_{corner}
.temp {temp}
vr a 0 1
xr a 0 0 rppd w={w}u l={l}u
.control
op
print -1/i(vr)
.endc
.end
"""
    for line in gmid.run_ngspice(deck).splitlines():
        if "=" in line and "i(vr)" in line:
            return float(line.split("=")[1])
    raise gmid.SimulationError("no resistor value")


def main():
    print("sizing the bias cell")
    try:
        # Core NMOS in weak inversion
        core = table("nmos", 1)
        print("core NMOS, L = 1 um, per 1 um of width")
        for density in (0.05e-6, 0.1e-6, 0.2e-6, 0.5e-6, 1e-6):
            print(f"  ID/W = {density * 1e6:5.2f} uA/um  VGS = {core.at_density('vgs', density):.3f} V"
                  f"  gm/ID = {core.at_density('gm_id', density):5.1f} /V")
        width_core = 40.0
        density_core = I_CORE / width_core
        print(f"  xmn1 40u/1u carries {I_CORE * 1e6:.0f} uA at {density_core * 1e6:.2f} uA/um")

        # Core degeneration for weak inversion, I = n UT ln(K) / R
        ratio = 16
        gm_id = core.at_density("gm_id", density_core)
        r_core = np.log(ratio) / (gm_id * I_CORE)
        print(f"core ratio K = {ratio}, gm/ID = {gm_id:.1f} /V, weak-inversion Rs = {r_core / 1e3:.2f} kohm "
              "(trimmed in simulation to 10 kohm)")

        # Sweep the core device at the corners, which the tt tables do not hold
        for corner, temp in (("tt", 27), ("ss", -40), ("ff", 105)):
            print(f"  sweeping sg13_lv_nmos L = 1 um at {corner} {temp} C", flush=True)
            swept = gmid.sweep("nmos", [(1.0, False)], corner=corner, temp=temp)[1.0, False]
            print(f"  {corner} {temp:4d} C: VGS = {swept.at_density('vgs', density_core):.3f} V, "
                  f"gm/ID = {swept.at_density('gm_id', density_core):.1f} /V at 10 uA")

        # Core PMOS mirror
        mirror = table("pmos", 1)
        print("core PMOS mirror, L = 1 um")
        for density in (0.2e-6, 0.5e-6, 1e-6, 2e-6):
            print(f"  ID/W = {density * 1e6:5.2f} uA/um  VSG = {mirror.at_density('vgs', density):.3f} V"
                  f"  gm/ID = {mirror.at_density('gm_id', density):5.1f} /V")

        # IF level loop: target, input pair and mirrors
        bottom, total = TARGET_UNITS
        for vdd in VDD_ENDS:
            target = bottom / total * vdd
            print(f"target {bottom}/{total} VDD at {vdd:.2f} V = {target:.4f} V, "
                  f"{(target - WINDOW[0]) * 1e3:.1f} mV over the floor, {(WINDOW[1] - target) * 1e3:.1f} mV under the ceiling")
        pair = table("pmos", 0.5)
        side = LOOP_TAIL / 2
        gm_pair = pair.at_density("gm_id", side / 80) * side
        print(f"input pair 80u/0.5u at {side * 1e6:.0f} uA: VSG = {pair.at_density('vgs', side / 80):.3f} V, "
              f"gm = {gm_pair * 1e3:.3f} mS")
        mirror_n = table("nmos", 1)
        gm_mirror = mirror_n.at_density("gm_id", side / 20) * side
        print(f"NMOS mirror 20u/1u at {side * 1e6:.0f} uA: VGS = {mirror_n.at_density('vgs', side / 20):.3f} V, "
              f"gm = {gm_mirror * 1e3:.3f} mS, with {MIRROR_DEGENERATION / 1e3:.1f} kohm "
              f"{gm_mirror / (1 + gm_mirror * MIRROR_DEGENERATION) * 1e3:.3f} mS")
        crossover = gm_pair * PLANT_GAIN / (2 * np.pi * LOOP_LOAD)
        print(f"loop crossover about {crossover / 1e6:.1f} MHz into {LOOP_LOAD * 1e12:.0f} pF, "
              f"slew {LOOP_TAIL / LOOP_LOAD * 1e-6:.1f} V/us")

        # Output mirrors from the core current
        print(f"ilna 10:1 -> {10 * I_CORE * 1e6:.0f} uA, follower sink 2.5:1 -> {2.5 * I_CORE * 1e6:.0f} uA, "
              f"RF replica 16 units -> {16 * I_CORE * 1e6:.0f} uA")
        replica = table("nmos", 0.13)
        print(f"RF pair replica 4u/0.13u at {16 * I_CORE * 1e6:.0f} uA: "
              f"VGS = {replica.at_density('vgs', 16 * I_CORE / 4):.3f} V")
    except (lookup.TableError, gmid.SimulationError) as error:
        print(f"size_bias.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
