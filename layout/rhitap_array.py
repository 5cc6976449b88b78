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


def tap(cell, x0, y0, x1, y1, implant, rail=0.29):
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 >= y1 - y0:
        y = (y0 + y1) / 2
        left, right = licon_row(cell, x0 + 0.12, x1 - 0.12, y)
        rect(cell, LI, left - 0.08, y - 0.085, right + 0.08, y + 0.085)
        mcon_row(cell, left, right, y)
        rect(cell, MET1, left - 0.06, y - rail / 2, right + 0.06, y + rail / 2)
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
    def __init__(self, cell, width, length, fingers, gate_low):
        self.cell = cell
        self.finger = width / fingers
        self.length = length
        self.fingers = fingers
        self.width = fingers * length + (fingers + 1) * SD
        if gate_low:
            self.source_y = -0.78
            self.drain_y = self.finger + 0.47
            self.gate = (-0.415, -0.32)
        else:
            self.source_y = -0.47
            self.drain_y = self.finger + 0.82
            self.gate = (-0.415, self.finger + 0.32)


# With gate_low the gate bar sits below the diffusion beside the source bar,
# which leaves the drain bar alone on its side.
def mos(kind, width, length, fingers, gate_low=False):
    key = (kind, width, length, fingers, gate_low)
    if key in MOS_CACHE:
        return MOS_CACHE[key]
    name = f"{kind}_w{width:g}_l{length:g}_nf{fingers}".replace(".", "p") + ("_gl" if gate_low else "")
    cell = gdstk.Cell(name)
    device = Mos(cell, width, length, fingers, gate_low)
    finger = device.finger
    size_x = device.width
    pmos = kind.startswith("pfet")

    # Heights of the gate side, mirrored about the middle of the diffusion
    def side(y):
        return finger - y if gate_low else y

    rect(cell, DIFF, 0, 0, size_x, finger)
    rect(cell, PSDM if pmos else NSDM, -0.125, -0.125, size_x + 0.125, finger + 0.125)

    # Gates and their bar
    gates = [SD + index * (length + SD) for index in range(fingers)]
    for left in gates:
        rect(cell, POLY, left, side(-0.13), left + length, side(finger + 0.155))
    overhang = max(0.0, (0.33 - length) / 2)
    rect(cell, POLY, gates[0] - overhang, side(finger + 0.155), gates[-1] + length + overhang,
         side(finger + 0.485))
    gate_y = side(finger + 0.32)
    centres = [left + length / 2 for left in gates]
    for x in centres:
        square(cell, LICON, x, gate_y, 0.17)
    rect(cell, NPC, centres[0] - 0.185, side(finger + 0.135), centres[-1] + 0.185, side(finger + 0.505))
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
RES_L       = 162.0    # degeneration resistor, two pieces in series
TAIL_RES_L  = 61.0     # tail source resistor, two pieces in series
BIAS_RES_L  = 260.0    # cascode-gate resistor, two pieces in series
CAP_SIDE    = 32.50    # cap_mim_m3_1 side, 2.13 pF, cap_side of the schematic
CELL_W      = 18.0     # gm cell pitch
RES_TOP     = 100.0    # top of the resistor bodies, level with the devices
PIECE       = RES_L / 2
RES_Y       = RES_TOP - PIECE
TAIL_PIECE  = TAIL_RES_L / 2
TAIL_RES_Y  = 5.6      # bottom of the tail resistor bodies
TAIL_DRAIN  = 5.0      # tail drain bars, in device coordinates

# The devices of a cell sit LIFT above its origin. Bus heights are given from
# the device origin.
LIFT = 36.0

# Horizontal met3 buses of a gm row
ROW_BUS = {"VSS": 1.0 - LIFT, "VBN": 3.585, "INN": 49.9, "INP": 50.82, "VCAS": 54.42,
           "VBPC": 55.28, "VBP": 60.18, "VDD": 65.5}

# Output via stack, between the VBPC and VBP buses
OUT_VIA = 57.6


