# ==============================================================================
# hq_core.py   Layout of the quadrature oscillator core
# ==============================================================================

import math
import os
import sys

import pya

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
OUT = sys.argv[-1] if sys.argv[-1].endswith(".gds") else "build/gds/hq_core.gds"

layout = pya.Layout()
layout.dbu = 0.001

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

NUMBER = {
    "GatPoly":   (5, 0),    "Cont":      (6, 0),    "Metal1":    (8, 0),
    "Via1":      (19, 0),   "Metal2":    (10, 0),   "Via2":      (29, 0),
    "Metal3":    (30, 0),   "Via3":      (49, 0),   "Metal4":    (50, 0),
    "Via4":      (66, 0),   "Metal5":    (67, 0),   "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
LAYER = {name: layout.layer(*number) for name, number in NUMBER.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]


def um(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                             um(max(x1, x2)), um(max(y1, y2))))


def hwire(cell, layer, x1, x2, y, width=0.3):
    box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=0.3):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def stack(cell, x, y, low, high):
    """Via stack from metal low to metal high (TopMetal1 included) at x, y."""
    levels = METALS + ["TopMetal1"]
    for i in range(levels.index(low), levels.index(high)):
        if levels[i + 1] == "TopMetal1":
            box(cell, "Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
            box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        else:
            for metal in (levels[i], levels[i + 1]):
                # Metal1 pads match the 0.4 um bars, so no notch is left beside them
                height = 0.2 if metal == "Metal1" else 0.25
                box(cell, metal, x - 0.25, y - height, x + 0.25, y + height)
            box(cell, VIAS[i], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, layer, x, y, text):
    pin = layout.layer(NUMBER[layer][0], 2)
    cell.shapes(pin).insert(pya.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))
    cell.shapes(pin).insert(pya.Text(text, pya.Trans(um(x), um(y))))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

