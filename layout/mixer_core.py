"""Mixer core layout"""
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# GDS layers of the kit
NWELL = (31, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

top = gdstk.Cell("mixer_core")
library = gdstk.Library("indfold", unit=1e-6, precision=1e-9)
library.add(top)


def make_pcell(kind, params):
    """Draw one kit PCell in KLayout, flattened, and return it as a gdstk cell."""
    os.environ["KLAYOUT_PATH"] = str(KLAYOUT)
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        if str(KLAYOUT / folder) not in sys.path:
            sys.path.append(str(KLAYOUT / folder))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    name = kind + "_" + "_".join(f"{key}{value}" for key, value in params.items())
    name = name.replace(".", "p")
    layout = db.Layout()
    device = layout.create_cell(kind, "SG13_dev", params)
    holder = layout.create_cell(name)
    holder.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    holder.flatten(-1, True)
    path = OUT / "pcells" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    cell = gdstk.read_gds(str(path)).cells
    cell = [item for item in cell if item.name == name][0]
    library.add(cell)
    return cell


CELLS = {}


def place(kind, params, x, y):
    key = (kind, tuple(sorted(params.items())))
    if key not in CELLS:
        CELLS[key] = make_pcell(kind, params)
    top.add(gdstk.Reference(CELLS[key], (x, y)))
    return CELLS[key]


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def hwire(metal, x0, x1, y, width=0.4):
    box(METAL[metal], x0, y - width / 2, x1, y + width / 2)


def vwire(metal, x, y0, y1, width=0.4):
    box(METAL[metal], x - width / 2, y0, x + width / 2, y1)


def label(metal, text, x, y):
    top.add(gdstk.Label(text, (x, y), layer=TEXT[metal][0], texttype=TEXT[metal][1]))


def via(x, y, bottom, upper, columns=2, rows=2):
    """Via array from metal `bottom` to metal `upper`, centred at x, y, with its landing pads."""
    for level in range(bottom, upper):
        if level == 5:
            size, space, inner = 0.42, 0.42, 0.1
        else:
            size, space, inner = 0.19, 0.22, 0.05
        pitch = size + space
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for column in range(columns):
            for row in range(rows):
                vx = x - width / 2 + column * pitch
                vy = y - height / 2 + row * pitch
                box(VIA[level], vx, vy, vx + size, vy + size)
        # landing pads, at least the minimum metal area above Metal1
        least = 0.0 if level == bottom == 1 else 0.4
        pad, pad_y = max(width + 2 * inner, least), max(height + 2 * inner, least)
        box(METAL[level], x - pad / 2, y - pad_y / 2, x + pad / 2, y + pad_y / 2)
        if level == 5:
            pad, pad_y = max(width + 0.84, 1.64), max(height + 0.84, 1.64)
        else:
            pad, pad_y = max(width + 2 * inner, 0.4), max(height + 2 * inner, 0.4)
        box(METAL[level + 1], x - pad / 2, y - pad_y / 2, x + pad / 2, y + pad_y / 2)


# Switch quads
# One row in one n-well, mirrored about its centre: each LO phase's two switches, and the
# I and Q devices that feed each IF node, share one centroid, so a linear gradient along the
# row cancels in the I/Q gain and phase balance. Dummies at both ends.
SW_FINGERS, SW_H = 4, 12.0
SW_W = 0.3 + 0.88 * SW_FINGERS
SW_PITCH = SW_W + 1.2
ROW = [("sip1", "ifip", "gip", "a"), ("sqp1", "ifqp", "gqp", "a"),
       ("sin1", "ifin", "gin", "a"), ("sqn1", "ifqn", "gqn", "a"),
       ("sqn2", "ifqp", "gqn", "b"), ("sin2", "ifip", "gin", "b"),
       ("sqp2", "ifqn", "gqp", "b"), ("sip2", "ifin", "gip", "b")]
IF_TRACK = {"ifip": 14.0, "ifqp": 15.0, "ifin": 16.0, "ifqn": 17.0}
GATE_TRACK = {"gip": 18.5, "gqp": 19.5, "gin": 20.5, "gqn": 21.5}
ROW_X0 = 3.26
ROW_END = ROW_X0 + 7 * SW_PITCH + SW_W
DUMMY_W = 2.06
ROW_RIGHT = ROW_END + 1.2 + DUMMY_W
CENTRE = ROW_RIGHT / 2


def gate_bar(x0, fingers):
    """Join a PCell's gate fingers above the active and contact them on Metal1."""
    x_first = x0 + 0.34
    x_last = x0 + 0.34 + 0.88 * (fingers - 1) + 0.5
    box(GATPOLY, x_first, SW_H + 0.1, x_last, SW_H + 0.6)
    for finger in range(fingers):
        cx = x0 + 0.59 + 0.88 * finger
        box(CONT, cx - 0.08, SW_H + 0.27, cx + 0.08, SW_H + 0.43)
    box(METAL[1], x_first - 0.04, SW_H + 0.22, x_last + 0.04, SW_H + 0.48)


for index, (name, drain, gate, source) in enumerate(ROW):
    x0 = ROW_X0 + index * SW_PITCH
    place("pmos", {"w": "48u", "l": "0.5u", "ng": str(SW_FINGERS)}, x0, 0)
    gate_bar(x0, SW_FINGERS)

    # drains on the even strips, sources on the odd ones
    for strip in range(SW_FINGERS + 1):
        cx = x0 + 0.15 + 0.88 * strip
        rows = (SW_H - 1.3, SW_H - 0.7) if strip % 2 == 0 else (0.7, 1.3)
        for vy in rows:
            box(METAL[1], cx - 0.145, vy - 0.145, cx + 0.145, vy + 0.145)
            box(VIA[1], cx - 0.095, vy - 0.095, cx + 0.095, vy + 0.095)
    box(METAL[2], x0, SW_H - 1.55, x0 + SW_W, SW_H - 0.45)

    # drain stub up to the IF track, gate stub up to the gate track
    vwire(2, x0 + 0.9, SW_H - 1.0, IF_TRACK[drain] + 0.2)
    via(x0 + 0.9, IF_TRACK[drain], 2, 3, 1, 1)
    via(x0 + 2.9, SW_H + 0.35, 1, 2, 1, 1)
    vwire(2, x0 + 2.9, SW_H + 0.35, GATE_TRACK[gate] + 0.2)
    via(x0 + 2.9, GATE_TRACK[gate], 2, 3, 1, 1)

# Source buses, node A under the left half and node B under the right
box(METAL[2], ROW_X0, 0.45, ROW_X0 + 3 * SW_PITCH + SW_W, 1.55)
box(METAL[2], ROW_X0 + 4 * SW_PITCH, 0.45, ROW_END, 1.55)

# Dummies, every terminal on VDD
for x0 in (0.0, ROW_END + 1.2):
    place("pmos", {"w": "24u", "l": "0.5u", "ng": "2"}, x0, 0)
    gate_bar(x0, 2)
    box(METAL[1], x0 + 0.07, SW_H + 0.22, x0 + 1.99, SW_H + 0.48)
    for strip in range(3):
        cx = x0 + 0.15 + 0.88 * strip
        box(METAL[1], cx - 0.08, -2.0, cx + 0.08, SW_H + 0.3)

# N-well and its tap on VDD
box(NWELL, -1.2, -3.4, ROW_RIGHT + 1.2, SW_H + 1.0)
place("ntap1", {"w": f"{ROW_RIGHT:.2f}u", "l": "1u"}, 0.0, -2.6)
label(1, "vdd", 1.0, -2.1)

# IF and gate tracks
COL_PITCH = 19.0
TRACK_RIGHT = -1.0 + 3 * COL_PITCH + 18.0
FILTER_X = (78.6, 106.6)
for net, y in IF_TRACK.items():
    hwire(3, -0.5, FILTER_X[1] + 20.0, y, 0.5)
for net, y in GATE_TRACK.items():
    hwire(3, -0.5, TRACK_RIGHT, y, 0.5)
    label(3, net, 0.0, y)

# LO coupling and gate bias
# Four alike columns, one per LO phase: two MIMs in parallel with the bias resistor beside them.
# The MIMs are 18.4 um tall for a coupling ratio near 0.68.
COLUMNS = [("gip", "loip", "vbip"), ("gqp", "loqp", "vbqp"), ("gin", "loin", "vbin"), ("gqn", "loqn", "vbqn")]
COL_Y = 24.0
for column, (gate, lo, bias) in enumerate(COLUMNS):
    xc = -1.0 + column * COL_PITCH
    for y_mim in (COL_Y + 0.6, COL_Y + 21.2):
        place("cmim", {"w": "14.4u", "l": "18.4u"}, xc + 0.6, y_mim)
    box(METAL[5], xc, COL_Y, xc + 15.6, COL_Y + 40.8)
    box(METAL[6], xc + 0.87, COL_Y + 0.87, xc + 14.73, COL_Y + 43.0)
    label(6, lo, xc + 7.8, COL_Y + 42.5)

    # bottom plates down to the gate track
    box(METAL[5], xc + 2.0, COL_Y - 1.7, xc + 4.0, COL_Y)
    via(xc + 3.0, COL_Y - 1.2, 4, 5, 2, 2)
    vwire(4, xc + 3.0, GATE_TRACK[gate] - 0.3, COL_Y - 1.2, 0.6)
    via(xc + 3.0, GATE_TRACK[gate], 3, 4, 2, 1)

    # bias resistor, gate end at the bottom
    xr = xc + 16.6
    place("rppd", {"w": "1u", "l": "19.2u"}, xr, COL_Y + 2.0)
    via(xr + 0.5, COL_Y + 1.72, 1, 4, 2, 1)
    vwire(4, xr + 0.5, GATE_TRACK[gate] - 0.3, COL_Y + 1.72, 0.6)
    via(xr + 0.5, GATE_TRACK[gate], 3, 4, 2, 1)
    via(xr + 0.5, COL_Y + 21.48, 1, 2, 2, 1)
    vwire(2, xr + 0.5, COL_Y + 21.48, COL_Y + 43.0)
    label(2, bias, xr + 0.5, COL_Y + 42.5)

# IF load resistors
# One row, I and Q interleaved about the centre, with a dummy at each end.
LOADS = [None, "ifip", "ifqp", "ifqn", "ifin", None]
LOAD_X = 50.0
for index, net in enumerate(LOADS):
    xr = LOAD_X + 3.2 * index
    place("rppd", {"w": "2u", "l": "2.8u"}, xr, 2.0)
    if net is None:
        box(METAL[1], xr + 0.02, 1.57, xr + 0.5, 5.23)
    else:
        via(xr + 1.0, 5.08, 1, 2, 2, 1)
        vwire(2, xr + 1.0, 5.08, IF_TRACK[net] + 0.2)
        via(xr + 1.0, IF_TRACK[net], 2, 3, 1, 1)
        label(3, net, xr + 1.0, IF_TRACK[net])

# IF ripple filter MIMs, bottom plates on VSS
# Two rows either side of the IF tracks, each top plate dropping onto its own track.
FILTERS = [("ifip", 0, -12.4), ("ifqp", 1, -12.4), ("ifin", 0, 20.6), ("ifqn", 1, 20.6)]
for net, column, y_mim in FILTERS:
    xm = FILTER_X[column]
    place("cmim", {"w": "25.8u", "l": "25.8u"}, xm, y_mim)
    x_tab = xm + (6.9 if y_mim < 0 else 18.9)
    if y_mim < 0:
        box(METAL[6], x_tab - 2.9, y_mim + 25.0, x_tab + 2.9, 18.8)
    else:
        box(METAL[6], x_tab - 2.9, 16.8, x_tab + 2.9, y_mim + 0.8)
    via(x_tab, 17.8, 4, 6, 2, 2)
    vwire(4, x_tab, IF_TRACK[net] - 0.3, 17.8, 0.6)
    via(x_tab, IF_TRACK[net], 3, 4, 2, 1)
for y_mim in (-12.4, 20.6):
    box(METAL[5], FILTER_X[0] - 0.6, y_mim - 0.6, FILTER_X[1] + 26.4, y_mim + 26.4)
box(METAL[5], FILTER_X[1] + 24.4, 13.0, FILTER_X[1] + 26.4, 21.0)

# VSS rails on Metal1 around the core
box(METAL[1], LOAD_X - 1.0, 1.3, 78.5, 1.87)
box(METAL[1], 77.5, -28.5, 78.5, 1.87)
box(METAL[1], 8.0, -28.5, 78.5, -27.5)
via(78.0, -12.5, 1, 5, 2, 2)
label(1, "vss", 78.0, -28.0)

# RF pair
# ABBA about the row's centre line, so M3 and M4 share one centroid in x.
RF_W, RF_H = 6.28, 7.48
RF_PITCH, RF_Y0 = RF_W + 1.5, -8.0 - RF_H
RF_X0 = CENTRE - (3 * RF_PITCH + RF_W) / 2
PAIR = [("m3a", "a", "g3"), ("m4a", "b", "g4"), ("m4b", "b", "g4"), ("m3b", "a", "g3")]
COLLECTOR = {"a": -4.0, "b": -5.0}
T_Y, G3_Y, G4_Y = -22.0, -23.5, -25.0
for index, (name, drain, gate) in enumerate(PAIR):
    x0 = RF_X0 + index * RF_PITCH
    place("rfnmos", {"w": "36u", "l": "0.13u", "ng": "9"}, x0, RF_Y0)
    strips = [RF_Y0 + 1.30 + 0.52 * k + 0.1 for k in range(10)]

    # drains on the odd strips up to the node's collector
    for k in range(1, 10, 2):
        box(VIA[2], x0 + 1.455, strips[k] - 0.095, x0 + 1.645, strips[k] + 0.095)
    vwire(3, x0 + 1.55, strips[1] - 0.2, COLLECTOR[drain] + 0.3, 0.4)
    via(x0 + 1.55, COLLECTOR[drain], 3, 4, 1, 1)

    # sources on the even strips down to the tail
    for k in range(0, 10, 2):
        box(VIA[2], x0 + 2.655, strips[k] - 0.095, x0 + 2.845, strips[k] + 0.095)
    vwire(3, x0 + 2.75, T_Y - 0.3, strips[8] + 0.2, 0.4)
    via(x0 + 2.75, T_Y, 3, 4, 1, 1)

    # gate from the ring's bottom bar
    for vx in (1.6, 2.2):
        box(VIA[1], x0 + vx - 0.095, RF_Y0 + 0.765, x0 + vx + 0.095, RF_Y0 + 0.955)
    box(METAL[2], x0 + 1.2, RF_Y0 + 0.71, x0 + 2.6, RF_Y0 + 1.01)
    gate_y = G3_Y if gate == "g3" else G4_Y
    vwire(2, x0 + 1.9, gate_y, RF_Y0 + 1.01)
    via(x0 + 1.9, gate_y, 2, 3 if gate == "g3" else 4, 1, 1)

    # guard ring down to the VSS rail
    box(METAL[1], x0 + 0.5, -27.6, x0 + 1.1, RF_Y0 + 0.35)

# Join the guard rings
box(METAL[1], RF_X0, RF_Y0 + 0.03, RF_X0 + 3 * RF_PITCH + RF_W, RF_Y0 + 0.35)

# Neutralizing MIMs, M4's from node A on the left and M3's from node B on the right
NEUTRAL = [(RF_X0 - 9.0, "a", "g4"), (RF_X0 + 3 * RF_PITCH + RF_W + 4.0, "b", "g3")]
for xm, top_net, bottom_net in NEUTRAL:
    place("cmim", {"w": "4.4u", "l": "4.4u"}, xm, -14.0)
    box(METAL[6], xm + 0.31, -10.2, xm + 4.09, COLLECTOR[top_net] + 1.0)
    via(xm + 2.2, COLLECTOR[top_net], 4, 6, 1, 1)
    box(METAL[5], xm - 0.6, -16.0, xm + 5.0, -14.6)
    via(xm + 2.2, -15.5, 4, 5, 2, 1)
    if bottom_net == "g4":
        vwire(4, xm + 2.2, G4_Y, -15.5, 0.6)
    else:
        vwire(4, xm + 2.2, G3_Y, -15.5, 0.6)
        via(xm + 2.2, G3_Y, 3, 4, 2, 1)

# Drain-node collectors, tail and gate lines
hwire(4, NEUTRAL[0][0] + 1.6, RF_X0 + 3 * RF_PITCH + 1.85, COLLECTOR["a"], 0.6)
hwire(4, RF_X0 + RF_PITCH + 1.25, NEUTRAL[1][0] + 2.8, COLLECTOR["b"], 0.6)
hwire(4, RF_X0 + 2.75, RF_X0 + 3 * RF_PITCH + 2.75, T_Y, 0.6)
hwire(3, -8.5, 74.3, G3_Y, 0.5)
hwire(4, -5.5, RF_X0 + 2 * RF_PITCH + 2.2, G4_Y, 0.6)
label(4, "t", RF_X0 + 2.75, T_Y)
label(3, "g3", 0.0, G3_Y)
label(4, "g4", 0.0, G4_Y)

# Risers from the collectors to the switch row's source buses, symmetric about the centre
for offset, node in ((-14.74, "a"), (-6.74, "a"), (6.74, "b"), (14.74, "b")):
    vwire(3, CENTRE + offset, COLLECTOR[node] - 0.3, 1.0, 0.6)
    via(CENTRE + offset, COLLECTOR[node], 3, 4, 2, 1)
    via(CENTRE + offset, 1.0, 2, 3, 2, 2)
label(4, "a", NEUTRAL[0][0] + 2.2, COLLECTOR["a"])
label(4, "b", NEUTRAL[1][0] + 2.2, COLLECTOR["b"])

# RF coupling MIM, top plate on the RF input
place("cmim", {"w": "25.8u", "l": "25.8u"}, 66.6, -57.0)
box(METAL[5], 72.0, -30.6, 76.0, -26.5)
via(74.0, -27.0, 4, 5, 2, 2)
vwire(4, 74.0, G3_Y, -27.0, 0.6)
via(74.0, G3_Y, 3, 4, 2, 1)
label(6, "rfin", 79.5, -44.0)

# AC ground of M4's gate, bottom plate on VSS
place("cmim", {"w": "51.6u", "l": "51.6u"}, 10.6, -83.0)
box(METAL[6], 12.0, -31.9, 16.0, -27.0)
via(14.0, -28.0, 4, 6, 1, 1)
vwire(4, 14.0, G4_Y, -28.0, 0.6)
box(METAL[5], 40.0, -31.0, 44.0, -27.5)
via(42.0, -28.0, 1, 5, 2, 2)

# Gate bias resistors of the RF pair
for xr, gate in ((-8.5, "g3"), (-5.5, "g4")):
    place("rppd", {"w": "0.5u", "l": "38u"}, xr, -45.0)
    if gate == "g3":
        via(xr + 0.25, -6.72, 1, 3, 1, 1)
        vwire(3, xr + 0.25, G3_Y, -6.72, 0.5)
    else:
        via(xr + 0.25, -6.72, 1, 4, 1, 1)
        vwire(4, xr + 0.25, G4_Y, -6.72, 0.6)
box(METAL[1], -8.5, -45.43, -5.0, -45.13)
label(1, "vbrf", -6.5, -45.28)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "mixer_core.gds"
    library.write_gds(str(path))
    print(f"layout: wrote {path}")


if __name__ == "__main__":
    main()