def gm_unit():
    unit = gdstk.Cell("rhitap_gm_unit")
    cell = gdstk.Cell("rhitap_gm_unit_devices")
    unit.add(gdstk.Reference(cell, (0, LIFT)))
    left, right = 1.5, CELL_W - 1.5

    # Degeneration resistor, two pieces joined at the top in met2, clear of
    # the VDD strap of the loads
    top_a, bottom_a = res_high_po(unit, left, RES_Y, RES_W, PIECE)
    top_b, bottom_b = res_high_po(unit, right, RES_Y, RES_W, PIECE)
    joint = RES_TOP + 0.5
    for x in (left, right):
        via(unit, x, joint, 1, 2)
    wire(unit, MET2, left, joint, right, joint, 0.3)

    # Tail sources
    tail = mos("nfet_01v8", 7.2, 4, 9)
    m5 = Placed(cell, tail, 8.0, 4.0, "R90")
    m6 = Placed(cell, tail, 10.0, 4.0, "R90MY")
    tap(cell, 8.855, 4.3, 9.145, 42.6, PSDM)
    wire(unit, MET1, 9.0, ROW_BUS["VSS"] + LIFT, 9.0, 4.6 + LIFT, 0.29)
    via(unit, 9.0, ROW_BUS["VSS"] + LIFT, 1, 3)
    for gate in (m5.gate, m6.gate):
        via(cell, gate[0], gate[1], 1, 3)

    # Source nodes down to the resistor ends
    for head_x, head_y, x in ((left, bottom_a, m5.drain[0][0]), (right, bottom_b, m6.drain[0][0])):
        wire(unit, MET1, head_x, head_y, x, head_y, 0.3)
        wire(unit, MET1, x, head_y, x, TAIL_DRAIN + LIFT, 0.3)

    # Tail resistors under the tail sources, each two pieces joined at the
    # top. The source hop crosses the source-node wire, so it runs in met2.
    for near, far, source in ((5.5, 3.5, m5.source[0][0]), (12.5, 14.5, m6.source[0][0])):
        top_near, bottom_near = res_high_po(unit, near, TAIL_RES_Y, RES_W, TAIL_PIECE)
        top_far, bottom_far = res_high_po(unit, far, TAIL_RES_Y, RES_W, TAIL_PIECE)
        wire(unit, MET1, near, top_near, far, top_far, 1.0)
        # One implant window over both pieces and the degeneration piece
        # beside them, because separate windows would sit under 0.84 um apart.
        low, high = min(near, far) - 2.7, max(near, far) + 2.7
        for layer in (RPM, PSDM):
            rect(unit, layer, max(low, 0.8), TAIL_RES_Y - RES_HEAD - 0.2, min(high, CELL_W - 0.8),
                 TAIL_RES_Y + TAIL_PIECE + RES_HEAD + 0.2)
        wire(unit, MET1, far, bottom_far, far, ROW_BUS["VSS"] + LIFT, 0.4)
        via(unit, far, ROW_BUS["VSS"] + LIFT, 1, 3)
        via(unit, near, bottom_near, 1, 2)
        wire(unit, MET2, near, bottom_near, source, bottom_near, 0.3)
        wire(unit, MET2, source, bottom_near, source, LIFT + 4.6, 0.3)
        via(unit, source, LIFT + 4.6, 1, 2)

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
    rect(cell, NWELL, 3.2, 55.42, 14.8, 66.4)

    # Outputs, OUTN left and OUTP right, up to met4
    for x in (6.8, 11.2):
        via(cell, x, 54.85, 1, 2)
        wire(cell, MET2, x, 54.85, x, OUT_VIA, 0.3)
        via(cell, x, OUT_VIA, 2, 4)
    return unit