KIT_CELLS = pya.Layout()
KIT_CELLS.read(os.path.join(PDK, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
NPN = layout.create_cell("npn13G2")
NPN.copy_tree(KIT_CELLS.cell("npn13G2"))


def pcell(cell, name, x, y, mirror=False, **params):
    device = layout.create_cell(name, "SG13_dev", {k: str(v) if isinstance(v, float) else v
                                                  for k, v in params.items()})
    trans = pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, um(x), um(y))
    cell.insert(pya.CellInstArray(device.cell_index(), trans))
    return device


def mos(cell, x, y, w, l, ng, flip=False):
    """NMOS with strapped terminals, returning its drain, source and gate bars.

    Odd fingers are drains (bar above), even fingers sources (bar below) and
    the gates meet on a contacted poly bar under the source bar. flip mirrors
    the device about its bottom edge, so y is then its top.
    """
    finger = w / ng
    pitch = l + 0.38
    width = ng * pitch + 0.3
    sign = -1 if flip else 1
    pcell(cell, "nmos", x, y, flip, w=f"{w}u", l=f"{l}u", ng=ng)

    def rect(layer, x1, y1, x2, y2):
        box(cell, layer, x + x1, y + sign * y1, x + x2, y + sign * y2)

    for i in range(ng + 1):
        if i % 2:
            rect("Metal1", i * pitch + 0.07, finger, i * pitch + 0.23, finger + 0.4)
        else:
            rect("Metal1", i * pitch + 0.07, -0.4, i * pitch + 0.23, 0)
    for i in range(ng):
        rect("GatPoly", i * pitch + 0.34, -1.2, i * pitch + 0.34 + l, -0.18)
        centre = i * pitch + 0.34 + l / 2
        rect("Cont", centre - 0.08, -1.45, centre + 0.08, -1.29)
    rect("GatPoly", 0.2, -1.6, (ng - 1) * pitch + 0.48 + l, -1.14)
    bars = {"d": (finger + 0.4, finger + 0.8), "s": (-0.8, -0.4), "g": (-1.6, -1.14)}
    for low, high in bars.values():
        rect("Metal1", 0, low, width, high)
    result = {key: y + sign * (low + high) / 2 for key, (low, high) in bars.items()}
    result["x1"], result["x2"] = x, x + width
    return result


def rppd(cell, x, y, l):
    """Vertical rppd from its body's lower left corner; returns pad centres."""
    pcell(cell, "rppd", x, y, w="0.5u", l=f"{l}u")
    return (x + 0.25, y - 0.28), (x + 0.25, y + l + 0.28)


def meander(cell, x, y, length, reach, down=False, step=1.4):
    """rppd strands in series, step apart in x, starting at y.

    The strands run up (or down) from y, none longer than reach, and are
    joined end to end on Metal1. Returns the free pads of the first and last.
    """
    count = math.ceil(length / reach - 1e-6)
    strand = round(length / count, 2)
    ends = []
    for i in range(count):
        low, high = rppd(cell, x + step * i, y - strand if down else y, strand)
        ends.append((high, low) if down else (low, high))
    for i in range(count - 1):
        near, far = ends[i][i % 2 == 0], ends[i + 1][i % 2 == 0]
        hwire(cell, "Metal1", near[0], far[0], near[1])
    return ends[0][0], ends[-1][count % 2]


def cmim(cell, x, y, w, l=None):
    """MIM from the lower left corner of its MIM layer.

    Returns the MIM box and the x span of its TopMetal1, whose inset from the
    MIM edge changes with the size.
    """
    l = w if l is None else l
    device = pcell(cell, "cmim", x, y, w=f"{w}u", l=f"{l}u")
    plate_top = device.dbbox_per_layer(LAYER["TopMetal1"])
    return (x, y, x + w, y + l), (x + plate_top.left, x + plate_top.right)


def plate(cell, x1, y1, x2, y2):
    """Metal5 tab joined to a MIM's bottom plate."""
    box(cell, "Metal5", x1, y1, x2, y2)


def top(cell, span, y1, y2):
    """TopMetal1 joined to a MIM's top plate over its full width."""
    box(cell, "TopMetal1", span[0], y1, span[1], y2)


def ptap(cell, x, y):
    pcell(cell, "ptap1", x - 0.5, y - 0.5, w="1u", l="1u")


# ------------------------------------------------------------------------------
# Varactor sizes
# ------------------------------------------------------------------------------

# Schematic sizes of the varactors and their gate bias, in um
VARACTOR_W  = 10                     # Vip to Vqn, width
VARACTOR_L  = 0.5
VARACTOR_NG = 2
COUPLING_W  = 16                     # Cvip to Cvqn
COUPLING_L  = 16
GATE_RES    = 40                     # Rvip to Rvqn, length
DIVIDER_TOP = 46                     # Rvt, vdd to vbv
DIVIDER_LOW = 146                    # Rvb, vbv to vss
RESERVOIR_W = 20                     # Cvb
RESERVOIR_L = 20

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Half cell, drawn for the Q side (x > 0) and mirrored for I.
BUS          = 16.0                  # tank bus inner edge, TopMetal1
CAP_EDGE     = 15.0                  # MIM edge next to the bus
TRACK        = {"vtune": 1.2, "bank0": 0.4, "bank1": -0.4, "bank2": -1.2,
                "band": -2.0, "vss": -2.8}
DROP_P       = 5.0                   # qp drop to the coupling network
DROP_N       = 10.0                  # qn drop
VARACTOR     = 12.5
GATE_CAP     = VARACTOR + VARACTOR_NG * (VARACTOR_L + 0.38) + 2.1    # Cv left edge
GATE_CAP_OUT = min(max(BUS + 5.5, COUPLING_L + 3.0), BUS + 7.0)   # Cv outer edge, short of the sense feeds
STRAND       = max(GATE_CAP + COUPLING_W - 0.75, 26.0)                # Rv, clear of the shunt trap
BANK         = GATE_CAP + COUPLING_W + 1.6
BITS         = [(4.0, 16), (5.8, 32), (8.2, 64)]      # MIM side, switch width
SWITCH_W     = 600                   # band switch width, 5 um fingers
NPN_X        = BANK + 39.5
BAND_X       = NPN_X + 41.0
PITCH_X, PITCH_Y = 5.8, 6.21

# vbv lines, past the gate resistors and the reservoir
RESERVOIR_TOP = -49.0
VBV_Y         = max(GATE_CAP_OUT + 1.0 + GATE_RES + 0.5, -RESERVOIR_TOP + RESERVOIR_L + 2.0)

half = layout.create_cell("hq_core_half")
core = layout.create_cell("hq_core")

# ------------------------------------------------------------------------------
# Tank buses and drops
# ------------------------------------------------------------------------------

box(half, "TopMetal1", DROP_P - 1, BUS, NPN_X + 6.5, BUS + 2)
box(half, "TopMetal1", DROP_P - 1, -5.2, DROP_P + 1, BUS + 2)
box(half, "TopMetal1", DROP_N - 1, -BUS - 2, NPN_X + 6.5, -BUS)
box(half, "TopMetal1", DROP_N - 1, -BUS - 2, DROP_N + 1, 9.6)

# ------------------------------------------------------------------------------
# Varactors
# ------------------------------------------------------------------------------

for sign in (1, -1):
    v = mos(half, VARACTOR, sign * 13.4, VARACTOR_W, VARACTOR_L, VARACTOR_NG, flip=(sign > 0))

    # coupling MIM across the bus, whose top plate joins it
    cap, span = cmim(half, GATE_CAP, GATE_CAP_OUT - COUPLING_L if sign > 0 else -GATE_CAP_OUT,
                     COUPLING_W, COUPLING_L)
    stack(half, v["x1"] + 1.0, v["g"], "Metal1", "Metal5")
    plate(half, v["x1"] + 0.5, v["g"] - 0.25, GATE_CAP, v["g"] + 0.25)

    # gate resistor, out past the bus to the vbv line
    bottom = GATE_CAP_OUT + 1.0 if sign > 0 else -GATE_CAP_OUT - 1.0 - GATE_RES
    low, high = rppd(half, STRAND, bottom, GATE_RES)
    gate, bias = (low, high) if sign > 0 else (high, low)
    stack(half, *gate, "Metal1", "Metal5")
    plate(half, cap[2] - 1.0, gate[1] - 0.5 * sign, gate[0] + 0.5, sign * (GATE_CAP_OUT - 0.5))
    stack(half, *bias, "Metal1", "Metal2")
    vwire(half, "Metal2", bias[0], bias[1], sign * VBV_Y)
    stack(half, bias[0], sign * VBV_Y, "Metal2", "Metal3")
    hwire(half, "Metal3", 0, bias[0], sign * VBV_Y)

    # drain and source to vtune
    link = v["x2"] + 0.45
    box(half, "Metal1", v["x2"] - 0.1, v["d"] - 0.2 * sign, link + 0.15, v["d"] + 0.2 * sign)
    box(half, "Metal1", v["x2"] - 0.1, v["s"] - 0.2 * sign, link + 0.15, v["s"] + 0.2 * sign)
    vwire(half, "Metal1", link, v["d"], v["s"])
    stack(half, v["x2"] - 0.25, v["d"], "Metal1", "Metal2")
    vwire(half, "Metal2", v["x2"] - 0.25, v["d"], TRACK["vtune"])
stack(half, v["x2"] - 0.25, TRACK["vtune"], "Metal2", "Metal3")
hwire(half, "Metal3", 0, v["x2"], TRACK["vtune"])

# ------------------------------------------------------------------------------
# Capacitor banks
# ------------------------------------------------------------------------------

x = BANK
for bit, (side, width) in enumerate(BITS):
    gate_track = TRACK[f"bank{bit}"]
    switch_x = x + 2.8
    s = mos(half, switch_x, 3.4, width, 0.13, width // 4)
    upper, span = cmim(half, switch_x, CAP_EDGE - side, side)
    lower, span = cmim(half, switch_x, -CAP_EDGE, side)
    top(half, span, CAP_EDGE - 1, BUS)
    top(half, span, -BUS, -CAP_EDGE + 1)

    # switch to plates
    drain_x = s["x2"] - 0.25
    stack(half, drain_x, s["d"], "Metal1", "Metal5")
    plate(half, switch_x - 0.6, s["d"] - 0.25, max(s["x2"], upper[2] + 0.6), upper[1])
    lower_top = lower[3] + 0.6
    stack(half, drain_x, s["s"], "Metal1", "Metal2")
    vwire(half, "Metal2", drain_x, s["s"], lower_top + 0.45)
    stack(half, drain_x, lower_top + 0.45, "Metal2", "Metal5")
    plate(half, switch_x - 0.6, lower_top, max(s["x2"], lower[2] + 0.6), lower_top + 0.7)

    # gate to bank line
    stack(half, s["x1"] + 0.25, s["g"], "Metal1", "Metal2")
    vwire(half, "Metal2", s["x1"] + 0.25, s["g"], gate_track)
    stack(half, s["x1"] + 0.25, gate_track, "Metal2", "Metal3")
    hwire(half, "Metal3", 0, s["x1"] + 0.5, gate_track)

    # channel resistors
    upper_end, upper_ground = rppd(half, x, CAP_EDGE - 2.9 - 20, 20)[::-1]
    lower_end, lower_ground = rppd(half, x + 1.4, -CAP_EDGE + 2.9, 20)
    stack(half, *upper_end, "Metal1", "Metal5")
    plate(half, upper_end[0] - 0.25, upper_end[1] - 0.25, switch_x, upper_end[1] + 0.25)
    stack(half, *lower_end, "Metal1", "Metal5")
    plate(half, lower_end[0] - 0.25, lower_end[1] - 0.25, switch_x, lower_end[1] + 0.25)
    for ground in (upper_ground, lower_ground):
        stack(half, *ground, "Metal1", "Metal2")
        vwire(half, "Metal2", ground[0], ground[1], TRACK["vss"])
        stack(half, ground[0], TRACK["vss"], "Metal2", "Metal3")

    # substrate tie
    tie_x = max(s["x2"], upper[2] + 0.6) + 0.9
    ptap(half, tie_x, -4.6)
    stack(half, tie_x, -4.6, "Metal1", "Metal2")
    vwire(half, "Metal2", tie_x, -4.6, TRACK["vss"])
    stack(half, tie_x, TRACK["vss"], "Metal2", "Metal3")
    x = tie_x + 1.6

# ------------------------------------------------------------------------------
# Cross-coupled pairs
# ------------------------------------------------------------------------------

# Rows interleave the two devices, so each half of the pair has the same centroid.
ROWS = [(PITCH_Y / 2, "pnpnpn"), (-PITCH_Y / 2, "npnpnp")]
# The two collector lines are on different metals, to cut their coupling
LINE = {"cp": 1.7, "cn": 2.9, "e": 0.0, "bp": -1.7, "bn": -2.5}
METAL = {"cp": "Metal3", "cn": "Metal5", "e": "Metal3", "bp": "Metal3", "bn": "Metal3"}
LEFT  = {"bn": NPN_X - 1.0, "bp": NPN_X - 2.4}
RIGHT = {"cp": NPN_X + 36.3, "cn": NPN_X + 37.5, "e": NPN_X + 38.7}

for row_y, pattern in ROWS:
    for i, kind in enumerate(pattern):
        cx = NPN_X + 3.15 + i * PITCH_X
        half.insert(pya.CellInstArray(NPN.cell_index(), pya.Trans(um(cx), um(row_y))))
        collector, base = row_y + LINE["c" + kind], row_y + LINE["b" + kind]
        box(half, "Via1", cx - 0.095, row_y + 1.035, cx + 0.095, row_y + 1.225)
        box(half, "Metal2", cx - 0.15, row_y + 1.03, cx + 0.15, collector + 0.25)
        stack(half, cx, collector, "Metal2", METAL["c" + kind])
        box(half, "Via1", cx - 0.095, row_y - 1.235, cx + 0.095, row_y - 1.045)
        box(half, "Metal2", cx - 0.15, row_y - 1.04, cx + 0.15, base - 0.25)
        stack(half, cx, base, "Metal2", "Metal3")
        for dx in (-0.5, 0.5):
            box(half, "Via2", cx + dx - 0.095, row_y - 0.095, cx + dx + 0.095, row_y + 0.095)
    for net, offset in LINE.items():
        width = 0.8 if net == "e" else 0.4
        end = LEFT.get(net, RIGHT.get(net))
        hwire(half, METAL[net], min(end, NPN_X), max(end, NPN_X + PITCH_X * 6), row_y + offset, width)
        stack(half, end, row_y + offset, *sorted((METAL[net], "Metal4")))

for net, x_line in RIGHT.items():
    vwire(half, "Metal4", x_line, -PITCH_Y / 2 + LINE[net] - 0.25, PITCH_Y / 2 + LINE[net] + 0.25, 0.5)

# coupling capacitors and base resistors
BASE_TOP = 19.8
CC = 4.0                                   # Cc side, as in cells/hq_core.spice
for sign, net, x_line in ((1, "bn", LEFT["bn"]), (-1, "bp", LEFT["bp"])):
    cap, span = cmim(half, NPN_X + 2, CAP_EDGE - CC if sign > 0 else -CAP_EDGE, CC)
    top(half, span, sign * (CAP_EDGE - 1), sign * BUS)
    tab_y = sign * (CAP_EDGE - CC / 2)
    plate(half, x_line - 0.25, tab_y - 0.5, NPN_X + 1.4, tab_y + 0.5)
    stack(half, x_line, tab_y, "Metal4", "Metal5")
for x_line in LEFT.values():
    vwire(half, "Metal4", x_line, -BASE_TOP + 0.28, BASE_TOP - 0.28, 0.5)

# bias resistors to vdd, above the bus
bias_bn, _ = rppd(half, LEFT["bn"] + 1.45, BASE_TOP, 3.0)
bias_bp, _ = rppd(half, LEFT["bp"] - 0.25, BASE_TOP, 3.0)
hwire(half, "Metal1", LEFT["bn"], bias_bn[0], bias_bn[1])
stack(half, LEFT["bn"], bias_bn[1], "Metal1", "Metal4")
stack(half, *bias_bp, "Metal1", "Metal4")
for x_pad in (bias_bn[0], bias_bp[0]):
    stack(half, x_pad, BASE_TOP + 3.28, "Metal1", "Metal4")

# ------------------------------------------------------------------------------
# Band switch
# ------------------------------------------------------------------------------

BAND_GAP = 6.0
cmim(half, BAND_X + 0.6, BAND_GAP + 0.6, 73)
cmim(half, BAND_X + 0.6, -BAND_GAP - 73.6, 73)
switch = mos(half, BAND_X + 1.0, -2.5, SWITCH_W, 0.13, SWITCH_W // 5)
# keep devices, channel resistors and ties follow the switch's right end
SWITCH_END = switch["x2"] - 31.9
keep_p = mos(half, SWITCH_END + 33.0, -2.5, 10, 0.13, 2)
keep_n = mos(half, SWITCH_END + 35.5, 2.5, 10, 0.13, 2, flip=True)
box(half, "Metal1", switch["x2"] - 0.1, switch["d"] - 0.2, keep_p["x1"] + 0.1, switch["d"] + 0.2)
box(half, "Metal1", switch["x1"] - 0.5, switch["g"] - 0.23, SWITCH_END + 37.5, switch["g"] + 0.23)
box(half, "Metal1", keep_n["x1"], keep_n["g"] - 0.23, SWITCH_END + 37.5, keep_n["g"] + 0.23)
vwire(half, "Metal1", SWITCH_END + 37.35, switch["g"] - 0.23, keep_n["g"] + 0.23)

# plates
plate(half, BAND_X + 1.0, 2.85, SWITCH_END + 40.1, BAND_GAP)
plate(half, keep_n["x1"], -BAND_GAP, keep_n["x2"], -2.85)
for k in range(SWITCH_W // 50 + 1):
    column = BAND_X + 1.25 + 5 * k
    stack(half, column, switch["d"], "Metal1", "Metal5")
    stack(half, column + 0.5, switch["s"], "Metal1", "Metal2")
    vwire(half, "Metal2", column + 0.5, switch["s"], -4.6)
    stack(half, column + 0.5, -4.6, "Metal2", "Metal5")
plate(half, BAND_X + 1.0, -BAND_GAP, switch["x2"], -4.35)
stack(half, keep_p["x1"] + 0.5, keep_p["d"], "Metal1", "Metal5")
stack(half, keep_n["x1"] + 0.25, keep_n["d"], "Metal1", "Metal5")

# resistors holding the switch channel at ground
ground_p, end_p = rppd(half, SWITCH_END + 39.5, -6.5, 10)
end_n, ground_n = rppd(half, SWITCH_END + 41.0, -3.5, 10)
stack(half, *end_p, "Metal1", "Metal5")
stack(half, *end_n, "Metal1", "Metal5")
plate(half, end_n[0] - 0.35, -BAND_GAP, end_n[0] + 0.35, end_n[1] + 0.25)
hwire(half, "Metal1", ground_n[0], SWITCH_END + 42.3, ground_n[1])

# ground and band lines
GROUND_Y, BAND_Y = -9.3, -8.5
grounds = [(keep_p["x1"] + 1.0, keep_p["s"]), (keep_n["x1"] + 1.07, keep_n["s"]),
           ground_p, (SWITCH_END + 42.3, ground_n[1])]
for gx, gy in grounds:
    stack(half, gx, gy, "Metal1", "Metal2")
    vwire(half, "Metal2", gx, gy, GROUND_Y)
    stack(half, gx, GROUND_Y, "Metal2", "Metal3")
# substrate ties on the ground line: one past the channel resistors and three
# below the switch, so no part of its channel is over 16 um from a tie (LU.b)
for tie_x in [switch["x1"] + 10.0 + 20.0 * k for k in range(3)] + [SWITCH_END + 43.8]:
    ptap(half, tie_x, GROUND_Y)
    stack(half, tie_x, GROUND_Y, "Metal1", "Metal3")
hwire(half, "Metal3", NPN_X - 4.6, SWITCH_END + 43.8, GROUND_Y)
hwire(half, "Metal3", NPN_X - 3.4, BAND_X + 0.5, BAND_Y)
stack(half, BAND_X + 0.5, BAND_Y, "Metal3", "Metal4")
vwire(half, "Metal4", BAND_X + 0.5, BAND_Y, switch["g"], 0.5)
stack(half, BAND_X + 0.5, switch["g"], "Metal1", "Metal4")
for net, x_line, y in (("band", NPN_X - 3.4, BAND_Y), ("vss", NPN_X - 4.6, GROUND_Y)):
    hwire(half, "Metal3", 0, x_line, TRACK[net])
    stack(half, x_line, TRACK[net], "Metal3", "Metal4")
    vwire(half, "Metal4", x_line, TRACK[net], y, 0.5)
    stack(half, x_line, y, "Metal3", "Metal4")

# ------------------------------------------------------------------------------
# Both halves
# ------------------------------------------------------------------------------

core.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.R0, 0, 0)))
core.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.M90, 0, 0)))

