#!/usr/bin/env python3
"""Bias cell sizing"""
import os
import shutil
import subprocess
import tempfile

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")

# Project figures used below
VDD = 1.2
I_CORE = 10e-6
ION = 0.7e-3
N_FINGERS = 8
ALPHA = 0.29
LIFT = 0.33
REF_UNITS = 14


def run_deck(text, workdir):
    path = os.path.join(workdir, "deck.sp")
    with open(path, "w") as handle:
        handle.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])
    return result.stdout


def sweep(kind, w, l, workdir, vds=0.6, corner="tt", temp=27):
    """Return vgs, id, gm/ID for one device at |VDS| = vds."""
    sign = 1 if kind == "nmos" else -1
    deck = f"""sweep
.lib cornerMOSlv.lib mos_{corner}
.options num_threads=1
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
xm d g 0 0 sg13_lv_{kind} w={w}u l={l}u ng=1
.control
dc vg 0 {sign * 1.0} {sign * 0.005}
wrdata sweep.dat i(vd)
.endc
.end
"""
    run_deck(deck, workdir)
    data = np.loadtxt(os.path.join(workdir, "sweep.dat"))
    vgs = np.abs(data[:, 0])
    drain = np.abs(data[:, 1])
    gm = np.gradient(drain, vgs)
    return vgs, drain, gm / np.maximum(drain, 1e-15)


def at_current(vgs, drain, gm_id, target):
    index = int(np.argmin(np.abs(np.log(drain / target))))
    return vgs[index], gm_id[index]


def rppd_ohms(w, l, workdir, corner="typ", temp=27):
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
    text = run_deck(deck, workdir)
    for line in text.splitlines():
        if "=" in line and "i(vr)" in line:
            return float(line.split("=")[1])
    raise RuntimeError("no resistor value")


def main():
    print("sizing the bias cell")
    workdir = tempfile.mkdtemp(prefix="size_bias_")
    shutil.copy(SPICEINIT, workdir)
    try:
        # Core NMOS in weak inversion
        print("core NMOS, L = 1 um, per 1 um of width")
        vgs, drain, gm_id = sweep("nmos", 10, 1, workdir)
        for density in (0.05e-6, 0.1e-6, 0.2e-6, 0.5e-6, 1e-6):
            v, g = at_current(vgs, drain / 10, gm_id, density)
            print(f"  ID/W = {density * 1e6:5.2f} uA/um  VGS = {v:.3f} V  gm/ID = {g:5.1f} /V")
        width_core = 40.0
        print(f"  xmn1 40u/1u carries {I_CORE * 1e6:.0f} uA at {I_CORE / width_core * 1e6:.2f} uA/um")

        # Core degeneration for weak inversion, I = n UT ln(K) / R
        ratio = 16
        v, g = at_current(vgs, drain * width_core / 10, gm_id, I_CORE)
        n_ut = 1 / g
        r_core = n_ut * np.log(ratio) / I_CORE
        print(f"core ratio K = {ratio}, gm/ID = {g:.1f} /V, weak-inversion Rs = {r_core / 1e3:.2f} kohm "
              "(trimmed in simulation to 10 kohm)")
        for corner, temp in (("tt", 27), ("ss", -40), ("ff", 105)):
            vgs_c, drain_c, gm_id_c = sweep("nmos", width_core, 1, workdir, corner=corner, temp=temp)
            v, g = at_current(vgs_c, drain_c, gm_id_c, I_CORE)
            print(f"  {corner} {temp:4d} C: VGS = {v:.3f} V, gm/ID = {g:.1f} /V at 10 uA")

        # Core PMOS mirror
        print("core PMOS mirror, L = 1 um")
        vgs, drain, gm_id = sweep("pmos", 10, 1, workdir)
        for density in (0.2e-6, 0.5e-6, 1e-6, 2e-6):
            v, g = at_current(vgs, drain / 10, gm_id, density)
            print(f"  ID/W = {density * 1e6:5.2f} uA/um  VSG = {v:.3f} V  gm/ID = {g:5.1f} /V")

        # Switch replica and its source resistor
        vgs, drain, gm_id = sweep("pmos", 4, 0.15, workdir, vds=0.83)
        v, g = at_current(vgs, drain, gm_id, ION / N_FINGERS)
        print(f"switch finger 4u/0.15u at {ION / N_FINGERS * 1e6:.1f} uA: VSG = {v:.3f} V, gm/ID = {g:.1f} /V")
        r_unit = rppd_ohms(2, 3.85, workdir)
        print(f"rppd unit w=2u l=3.85u = {r_unit:.0f} ohm")

        # V/R reference, sink 2 Iref, lift Iref/4, replica 1.75 Iref = Ion/8
        i_ref = ALPHA * VDD / (REF_UNITS * r_unit)
        ion = N_FINGERS * 1.75 * i_ref
        r_lift = LIFT / ALPHA * 4 * REF_UNITS * r_unit
        r_drop = 0.04 / LIFT * r_lift
        print(f"Rref = {REF_UNITS} units, Iref = {i_ref * 1e6:.1f} uA, Ion = {ion * 1e3:.3f} mA, "
              f"VIF = Ion RL = {ion * r_unit:.3f} V")
        print(f"Ilift = {i_ref / 4 * 1e6:.2f} uA, Rlift = {r_lift / 1e3:.2f} kohm "
              f"(w=1u l={(r_lift - 70) / 257:.2f}u), Rdrop = {r_drop / 1e3:.2f} kohm")
        r_total = 100e3
        print(f"divider {r_total / 1e3:.0f} kohm: bottom l={(ALPHA * r_total - 70) / 257:.1f}u, "
              f"top l={((1 - ALPHA) * r_total - 70) / 257:.1f}u at w=1u")
        print(f"replica source resistor for 20 mV = {0.020 / (ion / N_FINGERS):.0f} ohm")

        # Output mirrors from the core current
        print(f"vbrf replica mirror 9:1 -> {9 * I_CORE * 1e6:.0f} uA, "
              f"ilna 10:1 -> {10 * I_CORE * 1e6:.0f} uA, vpbuf sink 2:1 -> {2 * I_CORE * 1e6:.0f} uA "
              "(DIBL adds about a quarter)")
        vgs, drain, gm_id = sweep("nmos", 2, 0.13, workdir)
        v, g = at_current(vgs, drain, gm_id, 9 * I_CORE)
        print(f"vbrf replica 2u/0.13u at {9 * I_CORE * 1e6:.0f} uA: VGS = {v:.3f} V")
    finally:
        shutil.rmtree(workdir)


if __name__ == "__main__":
    main()
