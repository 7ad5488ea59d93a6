#!/usr/bin/env python3
"""Mixer and IF buffer sizing"""

import math
import sys

import numpy as np

import lookup

VDD = 1.2
# Threshold at W/L = 10/0.13 um, |VDS| = 0.6 V, tt
VTH_013 = {"nmos": 0.418, "pmos": 0.412}

I_RF = 3e-3
GM_RF = 24e-3
I_SWITCH = 0.85e-3
OVERDRIVE_SWITCH = 0.35
MIN_GATE_AREA = 4.5
K_COUPLING = 0.64
C_MIM = 1.5e-15
RL = 400.0
SHEET = 260.0
HEAD = 17.5
RL_WIDTH = 2.0
I_FOLLOWER = 250e-6
# gm/ID above which a device counts as weakly inverted
GM_ID_WEAK = 20.0
I_BIAS_DIODE = 25e-6
BIAS_DIODE_FINGERS = 2
BIAS_FINGER = 4.0
TOLERANCE = 0.2

# Drawn sizes in circuits/mixer_core.spice and circuits/if_buffer.spice
DRAWN = {"rf pair": 72.0, "switch": 48.0, "coupling": 310e-15, "rl": 2.8, "follower": 320.0,
         "source": 80.0}
TRIMMED = {"switch": "benches/gain.sp (IF level at ss_hot, vif_low)",
           "follower": "benches/p1db.sp (headroom at ss_cold) and benches/noise.sp (flicker noise at 2 MHz)"}


def table(kind, length, rf=False):
    print(f"reading {lookup.table_name(kind, length, rf)}")
    return lookup.load(kind, length, rf)


def threshold(kind, device, length, reference):
    """Constant-current threshold at L, pinned to the kit's figure at 10/0.13 um."""
    density = reference.at_vgs("id_per_um", VTH_013[kind])
    return device.at_density("vgs", density * 0.13 / length)


def swing_capacitance(device, vgs_on, swing):
    """Gate charge over the LO swing divided by the swing, per um of width."""
    grid = np.linspace(vgs_on - swing, vgs_on, 200)
    return float(np.mean(np.interp(grid, device.columns["vgs"], device.columns["cgg_per_um"])))