# ------------------------------------------------------------------------------
# Coupling network
# ------------------------------------------------------------------------------

# Each device takes one end of each core on its two bars. The positive ends
# drop at x = +-5 um and the negative ends at +-10 um, so the two runs from
# one tank end are the same length.
COUPLING = [  # name  origin  drain    gate     source
    ("XK1", 13.2,  -DROP_P, +DROP_P, "s1"),
    ("XK4", 4.0,   +DROP_N, -DROP_P, "s4"),
    ("XK2", -8.6,  +DROP_P, -DROP_N, "s2"),
    ("XK3", -18.15, -DROP_N, +DROP_N, "s3"),
]
for name, origin, drain_x, gate_x, source in COUPLING:
    k = mos(core, -2.19, origin, 32, 0.13, 8)
    for bar, x_end in (("d", drain_x), ("g", gate_x)):
        box(core, "Metal1", min(x_end, -2.19), k[bar] - 0.2, max(x_end, 2.19), k[bar] + 0.2)
        stack(core, x_end, k[bar], "Metal1", "TopMetal1")
    label(core, "Metal1", 0, k["s"], source)

# substrate tie in the middle, for the latch-up distance
ptap(core, 0, -0.6)
stack(core, 0, -0.6, "Metal1", "Metal2")
vwire(core, "Metal2", 0, -0.6, TRACK["vss"])
stack(core, 0, TRACK["vss"], "Metal2", "Metal3")

