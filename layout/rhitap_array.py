#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rhitap_array.py -- gdstk layout of the Rhitap array
# ----------------------------------------------------------------------------
import os
import sys

import gdstk

# ----------------------------------------------------------------------------
# GDS layers
# ----------------------------------------------------------------------------
NWELL   = (64, 20)
DNWELL  = (64, 18)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
RPM     = (86, 20)
LVTN    = (125, 44)

# Text layer of each routing layer
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def wire(cell, layer, x0, y0, x1, y1, width):
    half = width / 2
    if abs(y1 - y0) < 1e-9:
        rect(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    else:
        rect(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)


def label(cell, layer, text, x, y):
    text_layer = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=text_layer[0], texttype=text_layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ----------------------------------------------------------------------------
# Vias with their landing pads
# ----------------------------------------------------------------------------
# Pads are square and large enough for the minimum-area rules of each metal.
VIA_STEPS = {
    1: (VIA1, 0.15, MET1, 0.37, MET2, 0.37),
    2: (VIA2, 0.20, MET2, 0.40, MET3, 0.50),
    3: (VIA3, 0.20, MET3, 0.50, MET4, 0.50),
}


def via(cell, x, y, lower, upper):
    for step in range(lower, upper):
        cut, size, bottom, bottom_pad, top, top_pad = VIA_STEPS[step]
        square(cell, cut, x, y, size)
        square(cell, bottom, x, y, bottom_pad)
        square(cell, top, x, y, top_pad)


def mcon_column(cell, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.17) / 0.36) + 1)
    start = (y0 + y1) / 2 - (count - 1) * 0.36 / 2
    for index in range(count):
        square(cell, MCON, x, start + index * 0.36, 0.17)