# ----------------------------------------------------------------------------
# Idle output devices
# ----------------------------------------------------------------------------
# One set pads G1 or G2 with the output devices of a cell, switched off. It
# is drawn `shift` below its place in the first drawing, where it sat above
# the loads of a G3 cell. Its riser leaves at via_y and steps `jog` outwards.
def idle_set(cell, shift, via_y, jog):
    idle_p = mos("pfet_01v8", 3, 0.5, 1)
    idle_n = mos("nfet_01v8_lvt", 4.5, 0.5, 2)
    tap(cell, 3.6, 65.6 + shift, 14.4, 65.89 + shift, NSDM)
    rect(cell, NWELL, 3.2, 65.0 + shift, 14.8, 72.0 + shift)
    via(cell, 9.0, 65.745 + shift, 1, 2)
    wire(cell, MET2, 9.0, 65.745 + shift, 9.0, ROW_BUS["VDD"], 0.3)
    via(cell, 9.0, ROW_BUS["VDD"], 2, 3)
    tap(cell, 4.1, 78.3 + shift, 13.9, 78.59 + shift, PSDM)
    via(cell, 7.0, 78.445 + shift, 1, 2)
    wire(cell, MET2, 7.0, 78.445 + shift, 7.0, ROW_BUS["VSS"], 0.3)
    via(cell, 7.0, ROW_BUS["VSS"], 2, 3)
    risers = []
    for orient, x, riser, side in (("R0", 5.9, 4.0, -1), ("MY", 12.1, 14.0, 1)):
        p = Placed(cell, idle_p, x, 68.0 + shift, orient)
        n = Placed(cell, idle_n, x, 74.0 + shift, orient)
        gate_x = p.gate[0]
        rect(cell, MET1, gate_x - 0.15, 65.6 + shift, gate_x + 0.15, p.gate[1] + 0.15)
        source_x = (p.source[0][0] + p.source[1][0]) / 2
        rect(cell, MET1, source_x - 0.115, 65.6 + shift, source_x + 0.115, p.source[0][1])
        stub = 9.0 + side * 0.8
        wire(cell, MET1, stub, n.source[0][1], stub, 78.45 + shift, 0.3)
        wire(cell, MET1, stub, n.source[0][1], n.gate[0], n.source[0][1], 0.3)
        wire(cell, MET1, n.gate[0], n.source[0][1], n.gate[0], n.gate[1], 0.3)
        for drain in (p.drain, n.drain):
            wire(cell, MET1, drain[0][0], drain[0][1], riser, drain[0][1], 0.3)
            via(cell, riser, drain[0][1], 1, 2)
        wire(cell, MET2, riser, p.drain[0][1], riser, n.drain[0][1], 0.3)
        via(cell, riser, via_y, 2, 3)
        top_x = riser + side * jog
        wire(cell, MET3, riser, via_y, top_x, via_y, 0.5)
        via(cell, top_x, via_y, 3, 4)
        risers.append(top_x)
    return risers


def dummy_unit(name, sets):
    unit = gdstk.Cell(name)
    cell = gdstk.Cell(name + "_devices")
    unit.add(gdstk.Reference(cell, (0, LIFT)))
    for x in (1.5, CELL_W - 1.5):
        top, bottom = res_high_po(unit, x, RES_Y, RES_W, PIECE)
        wire(unit, MET1, x, bottom, x, ROW_BUS["VSS"] + LIFT, 0.4)
        via(unit, x, ROW_BUS["VSS"] + LIFT, 1, 3)
    # Joined at the very top of the heads, above the idle devices
    wire(unit, MET1, 1.5, RES_TOP + 1.7, CELL_W - 1.5, RES_TOP + 1.7, 0.4)
    risers = []
    for shift, via_y, jog in sets:
        risers.append((idle_set(cell, shift, via_y, jog), via_y + LIFT))
    return unit, risers


# Upper set, and a lower set whose risers step out past the upper one
IDLE_UPPER = (-14.0, 62.7, 0.0)
IDLE_LOWER = (-29.5, 46.0, 1.2)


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
    wire(unit, MET2, left, top_a, left, trunk_y("VREF_LOW"), 0.3)
    via(unit, left, trunk_y("VREF_LOW"), 2, 3)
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


# ----------------------------------------------------------------------------
# Two gm rows and the group trunk
# ----------------------------------------------------------------------------
# Columns 0 to 5 of each row, so every group has its centroid at the middle.
LOWER_ORDER = [3, 2, 3, 1, 2, 3]
UPPER_ORDER = [3, 2, 1, 3, 2, 3]
# Slot 0 is a dummy, 1 to 6 the cells, 7 and 8 dummies with idle output sets
# (slot 7 one for G1 above one for G2, slot 8 one for G1). The bias unit is
# left of the lower row.
IDLE_SLOTS = {7: (1, 2), 8: (1,)}
ROW_SLOTS = 9
ROW_END = ROW_SLOTS * CELL_W