# ------------------------------------------------------------------------------
# Sense resistor feeds
# ------------------------------------------------------------------------------

# Each sense resistor sits at the tank end that feeds it, so the long run is
# on the base side, whose capacitance reaches the tank only through Cc.
FEED_VDD = 29.0
BIAS_X = (LEFT["bn"] + 1.7, LEFT["bp"])
SENSE = [  # tank x    side  feed y   base x          base y
    (-DROP_P,   1,   25.0,   LEFT["bn"],      BASE_TOP - 0.28),    # Rxqn, ip to bqn
    (+DROP_P,   1,   26.5,   -LEFT["bp"] + 1.2, BASE_TOP - 0.28),  # Rxip, qp to bip
    (-DROP_N,  -1,  -25.0,   LEFT["bp"],      -BASE_TOP + 0.28),   # Rxqp, in to bqp
    (+DROP_N,  -1,  -26.5,   -LEFT["bn"],     -BASE_TOP + 0.28),   # Rxin, qn to bin
]
for x_tank, sign, y_feed, x_base, y_base in SENSE:
    bottom, upper = rppd(core, x_tank - 0.25, BASE_TOP if sign > 0 else -BASE_TOP - 3.6, 3.6)
    tank_pad, base_pad = (bottom, upper) if sign > 0 else (upper, bottom)
    stack(core, *tank_pad, "Metal1", "TopMetal1")
    box(core, "TopMetal1", x_tank - 0.82, tank_pad[1], x_tank + 0.82, sign * BUS)
    stack(core, *base_pad, "Metal1", "Metal4")
    vwire(core, "Metal4", x_tank, base_pad[1], y_feed, 0.5)
    vwire(core, "Metal4", x_base, y_base, y_feed, 0.5)
    for x_end in (x_tank, x_base):
        stack(core, x_end, y_feed, "Metal4", "Metal5")
    hwire(core, "Metal5", x_tank, x_base, y_feed, 0.4)