def licon_column(cell, x, y0, y1, pitch=0.34):
    count = max(1, int((y1 - y0 - 0.17) / pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        square(cell, LICON, x, start + index * pitch, 0.17)
    return start - 0.085, start + (count - 1) * pitch + 0.085


def licon_row(cell, x0, x1, y, pitch=0.34):
    count = max(1, int((x1 - x0 - 0.17) / pitch) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        square(cell, LICON, start + index * pitch, y, 0.17)
    return start - 0.085, start + (count - 1) * pitch + 0.085


def mcon_row(cell, x0, x1, y):
    count = max(1, int((x1 - x0 - 0.17) / 0.36) + 1)
    start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
    for index in range(count):
        square(cell, MCON, start + index * 0.36, y, 0.17)


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------


def tap(cell, x0, y0, x1, y1, implant):
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 >= y1 - y0:
        y = (y0 + y1) / 2
        left, right = licon_row(cell, x0 + 0.12, x1 - 0.12, y)
        rect(cell, LI, left - 0.08, y - 0.085, right + 0.08, y + 0.085)
        mcon_row(cell, left, right, y)
        rect(cell, MET1, left - 0.06, y - 0.145, right + 0.06, y + 0.145)
    else:
        x = (x0 + x1) / 2
        bottom, top = licon_column(cell, x, y0 + 0.12, y1 - 0.12)
        rect(cell, LI, x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)
        mcon_column(cell, x, bottom, top)
        rect(cell, MET1, x - 0.145, bottom - 0.06, x + 0.145, top + 0.06)


# ----------------------------------------------------------------------------
# MOSFET
# ----------------------------------------------------------------------------
# Gates run vertically over a diffusion of height `finger`. The gates join in
# a poly bar above the diffusion, whose li1 strip ends in a met1 pad (G) left
# of the device. Source columns drop to a met1 bar below (S) and drain columns
# rise to a met1 bar above (D). Columns alternate S, D, S and so on.
SD = 0.29
MOS_CACHE = {}


class Mos:
    def __init__(self, cell, width, length, fingers):
        self.cell = cell
        self.finger = width / fingers
        self.length = length
        self.fingers = fingers
        self.width = fingers * length + (fingers + 1) * SD
        self.source_y = -0.47
        self.drain_y = self.finger + 0.82
        self.gate = (-0.415, self.finger + 0.32)


def mos(kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key in MOS_CACHE:
        return MOS_CACHE[key]
    name = f"{kind}_w{width:g}_l{length:g}_nf{fingers}".replace(".", "p")
    cell = gdstk.Cell(name)
    device = Mos(cell, width, length, fingers)
    finger = device.finger
    size_x = device.width
    pmos = kind.startswith("pfet")

    rect(cell, DIFF, 0, 0, size_x, finger)
    rect(cell, PSDM if pmos else NSDM, -0.125, -0.125, size_x + 0.125, finger + 0.125)

    # Gates and their bar
    gates = [SD + index * (length + SD) for index in range(fingers)]
    for left in gates:
        rect(cell, POLY, left, -0.13, left + length, finger + 0.155)
    overhang = max(0.0, (0.33 - length) / 2)
    rect(cell, POLY, gates[0] - overhang, finger + 0.155, gates[-1] + length + overhang, finger + 0.485)
    gate_y = finger + 0.32
    centres = [left + length / 2 for left in gates]
    for x in centres:
        square(cell, LICON, x, gate_y, 0.17)
    rect(cell, NPC, centres[0] - 0.185, finger + 0.135, centres[-1] + 0.185, finger + 0.505)
    rect(cell, LI, -0.55, gate_y - 0.085, centres[-1] + 0.165, gate_y + 0.085)
    square(cell, MCON, -0.415, gate_y, 0.17)
    rect(cell, MET1, -0.565, gate_y - 0.15, -0.265, gate_y + 0.15)
    if "lvt" in kind:
        rect(cell, LVTN, gates[0] - 0.18, -0.18, gates[-1] + length + 0.18, finger + 0.18)

    # Source and drain columns
    for index in range(fingers + 1):
        x = index * (length + SD) + SD / 2
        bottom, top = licon_column(cell, x, 0.06, finger - 0.06)
        rect(cell, LI, x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)
        mcon_column(cell, x, bottom, top)
        if index % 2 == 0:
            rect(cell, MET1, x - 0.115, device.source_y, x + 0.115, top + 0.06)
        else:
            rect(cell, MET1, x - 0.115, bottom - 0.06, x + 0.115, device.drain_y)
    source_last = (fingers // 2) * 2 * (length + SD) + SD / 2
    drain_first = length + SD + SD / 2
    drain_last = ((fingers - 1) // 2 * 2 + 1) * (length + SD) + SD / 2
    rect(cell, MET1, SD / 2 - 0.115, device.source_y - 0.15, source_last + 0.115, device.source_y + 0.15)
    rect(cell, MET1, drain_first - 0.115, device.drain_y - 0.15, drain_last + 0.115, device.drain_y + 0.15)

    device.source_bar = (SD / 2 - 0.115, source_last + 0.115, device.source_y)
    device.drain_bar = (drain_first - 0.115, drain_last + 0.115, device.drain_y)
    MOS_CACHE[key] = device
    return device


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Orientations as (rotation in quarter turns, reflection about the x axis)
ORIENT = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False),
          "R90": (1, False), "R90MY": (1, True)}


def transform(point, x, y, orient):
    px, py = point
    turns, reflect = ORIENT[orient]
    if reflect:
        py = -py
    for _ in range(turns):
        px, py = -py, px
    return (snap(x + px), snap(y + py))


class Placed:
    def __init__(self, parent, device, x, y, orient="R0"):
        turns, reflect = ORIENT[orient]
        parent.add(gdstk.Reference(device.cell, (x, y), rotation=turns * 1.5707963267948966,
                                   x_reflection=reflect))
        self.gate = transform(device.gate, x, y, orient)
        self.source = [transform((device.source_bar[i], device.source_bar[2]), x, y, orient) for i in (0, 1)]
        self.drain = [transform((device.drain_bar[i], device.drain_bar[2]), x, y, orient) for i in (0, 1)]


# ----------------------------------------------------------------------------
# High-resistance poly resistor
# ----------------------------------------------------------------------------
# A vertical body from y to y + length between two heads, each with two
# 0.19 x 2 um contact slots. Returns the y of the top and bottom head centres.
RES_HEAD = 2.08


def res_high_po(cell, x, y, width, length):
    top = y + length
    rect(cell, POLY, x - width / 2, y - RES_HEAD, x + width / 2, top + RES_HEAD)
    rect(cell, POLYRES, x - width / 2, y, x + width / 2, top)
    rect(cell, RPM, x - width / 2 - 0.2, y - RES_HEAD - 0.2, x + width / 2 + 0.2, top + RES_HEAD + 0.2)
    rect(cell, PSDM, x - width / 2 - 0.2, y - RES_HEAD - 0.2, x + width / 2 + 0.2, top + RES_HEAD + 0.2)
    rect(cell, NPC, x - width / 2 - 0.095, y - RES_HEAD - 0.095, x + width / 2 + 0.095,
         top + RES_HEAD + 0.095)
    heads = []
    for start, sign in ((top, 1), (y, -1)):
        far = start + sign * 2.0
        for offset in (-0.325, 0.325):
            rect(cell, LICON, x + offset - 0.095, start, x + offset + 0.095, far)
        rect(cell, LI, x - width / 2, start - sign * 0.08, x + width / 2, far + sign * 0.08)
        for row in range(5):
            for offset in (-0.18, 0.18):
                square(cell, MCON, x + offset, start + sign * (0.2 + row * 0.36), 0.17)
        rect(cell, MET1, x - width / 2 + 0.03, start + sign * 0.05, x + width / 2 - 0.03,
             start + sign * 2.0)
        heads.append(start + sign * 1.0)
    return heads


# ----------------------------------------------------------------------------
# Array dimensions
# ----------------------------------------------------------------------------
RES_W       = 1.0      # res_high_po width of a cell, um
RES_L       = 162.0    # res_high_po length of a cell, two pieces in series
BIAS_RES_L  = 260.0    # cascode-gate resistor, two pieces in series
CAP_SIDE    = 31.47    # cap_mim_m3_1 side, 2.00 pF
CELL_W      = 18.0     # gm cell pitch
RES_TOP     = 116.5    # top of the resistor bodies, just under the channel
PIECE       = RES_L / 2
RES_Y       = RES_TOP - PIECE
TAIL_DRAIN  = 5.0      # tail drain bars, in device coordinates

# The devices of a cell sit LIFT above its resistor heads, so that the outputs
# come close to the channel. Bus heights are given from the device origin.
LIFT = 36.0

# Horizontal met3 buses of the gm row
ROW_BUS = {"VSS": 1.0 - LIFT, "VBN": 3.585, "INN": 49.9, "INP": 50.82, "VCAS": 54.42,
           "VBPC": 55.28, "VBP": 60.18, "VDD": 65.5, "VSS_TOP": 78.45}


# A padded cell also holds one set of idle output devices for G1 or G2
def gm_unit(name, padded):
    unit = gdstk.Cell(name)
    cell = gdstk.Cell(name + "_devices")
    unit.add(gdstk.Reference(cell, (0, LIFT)))
    left, right = 1.5, CELL_W - 1.5

    # Degeneration resistor, two pieces joined at the top
    top_a, bottom_a = res_high_po(unit, left, RES_Y, RES_W, PIECE)
    top_b, bottom_b = res_high_po(unit, right, RES_Y, RES_W, PIECE)
    wire(unit, MET1, left, top_a, right, top_b, 1.0)

    # Tail sources
    tail = mos("nfet_01v8", 7.2, 4, 9)
    m5 = Placed(cell, tail, 8.0, 4.0, "R90")
    m6 = Placed(cell, tail, 10.0, 4.0, "R90MY")
    tap(cell, 8.855, 4.3, 9.145, 42.6, PSDM)
    rect(cell, MET1, 8.32, ROW_BUS["VSS"], 9.68, 42.75)
    via(cell, 9.0, ROW_BUS["VSS"], 1, 3)
    for gate in (m5.gate, m6.gate):
        via(cell, gate[0], gate[1], 1, 3)

    # Source nodes down to the resistor ends
    for head_x, head_y, x in ((left, bottom_a, m5.drain[0][0]), (right, bottom_b, m6.drain[0][0])):
        wire(unit, MET1, head_x, head_y, x, head_y, 0.3)
        wire(unit, MET1, x, head_y, x, TAIL_DRAIN + LIFT, 0.3)

    # Input pair
    pair = mos("nfet_01v8_lvt", 11, 1, 2)
    m1 = Placed(cell, pair, 5.5, 45.0, "R0")
    m2 = Placed(cell, pair, 12.5, 45.0, "MY")
    wire(cell, MET1, m5.drain[0][0], TAIL_DRAIN, m5.drain[0][0], m1.source[0][1], 0.3)
    wire(cell, MET1, m6.drain[0][0], TAIL_DRAIN, m6.drain[0][0], m2.source[0][1], 0.3)
    tap(cell, 8.855, 45.5, 9.145, 50.0, PSDM)
    wire(cell, MET1, 9.0, 42.6, 9.0, 45.6, 0.3)
    via(cell, m1.gate[0], m1.gate[1], 1, 3)
    via(cell, m2.gate[0], m2.gate[1], 1, 2)
    wire(cell, MET2, m2.gate[0], m2.gate[1], m2.gate[0], ROW_BUS["INN"], 0.3)
    via(cell, m2.gate[0], ROW_BUS["INN"], 2, 3)

    # NMOS cascodes
    cascode = mos("nfet_01v8_lvt", 3, 0.5, 2)
    m3 = Placed(cell, cascode, 6.0, 52.6, "R0")
    m4 = Placed(cell, cascode, 12.0, 52.6, "MY")
    for lower, upper in ((m1, m3), (m2, m4)):
        x = (lower.drain[0][0] + lower.drain[1][0]) / 2
        wire(cell, MET1, x, lower.drain[0][1], x, upper.source[0][1], 0.3)
        via(cell, upper.gate[0], upper.gate[1], 1, 3)

    # PMOS loads
    load_cascode = mos("pfet_01v8", 3, 0.5, 1)
    load = mos("pfet_01v8", 8, 2, 2)
    m9 = Placed(cell, load_cascode, 5.9, 58.6, "MX")
    m10 = Placed(cell, load_cascode, 12.1, 58.6, "R180")
    m7 = Placed(cell, load, 3.5, 64.5, "MX")
    m8 = Placed(cell, load, 14.5, 64.5, "R180")
    rect(cell, MET1, 5.82, 58.92, 6.16, 59.83)
    rect(cell, MET1, 11.84, 58.92, 12.18, 59.83)
    for device in (m9, m10, m7, m8):
        via(cell, device.gate[0], device.gate[1], 1, 3)
    tap(cell, 3.6, 65.6, 14.4, 65.89, NSDM)
    rect(cell, MET1, 3.53, 64.82, 14.47, 65.89)
    via(cell, 9.0, ROW_BUS["VDD"], 1, 3)
    well_top = 66.4

    # Outputs, OUTN left and OUTP right
    for x in (6.8, 11.2):
        via(cell, x, 54.85, 1, 2)

    if padded:
        well_top = 72.0
        idle_p = mos("pfet_01v8", 3, 0.5, 1)
        idle_n = mos("nfet_01v8_lvt", 4.5, 0.5, 2)
        for orient, x, riser, side in (("R0", 5.9, 4.0, -1), ("MY", 12.1, 14.0, 1)):
            p = Placed(cell, idle_p, x, 68.0, orient)
            n = Placed(cell, idle_n, x, 74.0, orient)
            gate_x = p.gate[0]
            rect(cell, MET1, gate_x - 0.15, 65.6, gate_x + 0.15, p.gate[1] + 0.15)
            source_x = (p.source[0][0] + p.source[1][0]) / 2
            rect(cell, MET1, source_x - 0.115, 65.6, source_x + 0.115, p.source[0][1])
            stub = 9.0 + side * 0.8
            wire(cell, MET1, stub, n.source[0][1], stub, 78.45, 0.3)
            wire(cell, MET1, stub, n.source[0][1], n.gate[0], n.source[0][1], 0.3)
            wire(cell, MET1, n.gate[0], n.source[0][1], n.gate[0], n.gate[1], 0.3)
            for drain in (p.drain, n.drain):
                wire(cell, MET1, drain[0][0], drain[0][1], riser, drain[0][1], 0.3)
                via(cell, riser, drain[0][1], 1, 2)
            wire(cell, MET2, riser, 62.5, riser, n.drain[0][1], 0.3)
        tap(cell, 4.1, 78.3, 13.9, 78.59, PSDM)
        via(cell, 9.0, ROW_BUS["VSS_TOP"], 1, 3)

    rect(cell, NWELL, 3.2, 55.42, 14.8, well_top)
    return unit


# ----------------------------------------------------------------------------
# Row of gm cells
# ----------------------------------------------------------------------------
# Slots 0 and 13 hold dummy resistors, 1 to 12 the cells, 14 the cascode bias.
ORDER = [("XG3A", 3), ("XG3B", 3), ("XG3C", 3), ("XG2A", 2), ("XG2B", 2), ("XG1A", 1),
         ("XG1B", 1), ("XG2C", 2), ("XG2D", 2), ("XG3D", 3), ("XG3E", 3), ("XG3F", 3)]
# Group that the idle output devices of each G3 cell pad, by slot
PADDING = {1: 1, 2: 1, 3: 2, 10: 2, 11: 1, 12: 1}
# Bottom to top. The lower VREF line guards the lowest group line, so every
# group line has two neighbours at the same pitch.
CHANNEL = ["VREF_GUARD", "G2P", "G2N", "G1P", "G1N", "G3P", "G3N", "RDP", "RDN", "VREF"]
CHANNEL_PITCH = 3.0
CHANNEL_Y = RES_TOP + 5.0
ROW_END = 15 * CELL_W
BAND_END = 6 * 42.0 + 3 * 8.4


def channel_y(net):
    return CHANNEL_Y + CHANNEL.index(net) * CHANNEL_PITCH



def dummy_unit():
    cell = gdstk.Cell("rhitap_dummy_unit")
    for x in (1.5, CELL_W - 1.5):
        top, bottom = res_high_po(cell, x, RES_Y, RES_W, PIECE)
        wire(cell, MET1, x, bottom, x, ROW_BUS["VSS"] + LIFT, 0.4)
        via(cell, x, ROW_BUS["VSS"] + LIFT, 1, 3)
    wire(cell, MET1, 1.5, top, CELL_W - 1.5, top, 1.0)
    return cell


def bias_unit():
    unit = gdstk.Cell("rhitap_bias_unit")
    cell = gdstk.Cell("rhitap_bias_unit_devices")
    unit.add(gdstk.Reference(cell, (0, LIFT)))
    left, right = 1.5, CELL_W - 1.5
    length = BIAS_RES_L / 2
    bottom_y = RES_TOP - length
    top_a, bottom_a = res_high_po(unit, left, bottom_y, RES_W, length)
    top_b, bottom_b = res_high_po(unit, right, bottom_y, RES_W, length)
    wire(unit, MET1, left, bottom_a, right, bottom_b, 1.0)

    # Top of the left piece to VREF, right piece to VCAS
    via(unit, left, top_a, 1, 2)
    wire(unit, MET2, left, top_a, left, channel_y("VREF_GUARD"), 0.3)
    via(unit, left, channel_y("VREF_GUARD"), 2, 3)
    via(unit, right, top_b, 1, 2)
    wire(unit, MET2, right, top_b, right, ROW_BUS["VCAS"] + LIFT, 0.3)
    via(unit, right, ROW_BUS["VCAS"] + LIFT, 2, 3)

    upper = Placed(cell, mos("pfet_01v8", 8, 2, 2), 3.5, 64.5, "MX")
    lower = Placed(cell, mos("pfet_01v8", 3, 0.5, 1), 5.9, 58.6, "MX")
    rect(cell, MET1, 5.82, 58.92, 6.16, 59.83)
    for device in (upper, lower):
        via(cell, device.gate[0], device.gate[1], 1, 3)
    rect(cell, MET1, 6.72, 54.3, 7.785, lower.drain[0][1] + 0.15)
    via(cell, 7.6, ROW_BUS["VCAS"], 1, 3)
    tap(cell, 3.6, 65.6, 14.4, 65.89, NSDM)
    rect(cell, MET1, 3.53, 64.82, 8.34, 65.89)
    via(cell, 9.0, ROW_BUS["VDD"], 1, 3)
    rect(cell, NWELL, 3.2, 55.42, 14.8, 66.4)
    return unit


def gm_row(top):
    plain = gm_unit("rhitap_gm_unit", False)
    padded = gm_unit("rhitap_gm_unit_padded", True)
    dummy = dummy_unit()
    for slot in (0, 13):
        top.add(gdstk.Reference(dummy, (slot * CELL_W, 0)))
    top.add(gdstk.Reference(bias_unit(), (14 * CELL_W, 0)))

    for index, (name, group) in enumerate(ORDER):
        slot = index + 1
        x0 = slot * CELL_W
        top.add(gdstk.Reference(padded if slot in PADDING else plain, (x0, 0)))
        risers = [(6.8, f"G{group}N"), (11.2, f"G{group}P")]
        if slot in PADDING:
            risers += [(4.0, f"G{PADDING[slot]}N"), (14.0, f"G{PADDING[slot]}P")]
        # The risers cross the channel in met4, clear of the switch lines in
        # met2. A group line higher in the channel gets longer risers and
        # shorter switch lines, and in this order of lines the two balance
        # within 1 fF.
        # The idle-device risers start 62.5 um above the device origin, which
        # trims their load to that of a cell output within about 1 fF.
        for x, net in risers:
            start = LIFT + (54.85 if x in (6.8, 11.2) else 62.5)
            wire(top, MET2, x0 + x, start, x0 + x, CHANNEL_Y - 1.5, 0.3)
            via(top, x0 + x, CHANNEL_Y - 1.5, 2, 4)
            wire(top, MET4, x0 + x, CHANNEL_Y - 1.5, x0 + x, channel_y(net), 0.5)
            via(top, x0 + x, channel_y(net), 3, 4)

    for net, y in ROW_BUS.items():
        wide = net in ("VSS", "VDD", "VSS_TOP")
        start = -7.0 if net.startswith("VSS") else 0.0
        wire(top, MET3, start, y + LIFT, ROW_END, y + LIFT, 1.0 if wide else 0.5)
        if net != "VCAS":
            label(top, MET3, "VSS" if net == "VSS_TOP" else net, 0.5, y + LIFT)


# ----------------------------------------------------------------------------
# Switch band
# ----------------------------------------------------------------------------
# Four rows per pair column: NMOS and PMOS of the P side below, PMOS and NMOS
# of the N side above, each side's capacitor strip between its two rows. The
# band sits in one deep n-well whose wells and taps are all on VREF.
BAND_Y   = CHANNEL_Y + len(CHANNEL) * CHANNEL_PITCH + 1.0
NP_TOP   = BAND_Y + 7.5
PP_BOT   = NP_TOP + 1.8
PN_TOP   = PP_BOT + 10.5
NN_BOT   = PN_TOP + 1.8
BAND_TOP = NN_BOT + 8.2
SLOT_W   = 8.4
COLUMN_W = 5 * SLOT_W


# One transmission gate in the slot at x, its far terminal on channel line node
def tgate(top, x, kind, side, node):
    if kind == "dump":
        nmos, pmos = mos("nfet_01v8_lvt", 4, 0.15, 1), mos("pfet_01v8_lvt", 8, 0.35, 2)
    else:
        nmos, pmos = mos("nfet_01v8_lvt", 2, 0.15, 1), mos("pfet_01v8_lvt", 2, 0.35, 1)
    origin = x + 2.6
    if side == "P":
        n = Placed(top, nmos, origin, NP_TOP - nmos.finger, "R0")
        p = Placed(top, pmos, origin, PP_BOT + pmos.finger, "MX")
        line = x + 4.5
    else:
        p = Placed(top, pmos, origin, PN_TOP - pmos.finger, "R0")
        n = Placed(top, nmos, origin, NN_BOT + nmos.finger, "MX")
        line = x + 6.2

    # Gates to the enable lines
    for device, gate_line in ((n, x + 0.6), (p, x + 1.4)):
        wire(top, MET1, gate_line, device.gate[1], device.gate[0], device.gate[1], 0.3)
        via(top, gate_line, device.gate[1], 1, 2)

    # Far terminal down to its channel bus
    ys = []
    for device in (n, p):
        y = device.source[0][1]
        wire(top, MET1, min(device.source[0][0], device.source[1][0]), y, line, y, 0.3)
        via(top, line, y, 1, 2)
        ys.append(y)
    wire(top, MET2, line, channel_y(node), line, max(ys), 0.3)
    via(top, line, channel_y(node), 2, 3)
    return n, p


def switch_band(top):
    # Wells
    rect(top, DNWELL, -2.0, BAND_Y, BAND_END + 3.3, BAND_TOP - 0.5)
    for x0, y0, x1, y1 in ((-2.5, BAND_Y - 0.5, BAND_END + 3.8, BAND_Y + 1.5),
                           (-2.5, BAND_TOP - 2.0, BAND_END + 3.8, BAND_TOP),
                           (-2.5, BAND_Y - 0.5, -0.5, BAND_TOP),
                           (BAND_END + 1.8, BAND_Y - 0.5, BAND_END + 3.8, BAND_TOP),
                           (-2.5, NP_TOP + 0.9, BAND_END + 3.8, NN_BOT - 0.9)):
        rect(top, NWELL, x0, y0, x1, y1)

    # Taps, all joined by a VREF spine on the right
    spine = BAND_END + 0.8
    for y, implant in ((BAND_Y + 0.5, NSDM), (BAND_Y + 2.3, PSDM), (PP_BOT + 5.25, NSDM),
                       (NN_BOT + 5.2, PSDM), (BAND_TOP - 1.0, NSDM)):
        tap(top, 0.3, y - 0.145, BAND_END - 0.2, y + 0.145, implant)
        wire(top, MET1, BAND_END - 0.5, y, spine, y, 0.29)
    wire(top, MET1, spine, channel_y("VREF_GUARD"), spine, BAND_TOP - 1.0, 0.3)
    via(top, spine, channel_y("VREF"), 1, 3)
    via(top, spine, channel_y("VREF_GUARD"), 1, 3)

    # Steer, read and clear gates of each pair
    for k in range(6):
        x0 = k * COLUMN_W
        for side in "PN":
            strip_y = NP_TOP + 0.9 if side == "P" else PN_TOP + 0.9
            rect(top, MET1, x0 + 0.2, strip_y - 0.23, x0 + COLUMN_W - 0.2, strip_y + 0.23)
            label(top, MET1, f"CAP{k}{side}", x0 + 3.0, strip_y)
        slots = [(f"S1_{k}", "G1"), (f"S2_{k}", "G2"), (f"S3_{k}", "G3"), (f"R{k}", "RD"), (f"CL{k}", "VREF")]
        for j, (phase, far) in enumerate(slots):
            x = x0 + j * SLOT_W
            for side in "PN":
                node = far if far == "VREF" else far + side
                tgate(top, x, "steer", side, node)
            control_lines(top, x, phase)

    # Dump gates, VREF on the strip side
    x0 = 6 * COLUMN_W
    for side in "PN":
        strip_y = NP_TOP + 0.9 if side == "P" else PN_TOP + 0.9
        rect(top, MET1, x0 + 0.2, strip_y - 0.23, spine + 0.15, strip_y + 0.23)
    for j in range(3):
        x = x0 + j * SLOT_W
        for side in "PN":
            tgate(top, x, "dump", side, f"G{j + 1}{side}")
        control_lines(top, x, f"D{j + 1}")


def control_lines(top, x, phase):
    for offset, net in ((0.6, phase), (1.4, phase + "B")):
        low = NP_TOP + 0.32 if offset == 0.6 else PP_BOT - 0.32
        high = NN_BOT - 0.32 if offset == 0.6 else PN_TOP + 0.32
        wire(top, MET2, x + offset, low, x + offset, high, 0.3)
        label(top, MET2, net, x + offset, (low + high) / 2)


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
CAPS_Y = BAND_TOP + 4.0
CAPS_N_Y = CAPS_Y + CAP_SIDE + 4.0


# met4 patch on a top plate with its via3 array
def plate(top, x0, y0):
    rect(top, MET4, x0, y0, x0 + 6.0, y0 + 6.0)
    for row in range(7):
        for column in range(7):
            square(top, VIA3, x0 + 0.6 + column * 0.8, y0 + 0.6 + row * 0.8, 0.2)


def capacitors(top):
    for k in range(6):
        x0 = k * COLUMN_W
        for y in (CAPS_Y, CAPS_N_Y):
            rect(top, CAPM, x0 + 3.0, y, x0 + 3.0 + CAP_SIDE, y + CAP_SIDE)

        # P top plate, up the gap to the top of its capacitor. The route runs on
        # almost to the N tap, so both sides see the same length of VSS sheet.
        via(top, x0 + 37.0, NP_TOP + 0.9, 1, 4)
        wire(top, MET4, x0 + 37.0, NP_TOP + 0.9, x0 + 37.0, CAPS_N_Y + 2.0, 0.6)
        wire(top, MET4, x0 + 37.0, CAPS_Y + CAP_SIDE - 3.5, x0 + 33.0, CAPS_Y + CAP_SIDE - 3.5, 0.6)
        plate(top, x0 + 27.5, CAPS_Y + CAP_SIDE - 6.5)

        # N top plate, up the gap beside the P capacitor
        via(top, x0 + 40.6, PN_TOP + 0.9, 1, 4)
        wire(top, MET4, x0 + 40.6, PN_TOP + 0.9, x0 + 40.6, CAPS_N_Y + 3.5, 0.6)
        wire(top, MET4, x0 + 40.6, CAPS_N_Y + 3.5, x0 + 33.0, CAPS_N_Y + 3.5, 0.6)
        plate(top, x0 + 27.5, CAPS_N_Y + 0.5)

    # Bottom plates in one met3 sheet on VSS. It reaches under the last N riser
    # too, so every top-plate route sees the same plate.
    rect(top, MET3, -7.0, CAPS_Y - 0.3, 6 * COLUMN_W, CAPS_N_Y + CAP_SIDE + 0.3)
    rect(top, MET3, -7.0, ROW_BUS["VSS"] + LIFT - 0.5, -5.0, CAPS_Y)


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------


def channel(top):
    for net in CHANNEL:
        wire(top, MET3, -1.0, channel_y(net), BAND_END + 1.2, channel_y(net), 0.5)
        if net != "VREF_GUARD":
            label(top, MET3, net, -0.5, channel_y(net))


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rhitap_array.gds"
    top = gdstk.Cell("rhitap_array")
    gm_row(top)
    channel(top)
    switch_band(top)
    capacitors(top)

    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {output}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