# The trunk runs between the rows, whose outputs face it. Each group line
# starts at the first riser of its group, P and N alike. Each N line has
# the neighbours of its P line, and the P and N risers of a group cross the
# same lines, because every group has as many outputs in each row.
TRUNK = ["VREF_LOW", "G1P", "G2P", "G3P", "G3N", "G2N", "G1N", "VREF_HIGH"]
TRUNK_PITCH = 2.48
TRUNK_Y = 103.02
TRUNK_LEFT = CELL_W + 4.9
UPPER_Y = 2 * (TRUNK_Y + (len(TRUNK) - 1) * TRUNK_PITCH / 2)

# Bus joiners left of the rows, nested from the trunk outwards
JOINERS = ["VDD", "VBP", "VBPC", "VCAS", "INP", "INN", "VBN"]
JOINER_X0 = -CELL_W - 1.0
JOINER_PITCH = 1.0
VSS_STRAP = (-29.0, -27.5)


def trunk_y(net):
    return TRUNK_Y + TRUNK.index(net) * TRUNK_PITCH


RISER_X = {}


def riser(top, x, y, node):
    RISER_X.setdefault(node[:2], []).append(x)
    wire(top, MET4, x, y, x, trunk_y(node), 0.3)
    via(top, x, trunk_y(node), 3, 4)


def gm_rows(top):
    cell = gm_unit()
    plain, _ = dummy_unit("rhitap_dummy_unit", [])
    top.add(gdstk.Reference(bias_unit(), (-CELL_W, 0)))
    for upper in (False, True):
        order = UPPER_ORDER if upper else LOWER_ORDER
        for slot in range(ROW_SLOTS):
            x0 = slot * CELL_W
            if slot in IDLE_SLOTS:
                sets = [IDLE_UPPER, IDLE_LOWER][:len(IDLE_SLOTS[slot])]
                unit, risers = dummy_unit(f"rhitap_dummy_idle_{slot}", sets)
            elif slot == 0:
                unit, risers = plain, []
            else:
                unit, risers = cell, []
            if upper:
                top.add(gdstk.Reference(unit, (x0, UPPER_Y), x_reflection=True))
            else:
                top.add(gdstk.Reference(unit, (x0, 0)))

            # Idle risers
            for group, (xs, y) in zip(IDLE_SLOTS.get(slot, ()), risers):
                y = UPPER_Y - y if upper else y
                riser(top, x0 + xs[0], y, f"G{group}N")
                riser(top, x0 + xs[1], y, f"G{group}P")

            # Cell risers. Those of the upper row step 1.4 um outwards in met3,
            # so they never share a column with a riser from below.
            if 1 <= slot <= 6:
                group = order[slot - 1]
                y = OUT_VIA + LIFT
                for x, side, step in ((6.8, "N", -1.4), (11.2, "P", 1.4)):
                    if upper:
                        wire(top, MET3, x0 + x, UPPER_Y - y, x0 + x + step, UPPER_Y - y, 0.5)
                        via(top, x0 + x + step, UPPER_Y - y, 3, 4)
                        riser(top, x0 + x + step, UPPER_Y - y, f"G{group}{side}")
                    else:
                        riser(top, x0 + x, y, f"G{group}{side}")

    # Buses of both rows, joined left of the rows
    for net, y in ROW_BUS.items():
        wide = net in ("VSS", "VDD")
        if net == "VSS":
            start = VSS_STRAP[0]
        else:
            start = JOINER_X0 - JOINERS.index(net) * JOINER_PITCH
        for level in (y + LIFT, UPPER_Y - y - LIFT):
            wire(top, MET3, start, level, ROW_END, level, 1.0 if wide else 0.5)
        if net != "VSS":
            wire(top, MET3, start, y + LIFT, start, UPPER_Y - y - LIFT, 0.3)
        if net != "VCAS":
            label(top, MET3, net, 0.5, y + LIFT)
    rect(top, MET3, VSS_STRAP[0], ROW_BUS["VSS"] + LIFT - 0.5, VSS_STRAP[1], CAPS_Y)