# A grounded Metal5 line between the two feeds of each pair, where they run
# side by side across the axis. Unshielded, the bases of the two cores took
# 0.58 fF (top) and 1.05 fF (bottom) from each other, which put about 0.8
# degree of I/Q error on the drawn core. The top shields take vdd, the bottom
# ones vss from the shunt trap's ground line.
# A second grounded line runs below both feeds across the core, between them
# and the bottom plates of the varactor MIMs Cv. Without it each feed took
# 0.22 to 0.34 fF from the gate node of the half that it crosses, which for
# the I bases opposes the drive through Cc and for the Q bases adds to it.
SHIELD_Y = 25.75
GATE_SHIELD_Y = 23.6
GATE_SHIELD_X = 75.0
hwire(core, "Metal5", -DROP_P - 0.5, DROP_P + 0.5, SHIELD_Y, 0.3)
hwire(core, "Metal5", -GATE_SHIELD_X, GATE_SHIELD_X, GATE_SHIELD_Y, 0.4)
for y in (GATE_SHIELD_Y, SHIELD_Y, FEED_VDD):
    stack(core, -2.8, y, "Metal4", "Metal5")
vwire(core, "Metal4", -2.8, GATE_SHIELD_Y, FEED_VDD, 0.3)
hwire(core, "Metal5", -DROP_N - 0.5, DROP_N + 0.5, -SHIELD_Y, 0.3)
hwire(core, "Metal5", -GATE_SHIELD_X, GATE_SHIELD_X, -GATE_SHIELD_Y, 0.4)
for y in (SHIELD_Y, GATE_SHIELD_Y):
    stack(core, 3.8, -y, "Metal4", "Metal5")

