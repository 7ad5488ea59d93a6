#!/usr/bin/env python3
"""Bias cell sizing"""

import sys

import numpy as np

import gmid
import lookup

# Project figures used below
VDD = 1.2
I_CORE = 10e-6
ION = 0.85e-3
N_FINGERS = 8
SWITCH_FINGER = 6.0
ALPHA = 0.274
LIFT = 0.313
TRANSITION_LOSS = 0.28
REF_UNITS = 15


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

        # Switch replica and its source resistor
        switch = table("pmos", 0.5)
        density = ION / N_FINGERS / SWITCH_FINGER
        print(f"switch finger {SWITCH_FINGER:g}u/0.5u at {ION / N_FINGERS * 1e6:.1f} uA: "
              f"VSG = {switch.at_density('vgs', density):.3f} V, "
              f"gm/ID = {switch.at_density('gm_id', density):.1f} /V")
        r_unit = rppd_ohms(2, 2.8)
        print(f"rppd unit w=2u l=2.8u = {r_unit:.0f} ohm")

        # V/R reference: sink 13/4 Iref, lift 7/8 Iref at tt, replica 19/8 Iref = plateau Ion/8
        i_ref = ALPHA * VDD / (REF_UNITS * r_unit)
        plateau = N_FINGERS * 19 / 8 * i_ref
        vif = (1 - TRANSITION_LOSS) * plateau * r_unit
        r_lift = LIFT * VDD / (7 / 8 * i_ref)
        print(f"Rref = {REF_UNITS} units, Iref = {i_ref * 1e6:.1f} uA, plateau Ion = {plateau * 1e3:.3f} mA, "
              f"VIF = {vif:.3f} V with {TRANSITION_LOSS:.0%} lost to the LO edges")
        print(f"Ilift = {7 / 8 * i_ref * 1e6:.2f} uA, Rlift = {r_lift / 1e3:.2f} kohm "
              f"= {r_lift / r_unit:.2f} RL units")

        # Lift split: 5/8 Iref from the mirror, 2/8 Iref as (VDD - VSG) over xry
        share = table("pmos", 1.0)
        vsg_share = share.at_density("vgs", 2 / 8 * i_ref / 10)
        r_share = (VDD - vsg_share) / (2 / 8 * i_ref)
        print(f"supply share 2/8 Iref: 10u/1u diode VSG = {vsg_share:.3f} V, xry = {r_share / 1e3:.1f} kohm "
              f"(w=1u l={(r_share - 70) / 257:.0f}u)")
        r_total = 100e3
        print(f"divider {r_total / 1e3:.0f} kohm: bottom l={(ALPHA * r_total - 70) / 257:.1f}u, "
              f"top l={((1 - ALPHA) * r_total - 70) / 257:.1f}u at w=1u")
        print(f"replica source resistor for 25 mV = {0.025 / (plateau / N_FINGERS):.0f} ohm")

        # Output mirrors from the core current
        print(f"vbrf replica mirror 9:1 -> {9 * I_CORE * 1e6:.0f} uA, "
              f"ilna 10:1 -> {10 * I_CORE * 1e6:.0f} uA, vpbuf sink 2:1 -> {2 * I_CORE * 1e6:.0f} uA "
              "(DIBL adds about a quarter)")
        replica = table("nmos", 0.13)
        print(f"vbrf replica 2u/0.13u at {9 * I_CORE * 1e6:.0f} uA: "
              f"VGS = {replica.at_density('vgs', 9 * I_CORE / 2):.3f} V")
    except (lookup.TableError, gmid.SimulationError) as error:
        print(f"size_bias.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
