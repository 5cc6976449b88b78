#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# buffer.py -- device sizes of the read buffer
# ----------------------------------------------------------------------------
"""Prints the sizes of ip/rhitap_buffer.spice and the gm/ID figures behind
them. pfet_01v8_lvt has no table in sizing/tables yet, so its curves are swept
here with gmid.sweep, which takes under a minute."""

import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import gmid  # noqa: E402

CORNERS = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
FINGER = 4.0

# --------------------------------------------------------------- targets ----
REFERENCE_UA = 10.0       # the bias block sinks this from IB
SOURCE_UA = 5.0           # into the shunt gate
BRANCH_UA = 1.25          # one reference finger, into the NMOS diode
SINK_UA = 12.5            # falling slew into the ADC capacitor
SHUNT_UA = 7.0            # sink less the follower current
PIN_MIN_V = 0.5           # IB pin, with margin over the bias block's 0.4 V
INPUT_MAX_V = 1.15        # 1.05 V pair common mode plus 0.1 V signal
STEP_V = 0.24             # output step of a 0.25 V read
LOAD_PF = 1.115 + 0.1     # ADC capacitor at cap high, plus well and drains


@lru_cache(maxsize=None)
def curve(device, corner, length):
    table = HERE / "tables" / f"{device}_{corner}.csv"
    if table.exists():
        rows = np.loadtxt(table, delimiter=",", comments="#")
    else:
        polarity = -1 if device.startswith("pfet") else 1
        rows = gmid.sweep(device, polarity, length, corner, gmid.CORNERS[corner])
    rows = rows[np.isclose(rows[:, 0], length)]
    if not len(rows):
        sys.exit(f"no {device} curve at L = {length} um, {corner}")
    return rows


def point(device, corner, length, width, current_ua):
    """Operating point at a drain current, from the W = 4 um curve."""
    rows = curve(device, corner, length)
    density = current_ua * 1e-6 / width
    vgs = np.interp(np.log(density), np.log(rows[:, 2]), rows[:, 1])
    pick = lambda column: float(np.interp(vgs, rows[:, 1], rows[:, column]))
    return {"vgs": vgs, "gm_id": pick(3), "gm_gds": pick(4), "cgg_ff": pick(5) * width}


def show(name, device, length, width, current_ua, note="", fingers=None):
    fingers = fingers or max(1, round(width / FINGER))
    print(f"{name:10s} {device:14s} W {width:5.1f} L {length:4.2f} nf {fingers:2d}  {current_ua:5.2f} uA  {note}")


def main():
    # --------------------------------------------------------- reference ----
    # One reference finger is the NMOS branch, so every PMOS mirror is whole fingers.
    fingers = round(REFERENCE_UA / BRANCH_UA)
    width_ref = fingers * FINGER
    unit_ua = REFERENCE_UA / fingers
    pin_ss = CORNERS["ss"] - point("pfet_01v8", "ss", 0.5, width_ref, REFERENCE_UA)["vgs"]
    if pin_ss < PIN_MIN_V:
        sys.exit(f"IB pin at {pin_ss:.3f} V at ss, below {PIN_MIN_V} V")
    show("xref", "pfet_01v8", 0.5, width_ref, REFERENCE_UA)
    for corner, vdd in CORNERS.items():
        vsg = point("pfet_01v8", corner, 0.5, width_ref, REFERENCE_UA)["vgs"]
        print(f"{'':10s} {corner}: VSG {vsg:.3f} V, IB pin {vdd - vsg:.3f} V")
    show("xsource", "pfet_01v8", 0.5, SOURCE_UA / unit_ua * FINGER, SOURCE_UA)
    show("xbranch", "pfet_01v8", 0.5, BRANCH_UA / unit_ua * FINGER, BRANCH_UA)

    # -------------------------------------------------------------- sink ----
    sink_fingers = round(SINK_UA / BRANCH_UA)
    show("xndiode", "nfet_01v8", 1.0, FINGER, BRANCH_UA)
    show("xsink", "nfet_01v8", 1.0, sink_fingers * FINGER, SINK_UA)
    for corner in CORNERS:
        sink = point("nfet_01v8", corner, 1.0, sink_fingers * FINGER, SINK_UA)
        print(f"{'':10s} {corner}: gm/ID {sink['gm_id']:5.1f}, saturation near {2 / sink['gm_id']:.3f} V")
    print(f"{'':10s} falling slew of {STEP_V} V into {LOAD_PF:.2f} pF: {STEP_V * LOAD_PF / SINK_UA * 1e3:.1f} ns")

    # ---------------------------------------------------------- follower ----
    follower_ua = SINK_UA - SHUNT_UA
    show("xfollower", "nfet_01v8_lvt", 0.5, FINGER, follower_ua, "body on source")
    shunt_gate = {}
    for corner, vdd in CORNERS.items():
        shunt = point("pfet_01v8_lvt", corner, 0.35, FINGER, SHUNT_UA)
        shunt_gate[corner] = vdd - shunt["vgs"]
    for corner in CORNERS:
        follower = point("nfet_01v8_lvt", corner, 0.5, FINGER, follower_ua)
        gain = 1 / (1 + 1 / follower["gm_gds"])
        headroom = shunt_gate[corner] - (INPUT_MAX_V - follower["vgs"])
        print(f"{'':10s} {corner}: VGS {follower['vgs']:.3f} V, gm {follower['gm_id'] * follower_ua:5.1f} uS,"
              f" gm/gds {follower['gm_gds']:4.0f}, gain limit {gain:.3f},"
              f" VDS at {INPUT_MAX_V} V in {headroom:.2f} V, Cgg {follower['cgg_ff']:.0f} fF")

    # ------------------------------------------------------------- shunt ----
    show("xshunt", "pfet_01v8_lvt", 0.35, FINGER, SHUNT_UA, "1 um fingers", fingers=4)
    show("xload", "pfet_01v8_lvt", 0.35, 1.0, SHUNT_UA / 4, "one finger, loop gain near the finger ratio")
    for corner in CORNERS:
        shunt = point("pfet_01v8_lvt", corner, 0.35, FINGER, SHUNT_UA)
        print(f"{'':10s} {corner}: VSG {shunt['vgs']:.3f} V, shunt gate {shunt_gate[corner]:.3f} V,"
              f" gm {shunt['gm_id'] * SHUNT_UA:5.1f} uS, Cgg {shunt['cgg_ff']:.1f} fF")

    total = REFERENCE_UA + BRANCH_UA + SINK_UA
    print(f"supply {total:.2f} uA a side, {REFERENCE_UA:.0f} uA of it the IB current")


if __name__ == "__main__":
    main()
