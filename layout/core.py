"""Amplifier core (OTA and trim DAC) from the kit's PCells, written to build/gds/core.gds."""
import os
from collections import defaultdict

import pya

OUT = "build/gds/core.gds"

# The DAC array: which bit each unit drives. Rows from the top, five columns, point-symmetric
# about the centre unit. 5..0: a unit of that bit; t and b: the top (VDD side) and bottom unit
# of the half cell. Dummy units ring the array and are not listed.
DAC_SLOTS = """
54545
35452
54545
45354
52535
45t55
31013
55b54
53525
45354
54545
25453
54545
"""

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("core")
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
         "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
         "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
         "NWell": (31, 0), "pSD": (14, 0)}
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def snap(v):
    return round(v / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(ly.layer(*LAYER[layer])).insert(pya.DBox(x1, y1, x2, y2))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(net, layer, x, y):
    top.shapes(ly.layer(LAYER[layer][0], 25)).insert(pya.DText(net, snap(x), snap(y)))


def place(pcell, x, y, mirror=False, **params):
    cell = ly.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(snap(x), snap(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def hwire(layer, y, x1, x2, w=0.26):
    rect(layer, min(x1, x2) - 0.15, y - w / 2, max(x1, x2) + 0.15, y + w / 2)


def vwire(layer, x, y1, y2, w=0.26):
    rect(layer, x - w / 2, min(y1, y2) - 0.15, x + w / 2, max(y1, y2) + 0.15)


def via(x, y, lo, hi):
    """Vias from metal lo up to metal hi (1 = Metal1), with 0.38 um pads on the metals between."""
    for k in range(lo, hi):
        square(f"Via{k}", x, y, 0.19)
        for metal in (k, k + 1):
            if lo < metal < hi:
                square(METAL[metal - 1], x, y, 0.38)


# Device rows. A finger is (pcell, w, l, left net, gate net, right net), one PCell with one
# gate. Source/drain lane j lies 0.45 + 0.5 j above the diffusion's bottom edge, gate lane k
# 0.6 + 0.5 k below it. A dummy ("dummy" as its gate) has its gate and both sides tied in Metal1.
lanes = defaultdict(list)  # net: [y, [x of each via]]
PITCH = 0.5


def lane(net, y, x):
    for entry in lanes[net]:
        if abs(entry[0] - y) < 1e-6:
            entry[1].append(x)
            return
    lanes[net].append([y, [x]])


def row(x, y, fingers, sd, gates, gap=0.6):
    """Places fingers from x along the row whose diffusion starts at y; returns the x after."""
    for pcell, w, l, left, gate, right in fingers:
        if pcell is None:  # a gap
            x += w
            continue
        place(pcell, x, y, w=f"{w}u", l=f"{l}u", ng=1)
        strips = (x + 0.15, x + l + 0.53)
        gx = x + 0.34 + l / 2
        if gate == "dummy":  # gate and both sides on the left net, in Metal1 below the row
            ty = y - 0.45
            rect("GatPoly", gx - l / 2, ty - 0.15, gx + l / 2, y - 0.1)
            if l < 0.3:
                square("GatPoly", gx, ty, 0.3)
            square("Cont", gx, ty, 0.16)
            rect("Metal1", strips[0] - 0.08, ty - 0.13, strips[1] + 0.08, ty + 0.13)
            for sx in strips:
                rect("Metal1", sx - 0.08, ty, sx + 0.08, y + 0.1)
            right = left
        else:
            gy = y - 0.6 - PITCH * gates[gate]
            if l < 0.3:
                rect("GatPoly", gx - l / 2, gy, gx + l / 2, y - 0.1)
                square("GatPoly", gx, gy, 0.3)
            else:
                rect("GatPoly", gx - l / 2, gy - 0.15, gx + l / 2, y - 0.1)
            square("Cont", gx, gy, 0.16)
            square("Metal1", gx, gy, 0.31)
            square("Via1", gx, gy, 0.19)
            lane(gate, gy, gx)
        for sx, net in zip(strips, (left, right)):
            lane_y = y + 0.45 + PITCH * sd[net]
            if lane_y + 0.145 > y + w:
                rect("Metal1", sx - 0.08, y + w - 0.1, sx + 0.08, lane_y + 0.145)
            rect("Metal1", sx - 0.105, lane_y - 0.145, sx + 0.105, lane_y + 0.145)
            square("Via1", sx, lane_y, 0.19)
            lane(net, lane_y, sx)
        x += l + 0.68 + gap
    return x


def extent(fingers, sd, gates):
    """(depth below, height above) the diffusion's bottom edge that a row takes."""
    below = 0.75 + PITCH * (max(gates.values(), default=0))
    above = max(max(f[1] for f in fingers if f[0]) + 0.3, 0.6 + PITCH * max(sd.values()))
    return below, above


def spine(net, x, entries=None, ends=()):
    """A vertical Metal3 wire at x joining the lanes of net (all, or those given), reaching the
    heights in ends too. Returns its middle, or None where there is nothing to join."""
    entries = lanes[net] if entries is None else entries
    ys = [entry[0] for entry in entries] + list(ends)
    if len(ys) < 2:
        return None
    vwire("Metal3", x, min(ys), max(max(ys), min(ys) + 0.3))  # at least the Metal3 area M3.d asks
    for entry in entries:
        entry[1].append(x)
        square("Via2", x, entry[0], 0.19)
    return (min(ys) + max(ys)) / 2


def draw_lanes():
    for net, entries in lanes.items():
        for y, xs in entries:
            hwire("Metal2", y, min(xs), max(xs))


def taps(pcell, x1, x2, y, step=4.0):
    """A line of 1 um well or substrate ties from x1 to x2 at y, joined in Metal1."""
    n = max(1, int((x2 - x1 - 1) // step) + 1)
    for i in range(n):
        place(pcell, x1 + i * step, y, w="1u", l="1u")
    rect("Metal1", x1, y + 0.03, x1 + (n - 1) * step + 1, y + 0.97)
    return x1 + (n - 1) * step + 1


# Trim DAC array: seven columns of 15 units (1 um by 20 um PMOS, channel along x), the outer
# columns and the top and bottom units dummies, the n-well ties in a line above and below. Even columns have the source on the left,
# odd ones are mirrored, so drain channels (D|D) and source channels (S|S) alternate.
slots = [list(line) for line in DAC_SLOTS.split()]
ROWS, COLS = len(slots), len(slots[0])  # 13 by 5, columns 1..5 of the drawn array
DRAIN = {"5": "source5", "4": "source4", "3": "source3", "2": "source2", "1": "source1",
         "0": "source0", "t": "middle", "b": "source_half"}
TRACK_ORDER = ["source5", "source4", "source3", "source2", "source1", "source0", "middle", "source_half"]
UA, PY = 20.68, 1.6  # length of a unit's diffusion (l = 20 um), row pitch
DAC_Y = 60.0  # bottom of the dummy row


def unit_y(r):  # r = 0 (bottom dummy) .. ROWS + 1 (top dummy)
    return DAC_Y + r * PY


def slot(c, r):  # c = 0..COLS + 1 and r = 0..ROWS + 1 in drawn order, None for a dummy
    if 1 <= c <= COLS and 1 <= r <= ROWS:
        return slots[ROWS - r][c - 1]
    return None


def column_nets(c):
    return {DRAIN[slot(c, r)] for r in range(1, ROWS + 1) if slot(c, r)}


SCW = 2.0  # source channel width
xl, x = [], 1.5
channels = {}  # drain channel between columns c and c + 1: its tracks {net: x}
for c in range(COLS + 2):
    xl.append(x)
    x += UA
    if c == COLS + 1:
        break
    if c % 2 == 0:  # drain channel follows
        nets = [n for n in TRACK_ORDER if n in column_nets(c) | column_nets(c + 1)]
        channels[c] = {n: x + 0.85 + 0.5 * i for i, n in enumerate(nets)}
        x += 1.2 + 0.5 * len(nets)
    else:
        x += SCW
DAC_X2 = x  # right edge of the last column's diffusion
y_top = unit_y(ROWS + 1) + 1

# units
for c in range(COLS + 2):
    mirrored = c % 2 == 1
    for r in range(ROWS + 2):
        place("pmos", xl[c] + (UA if mirrored else 0), unit_y(r), mirror=mirrored, w="1u", l="20u", ng=1)
    s_x = xl[c] + (UA - 0.15 if mirrored else 0.15)  # source and drain strip centres
    d_x = xl[c] + (0.15 if mirrored else UA - 0.15)
    if c in (0, COLS + 1):  # dummy column: one gate sheet, gate, source and drain in Metal1
        rect("GatPoly", xl[c] + 0.34, unit_y(0) - 0.18, xl[c] + UA - 0.34, y_top + 0.18)
        for sx in (s_x, d_x):
            rect("Metal1", sx - 0.08, unit_y(0), sx + 0.08, y_top)
        for r in range(ROWS + 1):
            gy = unit_y(r) + 1.3
            rect("Metal1", xl[c] + 0.07, gy - 0.13, xl[c] + UA - 0.07, gy + 0.13)
            for i in range(10):
                square("Cont", xl[c] + 1.0 + i * 2.0, gy, 0.16)
        continue
    # active column: one PDAC gate sheet over units 1..ROWS, contacted in the gap at mid-height
    rect("GatPoly", xl[c] + 0.34, unit_y(1) - 0.18, xl[c] + UA - 0.34, unit_y(ROWS) + 1.18)
    gy = unit_y(ROWS // 2 + 1) + 1.3
    rect("Metal1", xl[c] + 0.8, gy - 0.13, xl[c] + UA - 0.8, gy + 0.13)
    for i in range(19):
        square("Cont", xl[c] + 1.34 + i * 1.0, gy, 0.16)
    via(xl[c] + UA / 2, gy, 1, 4)
    # dummy units at the bottom and top: gate contacted on an extension, all tied in Metal1
    for r, sign in ((0, -1), (ROWS + 1, 1)):
        edge = unit_y(r) + (0 if sign < 0 else 1)
        ty = edge + sign * 0.45
        rect("GatPoly", xl[c] + 0.34, edge + sign * 0.1, xl[c] + UA - 0.34, edge + sign * 0.6)
        for i in range(10):
            square("Cont", xl[c] + 1.0 + i * 2.0, ty, 0.16)
        rect("Metal1", xl[c] + 0.07, ty - 0.13, xl[c] + UA - 0.07, ty + 0.13)
        rect("Metal1", d_x - 0.08, edge - sign * 0.1, d_x + 0.08, ty)
        rect("Metal1", s_x - 0.08, edge - sign * 0.1, s_x + 0.08, ty)
    # drains to the tracks of the neighbouring drain channel
    ch = c if c % 2 == 0 else c - 1
    for r in range(1, ROWS + 1):
        kind = slot(c, r)
        tx = channels[ch][DRAIN[kind]]
        vy = unit_y(r) + (0.795 if mirrored else 0.205)
        rect("Metal1", d_x, vy - 0.105, tx + (0.145 if not mirrored else -0.145), vy + 0.105)
        square("Via1", tx, vy, 0.19)
        if kind == "b":  # its source is the half cell's middle node: over the column in Metal3
            sy = unit_y(r) + 0.5
            rect("Metal1", s_x - 0.105, sy - 0.145, s_x + 0.105, sy + 0.145)
            via(s_x, sy, 1, 3)
            hwire("Metal3", sy, s_x, channels[ch]["middle"])
            via(channels[ch]["middle"], sy, 2, 3)

# sources to the VDD strips in the source channels and at the left edge, n-well ties above and below
TAP_LO, TAP_HI = unit_y(0) - 2.9, y_top + 1.9
vdd_strips = [xl[0] - SCW / 2] + [xl[c] + UA + SCW / 2 for c in range(1, COLS + 2, 2)]
for vx in vdd_strips:
    rect("Metal1", vx - 0.3, TAP_LO + 0.5, vx + 0.3, TAP_HI + 0.5)
for c in range(COLS + 2):
    mirrored = c % 2 == 1
    s_x = xl[c] + (UA - 0.15 if mirrored else 0.15)
    vx = min(vdd_strips, key=lambda v: abs(v - s_x))
    for r in range(ROWS + 2):
        if slot(c, r) != "b":
            hwire("Metal1", unit_y(r) + 0.5, s_x, vx, 0.21)
taps("ntap1", xl[0] - SCW / 2 - 0.5, DAC_X2 + 0.5, TAP_LO)
taps("ntap1", xl[0] - SCW / 2 - 0.5, DAC_X2 + 0.5, TAP_HI)

# drain buses below the array, one per net, fed by the channel tracks
BUS_Y = {net: TAP_LO - 1.0 - 0.5 * i for i, net in enumerate(TRACK_ORDER)}
bus_x = defaultdict(list)
for ch, tracks in channels.items():
    for net, tx in tracks.items():
        vwire("Metal2", tx, BUS_Y[net], unit_y(ROWS) + 0.795)
        via(tx, BUS_Y[net], 2, 3)
        bus_x[net].append(tx)

# PDAC: one Metal4 line across the gate sheets
pdac_y = unit_y(ROWS // 2 + 1) + 1.3
hwire("Metal4", pdac_y, xl[1] + UA / 2, xl[COLS] + UA / 2)
label("PDAC", "Metal4", xl[1] + UA / 2, pdac_y)
label("VDD", "Metal1", vdd_strips[0], TAP_HI + 0.5)


# Steering: per bit, XMP and XMN make select_n from SEL, XML steers the bit's units into one
# folding node and XMR into the other. The keeper of the half cell's middle node sits with
# the NMOS.
BITS = [("5", "TRIM5"), ("4", "TRIM4"), ("3", "TRIM3"), ("2", "TRIM2"), ("1", "TRIM1"), ("0", "TRIM0"), ("h", "HALF")]
SRC = {"5": "source5", "4": "source4", "3": "source3", "2": "source2", "1": "source1", "0": "source0", "h": "source_half"}
STEER_X, CELL_W = 4.0, 6.5
y_sp = BUS_Y["source_half"] - 3.2
y_sn = y_sp - 4.0
sd_p = {"VDD": 0, "loadl": 1, "loadr": 2}
g_p, sd_n, g_n = {}, {"VSS": 0}, {}
for i, (bit, sel) in enumerate(BITS):
    x0 = STEER_X + i * CELL_W
    seln, src = f"select_n{bit}", SRC[bit]
    left, right = ("loadr", "loadl") if bit == "h" else ("loadl", "loadr")
    sd_p.update({src: 3, seln: 4})
    g_p.update({sel: 0, seln: 1})
    row(x0, y_sp, [("pmos", 0.3, 0.13, "VDD", sel, seln), ("pmos", 0.5, 0.13, left, sel, src),
                   ("pmos", 0.5, 0.13, src, seln, right)], sd_p, g_p)
    sd_n[seln] = 1
    g_n[sel] = 0
    row(x0 + 1.41, y_sn, [("nmos", 0.3, 0.13, "VSS", sel, seln)], sd_n, g_n)
    label(sel, "Metal2", x0 + 0.4, y_sp - 0.6)
    spine(seln, x0 + 4.6)
    spine(sel, x0 + 5.2)
    # the bus comes down on Metal4
    drop = x0 + 3.3
    vwire("Metal4", drop, y_sp + 0.45 + 1.5, BUS_Y[src])
    via(drop, BUS_Y[src], 3, 4)
    via(drop, y_sp + 0.45 + 1.5, 2, 4)
    lane(src, y_sp + 0.45 + 1.5, drop)
    bus_x[src].append(drop)
rect("pSD", STEER_X - 0.18, y_sp - 0.3, STEER_X + 7 * CELL_W, y_sp + 0.8)
rect("NWell", xl[0] - SCW - 0.5, y_sp - 1.4, DAC_X2 + 1.5, TAP_HI + 1.74)
keep_x = STEER_X + 7 * CELL_W + 1.0
sd_n["middle"] = 1
g_n["PD"] = 0
row(keep_x, y_sn, [("nmosHV", 0.3, 0.45, "VSS", "PD", "middle")], sd_n, g_n)
drop = keep_x + 1.7
vwire("Metal4", drop, y_sn + 0.45 + 0.5, BUS_Y["middle"])
via(drop, BUS_Y["middle"], 3, 4)
via(drop, y_sn + 0.95, 2, 4)
lane("middle", y_sn + 0.95, drop)
bus_x["middle"].append(drop)
for net, xs in bus_x.items():
    hwire("Metal3", BUS_Y[net], min(xs), max(xs))
# substrate ties of the steering NMOS, in the Metal1 of the VSS lane's vias
for i in range(8):
    tx = STEER_X + i * CELL_W - 0.6 if i < 7 else keep_x + 3.0
    place("ptap1", tx, y_sn - 0.1, w="1u", l="1u")
    square("Via1", tx + 0.5, y_sn + 0.45, 0.19)
    lane("VSS", y_sn + 0.45, tx + 0.5)

# VDD of the array's ties down to the steering row's VDD lane, in Metal1 between the cells
for i in (0, 3, 6):
    vx = STEER_X + i * CELL_W - 0.6
    rect("Metal1", vx - 0.15, y_sp + 0.3, vx + 0.15, TAP_LO + 0.5)
    square("Via1", vx, y_sp + 0.45, 0.19)
    lane("VDD", y_sp + 0.45, vx)

# OTA. Left, the PMOS rows in one n-well: mirror and its cascodes, the bias stacks and the
# power-down clamp, the cascoded tail, then the input pair in two rows with the output driver
# at their ends. Right of the spine channel, the NMOS rows: the folding cascodes with the
# output sink, then the sinks with the bias diodes; the Miller capacitor below them, the
# resistor at their right. Dummies at the ends of matched groups.
def P(w, l, a, g, b):
    return ("pmos", w, l, a, g, b)


def N(w, l, a, g, b):
    return ("nmos", w, l, a, g, b)


GAP = (None, 0.6, 0, 0, 0, 0)
M7, M8 = P(10, 2, "VDD", "fold_l", "mirror_l"), P(10, 2, "VDD", "fold_l", "mirror_r")
C7, C8 = P(10, 0.5, "mirror_l", "VCP", "fold_l"), P(10, 0.5, "mirror_r", "VCP", "stage1")
A1, B2 = P(12, 1, "tail", "INN", "loadl"), P(12, 1, "tail", "INP", "loadr")
M5, M5C = P(8, 2, "VDD", "PBIAS", "d5"), P(12, 0.5, "d5", "PCAS", "tail")
M6 = P(8, 1, "VDD", "stage1", "OUT")
A3C, B4C = N(5, 0.5, "loadl", "VCN", "fold_l"), N(5, 0.5, "loadr", "VCN", "stage1")
A3, B4 = N(6, 2, "VSS", "VBN", "loadl"), N(6, 2, "VSS", "VBN", "loadr")
M9 = N(8, 2, "VSS", "VBN", "OUT")
DP12, DN6 = P(12, 1, "VDD", "dummy", "VDD"), N(6, 2, "VSS", "dummy", "VSS")

# The second pair row is the first with A and B exchanged, so each device has one finger in
# every column and nine in each row.
PAIR = "ABBAABBAABBAABBAAB"


def interleave(a, b, fingers=len(PAIR)):
    """fingers of a and b in the pair's ABBA order"""
    return [a if k == "A" else b for k in PAIR[:fingers]]


PAIR_A, PAIR_B = interleave(A1, B2), interleave(B2, A1)
MIRROR_CASCODES, FOLD_CASCODES = interleave(C7, C8), interleave(A3C, B4C, 6)
PAIR_SD, PAIR_G = {"VDD": 0, "tail": 1, "loadl": 2, "loadr": 3, "OUT": 4}, {"INN": 0, "INP": 1, "stage1": 2}
STACKS = [  # x (None: right of the channel), then rows: name, fingers, source/drain lanes, gate lanes
    (3.0, [("PC", [P(10, 2, "VDD", "dummy", "VDD"), M7, M8, M8, M7, P(10, 2, "VDD", "dummy", "VDD"), GAP,
                   P(10, 0.5, "VDD", "dummy", "VDD")] + MIRROR_CASCODES + [P(10, 0.5, "VDD", "dummy", "VDD")],
            {"VDD": 0, "mirror_l": 1, "mirror_r": 2, "fold_l": 3, "stage1": 4}, {"fold_l": 0, "VCP": 1}),
           ("PD", [P(4, 2, "VDD", "PBIAS", "VBN"), P(4, 2, "VDD", "PBIAS", "VCN"), P(1.3, 2, "VDD", "VCP", "vcp_high")]
                  + [P(4, 0.5, "vcp_high", "VCP", "VCP")] * 3
                  + [P(0.3, 0.13, "VDD", "pd_n", "stage1"), P(0.3, 0.13, "VDD", "PD", "pd_n")],
            {"VDD": 0, "VBN": 1, "VCN": 2, "vcp_high": 3, "VCP": 4, "stage1": 5, "pd_n": 6},
            {"PBIAS": 0, "VCP": 1, "pd_n": 2, "PD": 3}),
           ("PT", [M5] * 10 + [GAP] + [M5C] * 10, {"VDD": 0, "d5": 1, "tail": 2}, {"PBIAS": 0, "PCAS": 1}),
           ("PA", [DP12] + PAIR_A + [DP12, M6, M6], PAIR_SD, PAIR_G),
           ("PB", [DP12] + PAIR_B + [DP12, M6, M6], PAIR_SD, PAIR_G)]),
    (None, [("NB", [N(5, 0.5, "VSS", "dummy", "VSS")] + FOLD_CASCODES + [N(5, 0.5, "VSS", "dummy", "VSS"),
                    N(3.5, 0.5, "vcn_low", "VCN", "VCN"), N(0.3, 0.13, "VSS", "PD", "pd_n"), N(0.3, 0.13, "VSS", "PD", "OUT")]
             + [M9] * 8,
             {"VSS": 0, "loadl": 1, "loadr": 2, "fold_l": 3, "stage1": 4, "VCN": 5, "vcn_low": 6, "pd_n": 7, "OUT": 8},
             {"VCN": 0, "PD": 1, "VBN": 2}),
            ("NA", [DN6] + [A3, B4, B4, A3] * 5 + [DN6, N(4, 2, "VSS", "VBN", "VBN"), N(4, 2, "VSS", "VBN", "VCP")],
             {"VSS": 0, "loadl": 1, "loadr": 2, "VBN": 3, "VCP": 4}, {"VBN": 0})]),
]

# Spines: the PMOS stack's lanes come from the left and the NMOS stack's from the right, so
# each side has its own spine for a net, and a Metal4 bridge joins the two.
LEFT = ["VDD", "loadl", "loadr", "tail", "INN", "INP", "PBIAS", "fold_l", "stage1", "OUT", "VBN", "VCN", "VCP", "pd_n", "PD"]
RIGHT = ["VSS", "loadl", "loadr", "fold_l", "stage1", "OUT", "VBN", "VCN", "VCP", "pd_n", "PD"]
TIE_LINES = ("PA", "PB", "NA")  # rows with a line of well or substrate ties above
ota_y, ota_end, tie_y = {}, {}, {}
for x0, rows in STACKS:
    if x0 is None:
        CH_X = max(ota_end.values()) + 2.5
        left_x = {net: CH_X + 0.5 * i for i, net in enumerate(LEFT)}
        right_x = {net: CH_X + 0.5 * len(LEFT) + 0.5 + 0.5 * i for i, net in enumerate(RIGHT)}
        x0 = NM_X = max(right_x.values()) + 2.5
    y, prev_below = y_sn - 1.5, 0.0
    for name, fingers, sd, gates in rows:
        below, above = extent(fingers, sd, gates)
        if name in TIE_LINES:  # an ntap1's buried layer needs 1.5 um to the end tie above (NBL.b)
            tie_y[name] = y - prev_below - (1.8 if name[0] == "P" else 1.4)
            y = tie_y[name] - 0.5 - above
        else:
            y -= prev_below + above + (1.2 if name in ("PC", "NB") else 0.6)
        ota_y[name] = y
        ota_end[name] = x_end = row(x0, y, fingers, sd, gates)
        tie = "ntap1" if name[0] == "P" else "ptap1"
        for tx in (x0 - 2.2, x_end + 0.6):  # well or substrate ties at both ends, on lane 0
            place(tie, tx, y, w="1u", l="1u")
            square("Via1", tx + 0.5, y + 0.45, 0.19)
            lane("VDD" if name[0] == "P" else "VSS", y + 0.45, tx + 0.5)
        if name[0] == "P":
            rect("pSD", x0 - 0.18, y - 0.3, x_end - 0.6 + 0.18, y + max(f[1] for f in fingers) + 0.3)
        prev_below = below
P_ROWS = ("PC", "PD", "PT", "PA", "PB")
rect("NWell", STACKS[0][0] - 2.6, ota_y["PB"] - 1.0, max(ota_end[n] for n in P_ROWS) + 2.0, y_sn - 1.5)
ptap_y = tie_y["NA"]
taps("ptap1", right_x["VSS"] - 0.5, ota_end["NA"] + 1.6, ptap_y)
label("VSS", "Metal1", right_x["VSS"], ptap_y + 0.5)

# The pair rows are too long for the ties at their ends (LU.a), so lines of well ties run
# above both, joined in Metal1 to the end tie of the row above.
for name, upper in (("PA", "PT"), ("PB", "PA")):
    x1 = STACKS[0][0] - 2.2
    taps("ntap1", x1, ota_end[name] + 1.6, tie_y[name])
    rect("Metal1", x1, tie_y[name] + 0.5, x1 + 1, ota_y[upper] + 0.5)

# the cascode-bias resistor right of the NMOS rows, vcn_low at its top end level with the NB row's lane
R_X = ota_end["NA"] + 3.0
r_top = ota_y["NB"] + 0.45 + PITCH * 6
r_y = r_top - 22.28
place("rhigh", R_X, r_y, w="0.5u", l="22u")
for ry, net in ((r_y - 0.28, "VSS"), (r_top, "vcn_low")):
    square("Via1", R_X + 0.25, ry, 0.19)
    lane(net, ry, R_X + 0.25)

# Miller capacitor below the NMOS rows: top plate (TopMetal1) stage1, bottom plate (Metal5) OUT,
# each taken on Metal4 to its spine in the channel
CC = 38.8
MX, MY = NM_X + 2.0, ota_y["NA"] - CC - 7.6
place("cmim", MX, MY, w=f"{CC}u", l=f"{CC}u")
plate_y = {"OUT": MY + 10.0, "stage1": MY + CC + 3.1}
rect("Metal5", MX - 3.0, plate_y["OUT"] - 0.5, MX, plate_y["OUT"] + 0.5)  # bottom plate tab
via(MX - 2.0, plate_y["OUT"], 4, 5)
hwire("Metal4", plate_y["OUT"], left_x["OUT"], MX - 2.0)
rect("TopMetal1", MX + 9.2, MY + CC - 1.4, MX + 13.2, MY + CC + 5.1)  # top plate tab
rect("Metal5", MX + 10.2, MY + CC + 2.6, MX + 12.4, MY + CC + 4.8)
square("TopVia1", MX + 11.7, MY + CC + 4.1, 0.42)
via(MX + 10.7, plate_y["stage1"], 4, 5)
hwire("Metal4", plate_y["stage1"], left_x["stage1"], MX + 10.7)
for net, py in plate_y.items():
    via(left_x[net], py, 3, 4)

bridged = [net for net in LEFT if net in right_x]
bridge_y = {net: ota_y["NA"] + 0.6 * i for i, net in enumerate(bridged)}
for net in bridged:  # a point on each side's spine at the bridge's height
    hwire("Metal4", bridge_y[net], left_x[net], right_x[net])
    for bx in (left_x[net], right_x[net]):
        square("Via3", bx, bridge_y[net], 0.19)
middle_of = {}
for xs, on_left in ((left_x, True), (right_x, False)):
    for net, sx in xs.items():
        mine = [e for e in lanes[net] if net not in bridge_y or (min(e[1]) < CH_X) == on_left]
        ends = [bridge_y[net]] if net in bridge_y else []
        if on_left and net in plate_y:
            ends.append(plate_y[net])
        middle = spine(net, sx, mine, ends)
        if middle is not None:
            middle_of.setdefault(net, middle)
via(right_x["VSS"], ptap_y + 0.5, 1, 3)
for net in ("INN", "INP", "PBIAS", "OUT", "PD"):
    label(net, "Metal3", left_x[net], middle_of[net])
pcas_y, pcas_xs = lanes["PCAS"][0]
label("PCAS", "Metal2", min(pcas_xs), pcas_y)

draw_lanes()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
box = top.dbbox()
print(f"wrote {OUT}: {box.width():.1f} um by {box.height():.1f} um")