# ----------------------------------------------------------------------------
# Switch stack
# ----------------------------------------------------------------------------
# Bands of G1, G2, G3, read and clear gates, one above the other. The near
# side of every gate is a met1 strip (group node, read bus or VREF), and the
# far side climbs to the met4 line of its capacitor node, which runs up
# through every band. The group node is then its trunk line, its link and a
# strip of seven gates.
SLOT_W   = 7.4
SLOTS    = 7
BAND_END = SLOTS * SLOT_W
BAND_H   = 30.3
# The capacitor columns are six slots wide, and this origin puts their risers
# 1.0 to 3.7 um into a slot, clear of the met4 lines of the stack.
STACK_X  = 176.6
BANDS    = ["G1", "G2", "G3", "RD", "CL"]
# The G2 band straddles the trunk
STACK_Y  = (TRUNK_Y + (len(TRUNK) - 1) * TRUNK_PITCH / 2) - 14.55 - BAND_H
STACK_TOP = STACK_Y + (len(BANDS) - 1) * BAND_H + 29.8
SPINE_X  = STACK_X - 3.5
STACK_FLOOR = STACK_Y - 1.5
# Links alternate between those that rise to G2 and G3 and those that drop to
# G1, so no two links of the same direction run side by side nearer than 3 um.
LINK_X   = {"G2P": STACK_X - 5.0, "G3N": STACK_X - 6.5, "G1P": STACK_X - 8.0,
            "G3P": STACK_X - 9.5, "G1N": STACK_X - 11.0, "G2N": STACK_X - 12.5}


class Rows:
    def __init__(self, y0):
        self.bottom = y0
        self.np_top = y0 + 7.5
        self.pp_bot = self.np_top + 1.8
        self.pn_top = self.pp_bot + 10.5
        self.nn_bot = self.pn_top + 1.8
        self.top = self.nn_bot + 8.2
        self.strip = {"P": self.np_top + 0.9, "N": self.pn_top + 0.9}


def band_rows(name):
    return Rows(STACK_Y + BANDS.index(name) * BAND_H)


def cap_line_x(k, side):
    return STACK_X + k * SLOT_W + (4.5 if side == "P" else 6.2)


# One transmission gate in the slot at x, its far terminal up to met4. The
# drains face the strip and the gates sit on the far side of each device, so
# only drain metal runs along the strip. Returns the gate heights.
def tgate(top, x, kind, side, rows):
    if kind == "dump":
        nmos = mos("nfet_01v8_lvt", 4, 0.15, 1, gate_low=True)
        pmos = mos("pfet_01v8_lvt", 8, 0.35, 2, gate_low=True)
    else:
        nmos = mos("nfet_01v8_lvt", 2, 0.15, 1, gate_low=True)
        pmos = mos("pfet_01v8_lvt", 2, 0.35, 1, gate_low=True)
    origin = x + 2.6
    if side == "P":
        n = Placed(top, nmos, origin, rows.np_top - nmos.finger, "R0")
        p = Placed(top, pmos, origin, rows.pp_bot + pmos.finger, "MX")
        line = x + 4.5
    else:
        p = Placed(top, pmos, origin, rows.pn_top - pmos.finger, "R0")
        n = Placed(top, nmos, origin, rows.nn_bot + nmos.finger, "MX")
        line = x + 6.2

    # Gates to the enable lines
    for device, gate_line in ((n, x + 0.6), (p, x + 1.4)):
        wire(top, MET1, gate_line, device.gate[1], device.gate[0], device.gate[1], 0.3)
        via(top, gate_line, device.gate[1], 1, 2)

    # Drains onto the strip, far terminal to the capacitor line
    strip = rows.strip[side]
    for device in (n, p):
        rect(top, MET1, device.drain[0][0], device.drain[0][1], device.drain[1][0], strip)
        y = device.source[0][1]
        wire(top, MET1, min(device.source[0][0], device.source[1][0]), y, line, y, 0.3)
        via(top, line, y, 1, 4)
    return n.gate[1], p.gate[1]


def control_lines(top, x, phase, heights):
    for offset, net, ys in ((0.6, phase, heights[0]), (1.4, phase + "B", heights[1])):
        low, high = min(ys), max(ys)
        wire(top, MET2, x + offset, low, x + offset, high, 0.3)
        label(top, MET2, net, x + offset, (low + high) / 2)