# bip lands beside the bias resistor, whose top pad takes the vdd line
hwire(core, "Metal3", -LEFT["bp"], -LEFT["bp"] + 1.2, BASE_TOP - 0.28)
stack(core, -LEFT["bp"] + 1.2, BASE_TOP - 0.28, "Metal3", "Metal4")

# bias supply
for sign in (1, -1):
    for x_pad in BIAS_X:
        vwire(core, "Metal4", sign * x_pad, BASE_TOP + 3.28, FEED_VDD, 0.5)
        stack(core, sign * x_pad, FEED_VDD, "Metal4", "Metal5")
hwire(core, "Metal5", -BIAS_X[0], BIAS_X[0], FEED_VDD, 0.4)

# ------------------------------------------------------------------------------
# Output network
# ------------------------------------------------------------------------------

cmim(core, -7.0, -44.0, 14)
cmim(core, -24.0, -41.25, 8.5)
cmim(core, 15.5, -41.25, 8.5)
plate(core, -11.0, -38.0, -7.6, -36.0)
box(core, "TopMetal1", -18.0, -37.82, -9.3, -36.18)
box(core, "TopVia1", -10.41, -37.21, -9.99, -36.79)

# shunt trap to ground through the middle
vwire(core, "Metal4", 3.8, TRACK["vss"], -28.5, 0.5)
stack(core, 3.8, TRACK["vss"], "Metal3", "Metal4")
stack(core, 3.8, -28.5, "Metal4", "Metal5")
hwire(core, "Metal5", 3.55, 20.5, -28.5, 0.6)
box(core, "Metal5", 19.5, -32.2, 20.5, -28.2)