def main():
    rows = []
    notes = []

    def report(device, size, drawn, reason, compare=None):
        rows.append([device, size, drawn, reason])
        if compare is not None:
            name, script = compare
            if abs(script / DRAWN[name] - 1) > TOLERANCE:
                rows[-1][3] += " *"
                notes.append(f"* {device}: the script gives {size}, the circuit draws {drawn}; "
                             f"the circuit's size was trimmed on {TRIMMED.get(name, 'a testbench')}")

    try:
        nmos = table("nmos", 0.13, rf=True)
        pmos_013 = table("pmos", 0.13)
        pmos = table("pmos", 0.5)

        # Size the RF pair at gm/ID = gm / ID
        print("RF pair M3/M4, sg13_lv_nmos L = 0.13 um, rfmode=1")
        gm_id = GM_RF / I_RF
        density = nmos.at("id_per_um", gm_id)
        width = I_RF / density
        vgs = nmos.at("vgs", gm_id)
        cgg = nmos.at("cgg_per_um", gm_id) * width
        print(f"  gm/ID {gm_id:.1f}/V: {density * 1e6:.1f} uA/um, VGS {vgs:.3f} V "
              f"(overdrive {vgs - VTH_013['nmos']:.3f} V), fT {nmos.at('ft_hz', gm_id) / 1e9:.1f} GHz")
        print(f"  width {width:.1f} um for {I_RF * 1e3:.0f} mA, Cgg {cgg * 1e15:.0f} fF")
        report("RF pair M3/M4", f"w={width:.1f}u", "w=72u ng=36",
               f"{I_RF * 1e3:.0f} mA at gm/ID {gm_id:.0f}/V, gm {GM_RF * 1e3:.0f} mS",
               ("rf pair", width))

        # Size the switches for the plateau current at the overdrive
        print("switches, sg13_lv_pmos L = 0.5 um")
        vth = threshold("pmos", pmos, 0.5, pmos_013)
        vsg = vth + OVERDRIVE_SWITCH
        density = pmos.at_vgs("id_per_um", vsg)
        width = I_SWITCH / density
        gm_switch = pmos.at_vgs("gm_id", vsg) * I_SWITCH
        area = width * 0.5
        print(f"  threshold {vth:.3f} V at L = 0.5 um (constant current, {VTH_013['pmos']} V at 10/0.13 um)")
        print(f"  VSG {vsg:.3f} V: {density * 1e6:.2f} uA/um, width {width:.1f} um, "
              f"gate area {area:.1f} um2, gm {gm_switch * 1e3:.2f} mS")
        report("switches", f"w={width:.1f}u", "w=48u ng=8",
               f"{I_SWITCH * 1e3:.1f} mA at {OVERDRIVE_SWITCH} V overdrive, gm {gm_switch * 1e3:.1f} mS",
               ("switch", width))
        if area < MIN_GATE_AREA:
            notes.append(f"* switches: gate area {area:.1f} um2 is under {MIN_GATE_AREA} um2")
        report("switch gate", f"{area:.1f} um2", "24 um2", f"at least {MIN_GATE_AREA} um2")

        # Couple the LO onto the drawn switch's gate
        # The gate swings k VDD from its on level, through the off region, so its capacitance
        # is taken as charge over swing rather than the on-state Cgg.
        drawn = DRAWN["switch"]
        vsg_on = pmos.at_density("vgs", I_SWITCH / drawn)
        cgate = swing_capacitance(pmos, vsg_on, K_COUPLING * VDD) * drawn
        coupling = K_COUPLING / (1 - K_COUPLING) * cgate
        side = math.sqrt(coupling / C_MIM)
        on_state = pmos.at_vgs("cgg_per_um", vsg_on) * drawn
        print(f"  drawn 48 um switch: on VSG {vsg_on:.3f} V (overdrive {vsg_on - vth:.3f} V), "
              f"gate {cgate * 1e15:.0f} fF over the {K_COUPLING * VDD:.2f} V swing "
              f"(on-state {on_state * 1e15:.0f} fF)")
        print(f"  k = {K_COUPLING}: coupling MIM {coupling * 1e15:.0f} fF, {side:.1f} um square")
        report("LO coupling MIM", f"{coupling * 1e15:.0f} fF", "310 fF",
               f"k = {K_COUPLING} against the 48 um gate's {cgate * 1e15:.0f} fF",
               ("coupling", coupling))

        # Draw the IF load in rppd
        length = (RL - 2 * HEAD) / SHEET * RL_WIDTH
        print(f"IF load, rppd w = {RL_WIDTH:g} um: length {length:.2f} um for {RL:.0f} ohm")
        report("IF load RL", f"w=2u l={length:.2f}u", "w=2u l=2.8u",
               f"{RL:.0f} ohm at {SHEET:.0f} ohm/sq, {HEAD} ohm per head", ("rl", length))

        # Size the follower for weak inversion, then read the drawn one
        print("follower, sg13_lv_pmos L = 0.5 um")
        density = pmos.at("id_per_um", GM_ID_WEAK)
        width = I_FOLLOWER / density
        print(f"  gm/ID {GM_ID_WEAK:.0f}/V: {density * 1e6:.2f} uA/um, width {width:.0f} um, "
              f"VSG {pmos.at('vgs', GM_ID_WEAK):.3f} V, gm {GM_ID_WEAK * I_FOLLOWER * 1e3:.1f} mS")
        drawn = DRAWN["follower"]
        drawn_density = I_FOLLOWER / drawn
        gm_id_drawn = pmos.at_density("gm_id", drawn_density)
        print(f"  drawn {drawn:.0f} um: {drawn_density * 1e6:.2f} uA/um, gm/ID {gm_id_drawn:.1f}/V, "
              f"VSG {pmos.at_density('vgs', drawn_density):.3f} V, "
              f"gm {gm_id_drawn * I_FOLLOWER * 1e3:.2f} mS")
        report("follower", f"w={width:.0f}u", "w=320u ng=40",
               f"{I_FOLLOWER * 1e6:.0f} uA at gm/ID {GM_ID_WEAK:.0f}/V", ("follower", width))
        if gm_id_drawn < GM_ID_WEAK:
            notes.append(f"* follower: the drawn {drawn:.0f} um runs at gm/ID {gm_id_drawn:.1f}/V, "
                         "moderate inversion rather than weak")

        # Mirror the follower's source from the bias diode
        fingers = round(I_FOLLOWER / I_BIAS_DIODE * BIAS_DIODE_FINGERS)
        width = fingers * BIAS_FINGER
        density = I_FOLLOWER / width
        gm_id_source = pmos.at_density("gm_id", density)
        rout = 1 / (pmos.at_density("gds_id", density) * I_FOLLOWER)
        print(f"current source: {fingers} fingers of {BIAS_FINGER:g} um, {density * 1e6:.2f} uA/um, "
              f"VSG {pmos.at_density('vgs', density):.3f} V, gm/ID {gm_id_source:.1f}/V, "
              f"rout {rout / 1e3:.0f} kohm at |VDS| 0.6 V")
        report("current source", f"w={width:g}u ng={fingers}", "w=80u ng=20",
               f"{fingers} fingers of the bias diode, {I_BIAS_DIODE / BIAS_DIODE_FINGERS * 1e6:.1f} uA each", ("source", width))
    except lookup.TableError as error:
        print(f"size_mixer.py: {error}", file=sys.stderr)
        return 1

    # Print the summary
    print()
    header = ("device", "script", "circuit", "set by")
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(3)]
    for row in [header] + rows:
        cells = [str(field).ljust(widths[index]) for index, field in enumerate(row[:3])]
        print("  ".join(cells + [row[3]]))
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