def band(top, name):
    rows = band_rows(name)
    x0 = STACK_X

    # Taps, all on the VREF spine left of the stack. The rail between the two
    # PMOS rows is narrowed to clear the far terminals of the dump devices.
    for y, implant, rail in ((rows.bottom + 0.5, NSDM, 0.29), (rows.bottom + 2.2, PSDM, 0.29),
                             (rows.pp_bot + 5.25, NSDM, 0.23), (rows.nn_bot + 5.3, PSDM, 0.29),
                             (rows.top - 1.0, NSDM, 0.29)):
        tap(top, x0 + 0.3, y - 0.145, x0 + BAND_END - 0.2, y + 0.145, implant, rail)
        wire(top, MET1, SPINE_X, y, x0 + 0.6, y, rail)
        via(top, SPINE_X, y, 1, 2)

    # Gates
    if name in ("G1", "G2", "G3"):
        slots = [(f"S{name[1]}_{k}", "steer") for k in range(6)] + [(f"D{name[1]}", "dump")]
    else:
        slots = [(f"{'R' if name == 'RD' else 'CL'}{k}", "steer") for k in range(6)]
    for j, (phase, kind) in enumerate(slots):
        x = x0 + j * SLOT_W
        nmos_gates, pmos_gates = zip(*(tgate(top, x, kind, side, rows) for side in "PN"))
        control_lines(top, x, phase, (nmos_gates, pmos_gates))

    # Strips
    end = x0 + len(slots) * SLOT_W - 0.2
    for side in "PN":
        y = rows.strip[side]
        if name == "CL":
            start = SPINE_X
            via(top, SPINE_X, y, 1, 2)
        elif name == "RD":
            start = x0 + 0.2
            label(top, MET1, f"RD{side}", x0 + 3.0, y)
        else:
            start = LINK_X[name + side]
            label(top, MET1, name + side, x0 + 3.0, y)
        rect(top, MET1, start - 0.1, y - 0.1, end, y + 0.1)


def switch_stack(top):
    # Wells. One deep n-well holds every band, and n-well rings close each
    # band's isolated p-wells.
    bottom = STACK_Y
    rect(top, DNWELL, STACK_X - 2.0, bottom, STACK_X + BAND_END + 3.3, STACK_TOP - 0.5)
    rect(top, NWELL, STACK_X - 2.5, bottom - 0.5, STACK_X - 0.5, STACK_TOP)
    rect(top, NWELL, STACK_X + BAND_END + 1.8, bottom - 0.5, STACK_X + BAND_END + 3.8, STACK_TOP)
    for name in BANDS:
        rows = band_rows(name)
        for y0, y1 in ((rows.bottom - 0.5, rows.bottom + 1.5), (rows.top - 2.0, rows.top),
                       (rows.np_top + 0.9, rows.nn_bot - 0.9)):
            rect(top, NWELL, STACK_X - 2.5, y0, STACK_X + BAND_END + 3.8, y1)
        band(top, name)

    # VREF spine, floor and the dump line
    wire(top, MET2, SPINE_X, STACK_FLOOR, SPINE_X, STACK_TOP, 0.3)
    wire(top, MET3, SPINE_X, STACK_FLOOR, STACK_X + BAND_END, STACK_FLOOR, 0.5)
    via(top, SPINE_X, STACK_FLOOR, 2, 3)
    dump_x = STACK_X + 6 * SLOT_W
    rect(top, MET4, dump_x + 4.3, STACK_FLOOR - 0.25, dump_x + 6.4, CHANNEL_TOP)
    via(top, dump_x + 5.35, STACK_FLOOR, 3, 4)
    for net in ("VREF_LOW", "VREF_HIGH"):
        via(top, SPINE_X, trunk_y(net), 2, 3)

    # Group links, trunk to strip
    for node, x in LINK_X.items():
        strip = band_rows(node[:2]).strip[node[2]]
        via(top, x, trunk_y(node), 2, 3)
        wire(top, MET2, x, trunk_y(node), x, strip, 0.2)
        via(top, x, strip, 1, 2)

    # Capacitor lines and the shields between pairs
    for k in range(6):
        for side in "PN":
            x = cap_line_x(k, side)
            wire(top, MET4, x, STACK_Y + 2.0, x, CHANNEL_TOP, 0.4)
            via(top, x, cap_bus_y(k, side), 3, 4)
    for k in range(7):
        x = STACK_X + k * SLOT_W - 0.4
        wire(top, MET4, x, STACK_FLOOR, x, CHANNEL_TOP, 0.4)
        via(top, x, STACK_FLOOR, 3, 4)
        for index in range(7):
            via(top, x, CAP_BUS_Y + 3 * index * CAP_BUS_PITCH, 3, 4)