# ------------------------------------------------------------------------------
# Varactor bias
# ------------------------------------------------------------------------------

# vbv crosses the core once, on the axis between the drops. It leaves the
# axis above the output network, because under the output MIM it took 2.5 fF
# from trap and cmb.
VBV_PASS = (13.0, -28.0)
vwire(core, "Metal4", 0, VBV_PASS[1], VBV_Y, 0.5)
stack(core, 0, VBV_Y, "Metal3", "Metal4")
stack(core, 0, VBV_PASS[1], "Metal3", "Metal4")
hwire(core, "Metal3", 0, VBV_PASS[0], VBV_PASS[1])
stack(core, *VBV_PASS, "Metal3", "Metal4")
vwire(core, "Metal4", VBV_PASS[0], -VBV_Y, VBV_PASS[1], 0.5)
stack(core, VBV_PASS[0], -VBV_Y, "Metal3", "Metal4")

# upper divider resistor from the vdd line
top_start = FEED_VDD + 1.8
to_vbv, to_vdd = meander(core, 1.2, top_start, DIVIDER_TOP, VBV_Y - 1.5 - top_start)
hwire(core, "Metal1", 0, to_vbv[0], to_vbv[1])
stack(core, 0, to_vbv[1], "Metal1", "Metal4")
stack(core, *to_vdd, "Metal1", "Metal4")
vwire(core, "Metal4", to_vdd[0], to_vdd[1], FEED_VDD, 0.5)
stack(core, to_vdd[0], FEED_VDD, "Metal4", "Metal5")

