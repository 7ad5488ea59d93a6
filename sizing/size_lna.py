#!/usr/bin/env python3
"""LNA first-cut sizing"""

import sys

import numpy as np

import lookup

F0 = 2.44e9
W0 = 2 * np.pi * F0
RS = 50.0
ID1 = 4e-3
IREF = 100e-6
GAIN_DB = 20.0
Q_COIL = 10.0
Q_LOAD = 3.0
C_PAD = 150e-15
C_BLOCK = 6e-12
C_COUPLE = 1e-12
VGS3 = 0.67
W3 = 72e-6
FINGER = 2e-6
CELL_FINGERS = 10
RGO = 40.0
GAMMA = 1.0


def main():
    print("reading the sg13_lv_nmos table, L = 0.13 um, rfmode=1, VDS = 0.6 V")
    try:
        table = lookup.load("nmos", 0.13, rf=True)
    except lookup.TableError as error:
        print(f"size_lna.py: {error}", file=sys.stderr)
        return 1
    for vgs in np.arange(0.35, 0.901, 0.05):
        print(f"  vgs {vgs:.2f} V  gm/ID {table.at_vgs('gm_id', vgs):5.1f}/V"
              f"  ID/W {table.at_vgs('id_per_um', vgs) * 1e6:6.2f} A/m"
              f"  fT {table.at_vgs('ft_hz', vgs) / 1e9:5.1f} GHz"
              f"  Cgg {table.at_vgs('cgg_per_um', vgs) * 1e15:.2f} fF/um")

    # Read the device at a current density in A/m, as gm/ID, Cgg per um and VGS
    def device(density):
        density_um = density * 1e-6
        return (table.at_density("gm_id", density_um), table.at_density("cgg_per_um", density_um),
                table.at_density("vgs", density_um))

    # Source seen through the pad capacitance
    zsrc = 1 / (1 / RS + 1j * W0 * C_PAD)
    rsrc, xmatch = zsrc.real, -zsrc.imag
    print(f"source behind the pad {rsrc:.1f} ohm, match needs +{xmatch:.1f} ohm reactance")

    # Coupling divider into the RF pair gate
    cg3 = table.at_vgs("cgg_per_um", VGS3) * W3 * 1e6
    divider = C_COUPLE / (C_COUPLE + cg3)
    print(f"RF pair Cgg {cg3*1e15:.0f} fF, coupling divider {20*np.log10(divider):.2f} dB")

    # Scan M1's width at fixed current, Cgs alone resonating Lg
    # The RF model adds a fixed 40 ohm gate connection (RGO) to every instance, so M1 is
    # drawn as cells of 10 fingers in parallel, each cell with its own gate connection.
    ratio = round(ID1 / IREF)
    print(f"M1 width scan at {ID1*1e3:.0f} mA (Lg loss, channel noise, gate resistance, Rd for {GAIN_DB:.0f} dB):")
    best = None
    for fingers in range(ratio * 2, ratio * 8, ratio):
        w1 = fingers * FINGER
        gm_id, cgg_um, vgs = device(ID1 / w1)
        gm1 = gm_id * ID1
        ct = cgg_um * w1 * 1e6
        lsum = (xmatch + 1 / (W0 * ct) + 1 / (W0 * C_BLOCK)) / W0
        cells = fingers // CELL_FINGERS
        f_lg = W0 * lsum / Q_COIL / rsrc
        f_m1 = 4 * GAMMA * rsrc * W0 ** 2 * ct ** 2 / gm1 + RGO / cells / rsrc
        rload = 10 ** (GAIN_DB / 20) * W0 * ct * rsrc / (gm1 * divider * abs(zsrc / RS))
        print(f"  {fingers:3d} fingers ({cells} cells): VGS {vgs:.2f} V, gm {gm1*1e3:.1f} mS,"
              f" Ct {ct*1e15:.0f} fF, Lg+Ls {lsum*1e9:.2f} nH, F(Lg) {f_lg:.2f}, F(M1) {f_m1:.2f},"
              f" load {rload:.0f} ohm")
        if best is None or f_lg + f_m1 < best[0]:
            best = (f_lg + f_m1, fingers, gm_id, gm1, ct, cells, rload)
    _, fingers, gm_id, gm1, ct, cells, rload = best
    w1 = fingers * FINGER
    print(f"M1: {cells} cells of {CELL_FINGERS} x 2 um = {w1*1e6:.0f} um, gm/ID {gm_id:.1f}/V,"
          f" replica {fingers // ratio} fingers (ratio {ratio})")

    # Cascode at 3/4 of M1 for less capacitance on M1's drain
    fingers2 = fingers * 3 // 4
    print(f"M2: {fingers2 // CELL_FINGERS} cells, {fingers2*FINGER*1e6:.0f} um, replica cascode {fingers2 // ratio} fingers")

    # Load tank for the loaded Q, coil loss as a parallel resistance
    xd = rload / Q_LOAD
    ld = xd / W0
    rd = 1 / (1 / rload - 1 / (Q_COIL * xd))
    print(f"Ld {ld*1e9:.2f} nH, Rd {rd:.0f} ohm for an ideal {rload:.0f} ohm load, tank C {1/(W0**2*ld)*1e15:.0f} fF"
          " (before the cascode node and Miller losses)")

    # Degeneration and gate coil, with the coil losses and gate resistance in the real part
    wt = gm1 / ct
    ls = 0.5e-9
    for _ in range(20):
        lg = (xmatch + 1 / (W0 * ct) + 1 / (W0 * C_BLOCK)) / W0 - ls
        loss = W0 * (lg + ls) / Q_COIL + RGO / cells
        ls = (rsrc - loss) / wt
    print(f"Ls {ls*1e9:.3f} nH, Lg {lg*1e9:.2f} nH (loss {W0*lg/Q_COIL:.1f} ohm)")

    # Replica source resistor for the DC drop across Ls
    r_ls = W0 * ls / Q_COIL
    print(f"replica source resistor {ratio * r_ls:.0f} ohm (Ls carries {r_ls:.2f} ohm at DC in the coil model)")
    print("note: these are first values; Lg, Ls, Rd, the tank MIM and the replica resistor are trimmed"
          " on benches/lna_noise.sp, where Miller Cgd and the pad shift the match")
    return 0


if __name__ == "__main__":
    sys.exit(main())