def trunk(top):
    for net in TRUNK:
        y = trunk_y(net)
        if net.startswith("VREF"):
            start = -CELL_W + 1.0 if net == "VREF_LOW" else TRUNK_LEFT
            wire(top, MET3, start, y, SPINE_X, y, 0.4)
        else:
            wire(top, MET3, min(RISER_X[net[:2]]) - 0.5, y, LINK_X[net], y, 0.3)
    label(top, MET3, "VREF", TRUNK_LEFT, trunk_y("VREF_HIGH"))


# ----------------------------------------------------------------------------
# Capacitor bus and capacitors
# ----------------------------------------------------------------------------
# Above the rows and the stack, a met3 line for every capacitor node, VREF
# between pairs. Every line spans the whole bus, and every met4 riser crosses
# all of it, so each node carries the same metal.
CAP_BUS_PITCH = 1.6
CAP_BUS_Y = max(UPPER_Y + 0.5, STACK_TOP + 0.5) + 2.0
CHANNEL_TOP = CAP_BUS_Y + 18 * CAP_BUS_PITCH + 0.5
COLUMN_W = 6 * SLOT_W
CAPS_Y = CHANNEL_TOP + 3.0
CAPS_N_Y = CAPS_Y + CAP_SIDE + 4.0
CAP_X = 1.5
RISER_P, RISER_N, RISER_SHIELD = 37.0, 38.8, 39.7
BUS_LEFT = RISER_P - 1.0
BUS_RIGHT = 5 * COLUMN_W + RISER_SHIELD + 0.5


def cap_bus_y(k, side):
    return CAP_BUS_Y + (3 * k + (1 if side == "P" else 2)) * CAP_BUS_PITCH


def cap_bus(top):
    for index in range(19):
        y = CAP_BUS_Y + index * CAP_BUS_PITCH
        wire(top, MET3, BUS_LEFT, y, BUS_RIGHT, y, 0.4)
        if index % 3 == 0:
            via(top, STACK_X + 6 * SLOT_W + 5.35, y, 3, 4)
        else:
            k, side = index // 3, "P" if index % 3 == 1 else "N"
            label(top, MET3, f"CAP{k}{side}", BUS_LEFT + 0.5, y)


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
            rect(top, CAPM, x0 + CAP_X, y, x0 + CAP_X + CAP_SIDE, y + CAP_SIDE)
        right = x0 + CAP_X + CAP_SIDE

        # P top plate. The route runs on almost to the N plate, so both sides
        # see the same length of VSS sheet.
        wire(top, MET4, x0 + RISER_P, CAP_BUS_Y - 0.5, x0 + RISER_P, CAPS_N_Y + 2.0, 0.4)
        via(top, x0 + RISER_P, cap_bus_y(k, "P"), 3, 4)
        wire(top, MET4, x0 + RISER_P, CAPS_Y + CAP_SIDE - 3.5, right - 1.5, CAPS_Y + CAP_SIDE - 3.5, 0.6)
        plate(top, right - 7.0, CAPS_Y + CAP_SIDE - 6.5)

        # N top plate, up the gap beside the P capacitor
        wire(top, MET4, x0 + RISER_N, CAP_BUS_Y - 0.5, x0 + RISER_N, CAPS_N_Y + 3.5, 0.4)
        via(top, x0 + RISER_N, cap_bus_y(k, "N"), 3, 4)
        wire(top, MET4, x0 + RISER_N, CAPS_N_Y + 3.5, right - 1.5, CAPS_N_Y + 3.5, 0.6)
        plate(top, right - 7.0, CAPS_N_Y + 0.5)

        # VREF beside the N riser, which may run next to a stack line
        wire(top, MET4, x0 + RISER_SHIELD, CAP_BUS_Y - 0.5, x0 + RISER_SHIELD, CHANNEL_TOP, 0.4)
        for index in range(7):
            via(top, x0 + RISER_SHIELD, CAP_BUS_Y + 3 * index * CAP_BUS_PITCH, 3, 4)

    # Bottom plates in one met3 sheet on VSS
    rect(top, MET3, VSS_STRAP[0], CAPS_Y - 0.3, 6 * COLUMN_W, CAPS_N_Y + CAP_SIDE + 0.3)


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rhitap_array.gds"
    top = gdstk.Cell("rhitap_array")
    gm_rows(top)
    trunk(top)
    switch_stack(top)
    cap_bus(top)
    capacitors(top)

    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {output}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
