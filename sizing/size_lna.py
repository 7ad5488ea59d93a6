#!/usr/bin/env python3
"""LNA first-cut sizing"""

import os
import shutil
import subprocess
import tempfile

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")

F0 = 2.44e9
W0 = 2 * np.pi * F0
RS = 50.0
ID1 = 4e-3
IREF = 100e-6
GAIN_DB = 18.0
RD = 130.0
Q_COIL = 10.0
Q_LOAD = 2.0
C_PAD = 150e-15
C_BLOCK = 6e-12
C_COUPLE = 1e-12
VGS3 = 0.67
W3 = 48e-6
FINGER = 2e-6
GM_ID = 11.0

DECK = """size_lna device sweep
.lib cornerMOSlv.lib mos_tt
vd d 0 0.6
vg g 0 dc 0.5 ac 1
xm1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
.control
option num_threads=1
let vgs = 0.35
while vgs < 0.901
  alter vg dc = vgs
  ac lin 1 {f0} {f0}
  let cgg = -imag(i(vg)) / (2 * pi * {f0})
  let gm = -real(i(vd))
  echo "point $&vgs $&gm $&cgg $&@n.xm1.nsg13_lv_nmos[ids]" >> sweep.txt
  let vgs = vgs + 0.01
end
.endc
.end
"""


def sweep():
    """Return vgs, gm, cgg and id of a 10 um device at VDS 0.6 V."""
    with tempfile.TemporaryDirectory(prefix="size_lna_") as work:
        shutil.copy(SPICEINIT, work)
        with open(os.path.join(work, "sweep.sp"), "w") as deck:
            deck.write(DECK.format(f0=F0))
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, env=env,
                       check=True, capture_output=True)
        rows = []
        with open(os.path.join(work, "sweep.txt")) as text:
            for line in text:
                if line.startswith("point"):
                    rows.append([float(x) for x in line.split()[1:]])
    return np.array(rows).T


def parallel(*values):
    return 1.0 / sum(1.0 / v for v in values)


def main():
    print("sweeping sg13_lv_nmos, W = 10 um, L = 0.13 um, VDS = 0.6 V")
    vgs, gm, cgg, ids = sweep()
    width = 10e-6
    gm_id = gm / ids
    ft = gm / (2 * np.pi * cgg)
    density = ids / width
    cgg_um = cgg / width * 1e-6
    for k in range(0, len(vgs), 5):
        print(f"  vgs {vgs[k]:.2f} V  gm/ID {gm_id[k]:5.1f}/V  ID/W {density[k]*1:6.2f} A/m"
              f"  fT {ft[k]/1e9:5.1f} GHz  Cgg {cgg_um[k]*1e15:.2f} fF/um")

    # Bias in moderate inversion, well below the gm/ID x fT peak
    # The large gm keeps the gate-source total large, which shortens Lg, and the device's
    # own fT still stays above the effective fT that the gain needs.
    best = int(np.argmin(abs(gm_id - GM_ID)))
    print(f"bias point: gm/ID {gm_id[best]:.1f}/V, VGS {vgs[best]:.2f} V, fT {ft[best]/1e9:.1f} GHz")

    # Size M1 in 2 um fingers, a whole multiple of the replica's
    ratio = round(ID1 / IREF)
    replica = max(1, int(round(ID1 / density[best] / FINGER / ratio)))
    fingers = replica * ratio
    w1 = fingers * FINGER
    gm1 = gm_id[best] * ID1
    cgs1 = cgg_um[best] * w1 * 1e6
    print(f"M1: {fingers} fingers of 2 um = {w1*1e6:.0f} um, gm {gm1*1e3:.1f} mS,"
          f" Cgg {cgs1*1e15:.0f} fF, replica {replica} fingers (ratio {ratio})")

    # Load tank for the loaded Q, coil loss as a parallel resistance
    xd = RD / Q_LOAD
    for _ in range(20):
        rload = parallel(RD, (Q_COIL + 1 / Q_COIL) * xd)
        xd = rload / Q_LOAD
    ld = xd / W0
    print(f"Ld {ld*1e9:.2f} nH, load {rload:.0f} ohm, tank C {1/(W0**2*ld)*1e15:.0f} fF")

    # Coupling divider into the M3 gate
    k3 = int(np.argmin(abs(vgs - VGS3)))
    cg3 = cgg_um[k3] * W3 * 1e6
    divider = C_COUPLE / (C_COUPLE + cg3)
    print(f"M3 Cgg {cg3*1e15:.0f} fF, coupling divider {20*np.log10(divider):.2f} dB")

    # Source seen through the pad capacitance
    zsrc = 1 / (1 / RS + 1j * W0 * C_PAD)
    rsrc, xmatch = zsrc.real, -zsrc.imag
    print(f"source behind the pad {rsrc:.1f} ohm, match needs +{xmatch:.1f} ohm reactance")

    # Effective fT that gives the gain, then the gate-source total
    gain = 10 ** (GAIN_DB / 20)
    wt = gain * W0 * rsrc * abs(zsrc / RS) ** -1 / (rload * divider)
    ct = gm1 / wt
    cex = ct - cgs1
    print(f"effective fT {wt/2/np.pi/1e9:.2f} GHz, Cgs total {ct*1e15:.0f} fF,"
          f" extra MIM {cex*1e15:.0f} fF")

    # Degeneration and gate coil, with both coil losses in the real part
    ls, lg = rsrc / wt, 0.0
    for _ in range(20):
        lg = (xmatch + 1 / (W0 * ct) + 1 / (W0 * C_BLOCK)) / W0 - ls
        loss = W0 * (lg + ls) / Q_COIL
        ls = (rsrc - loss) / wt
    print(f"Ls {ls*1e9:.3f} nH, Lg {lg*1e9:.2f} nH (loss {W0*lg/Q_COIL:.1f} ohm,"
          f" noise factor {W0*lg/Q_COIL/rsrc:.2f})")

    side = np.sqrt(cex / 1.5e-15) * 1e-6
    print(f"result: M1 w={w1*1e6:.0f}u ng={fingers}, replica w={replica*FINGER*1e6:.0f}u ng={replica},"
          f" Lg {lg*1e9:.2f}n, Ls {ls*1e9:.3f}n, Cex {side*1e6:.1f}u square,"
          f" Ld {ld*1e9:.2f}n")
    print("note: Lg, Ls, the extra MIM and the tank MIM are first values; trim them on benches/s11.sp,"
          " where Miller Cgd and the RF gate resistance lower the effective fT")


if __name__ == "__main__":
    main()