# reservoir below the output network, on the lower vbv line
reservoir, _ = cmim(core, -RESERVOIR_W / 2, RESERVOIR_TOP - RESERVOIR_L, RESERVOIR_W, RESERVOIR_L)
stack(core, 0, -VBV_Y, "Metal3", "TopMetal1")
box(core, "TopMetal1", -0.82, -VBV_Y, 0.82, reservoir[1] + 1.0)

# vss from the shunt trap plate
SHUNT_PLATE = (14.9, -41.85)
plate(core, reservoir[2] - 0.6, RESERVOIR_TOP - 0.4, SHUNT_PLATE[0] + 1.0, RESERVOIR_TOP + 0.6)
plate(core, SHUNT_PLATE[0], RESERVOIR_TOP - 0.4, SHUNT_PLATE[0] + 1.0, SHUNT_PLATE[1] + 0.3)

# lower divider resistor on the I side, clear of the vbv pass
low_start = RESERVOIR_TOP - 0.5
to_vss, to_vbv = meander(core, reservoir[0] - 1.7, low_start, DIVIDER_LOW,
                         low_start + VBV_Y - 1.5, down=True, step=-1.4)
stack(core, *to_vss, "Metal1", "Metal5")
plate(core, to_vss[0] - 0.5, RESERVOIR_TOP - 0.4, reservoir[0], RESERVOIR_TOP + 0.6)
stack(core, *to_vbv, "Metal1", "Metal2")
vwire(core, "Metal2", to_vbv[0], to_vbv[1], -VBV_Y)
stack(core, to_vbv[0], -VBV_Y, "Metal2", "Metal3")

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

PORTS = [  # layer        x                 y                  name
    ("TopMetal1", NPN_X + 5,        BUS + 1,          "qp"),
    ("TopMetal1", NPN_X + 5,        -BUS - 1,         "qn"),
    ("TopMetal1", -NPN_X - 5,       BUS + 1,          "ip"),
    ("TopMetal1", -NPN_X - 5,       -BUS - 1,         "in"),
    ("Metal4",    RIGHT["cp"],      0,                "qcp"),
    ("Metal4",    RIGHT["cn"],      0,                "qcn"),
    ("Metal4",    RIGHT["e"],       0,                "tail_q"),
    ("Metal4",    -RIGHT["cp"],     0,                "icp"),
    ("Metal4",    -RIGHT["cn"],     0,                "icn"),
    ("Metal4",    -RIGHT["e"],      0,                "tail_i"),
    ("TopMetal1", BAND_X + 37,      BAND_GAP + 37,    "qsp"),
    ("TopMetal1", BAND_X + 37,      -BAND_GAP - 37,   "qsn"),
    ("TopMetal1", -BAND_X - 37,     BAND_GAP + 37,    "isp"),
    ("TopMetal1", -BAND_X - 37,     -BAND_GAP - 37,   "isn"),
    ("Metal3",    0,                TRACK["vtune"],   "vtune"),
    ("Metal3",    0,                TRACK["bank0"],   "bank0"),
    ("Metal3",    0,                TRACK["bank1"],   "bank1"),
    ("Metal3",    0,                TRACK["bank2"],   "bank2"),
    ("Metal3",    0,                TRACK["band"],    "band"),
    ("Metal3",    0,                TRACK["vss"],     "vss"),
    ("Metal5",    0,                FEED_VDD,         "vdd"),
    ("TopMetal1", 0,                -37.0,            "cmb"),
    ("Metal5",    0,                -44.3,            "trap"),
    ("Metal5",    -19.75,           -41.55,           "out"),
    ("TopMetal1", 19.75,            -37.0,            "shunt"),
]
for layer, px, py, name in PORTS:
    label(core, layer, px, py, name)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {core.dbbox().width():.1f} x {core.dbbox().height():.1f} um")
