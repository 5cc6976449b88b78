#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# array.py -- capacitor, switch and cascode-gate sizes of the array
# ----------------------------------------------------------------------------
"""Prints the sizes of ip/rhitap_array.spice. The switches are not in the
gm/ID tables (L = 0.15 and 0.35 um, bodies at VREF), so their on-resistance
comes from ngspice sweeps of the kit's own models at the three corners."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from gm_cell import SIDE_CURRENT, junctions, resistor

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": (27, 1.8), "ss": (-20, 1.62), "ff": (85, 1.98)}

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
CAPACITANCE  = 2.13e-12   # F per side per pair, MIM alone
MIM_DENSITY  = 2.0        # fF/um2
MIM_GROWTH   = 0.15       # um added to each side by the kit model
VREF         = 0.9        # V
NODE_RANGE   = (0.8, 1.05)
NODE_CAP     = 106e-15    # F, largest group node (array_cap testbench, tt)
DUMP_TIME    = 0.37e-9    # s, dump fully on inside the shortest 0.5 ns gap
CASCODE_LIFT = 0.3        # V, VCAS above VREF

# ----------------------------------------------------------------------------
# Chosen sizes (um)
# ----------------------------------------------------------------------------
MIM_SIDE = 32.50
SWITCHES = {
    "steer/read/clear": dict(n=("nfet_01v8_lvt", 2, 0.15), p=("pfet_01v8_lvt", 2, 0.35, 1)),
    "dump":             dict(n=("nfet_01v8_lvt", 4, 0.15), p=("pfet_01v8_lvt", 8, 0.35, 2)),
}
SHIFT_LENGTH = 260


def switch_lines(index, n, p):
    nd, nw, nl = n
    pd_, pw, pl, pnf = p
    na, pa = junctions(nw, 1), junctions(pw, pnf)
    return (f"xn{index} r vdd b{index} r sky130_fd_pr__{nd} w={nw} l={nl} "
            f"ad={na['ad']} as={na['as_']} pd={na['pd']} ps={na['ps']}\n"
            f"xp{index} r 0 b{index} r sky130_fd_pr__{pd_} w={pw} l={pl} nf={pnf} "
            f"ad={pa['ad']} as={pa['as_']} pd={pa['pd']} ps={pa['ps']}\n"
            f"vs{index} b b{index} 0\n")


def sweep(corner, temp, vdd):
    devices = "".join(switch_lines(i, s["n"], s["p"]) for i, s in enumerate(SWITCHES.values()))
    names = " ".join(f"i(vs{i})" for i in range(len(SWITCHES)))
    deck = f"""* switch resistance at {corner}
.lib {LIBRARY} {corner}
.temp {temp}
vdd vdd 0 {vdd}
vr r 0 {VREF}
vb b 0 {VREF}
{devices}
.control
set num_threads=1
dc vb {NODE_RANGE[0]} {NODE_RANGE[1]} 0.01
wrdata sweep.dat {names}
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "sweep.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        data = Path(folder) / "sweep.dat"
        if done.returncode or not data.exists():
            sys.exit(f"ngspice failed at {corner}:\n{done.stdout[-2000:]}")
        table = np.loadtxt(data)
    node = table[:, 0]
    keep = np.abs(node - VREF) > 5e-3
    return {name: float(np.max(np.abs((node[keep] - VREF) / table[keep, 2 * i + 1])))
            for i, name in enumerate(SWITCHES)}


def main():
    # Integration capacitor
    side = np.sqrt(CAPACITANCE * 1e15 / MIM_DENSITY) - MIM_GROWTH
    value = MIM_DENSITY * (MIM_SIDE + MIM_GROWTH) ** 2
    print(f"capacitor        cap_mim_m3_1 {MIM_SIDE} um square ({side:.2f} needed): {value:.0f} fF")
    print(f"node budget      3% of C is {0.03 * CAPACITANCE * 1e15:.0f} fF; largest node {NODE_CAP * 1e15:.0f} fF")

    # Switch resistance over the node range
    for corner, (temp, vdd) in CORNERS.items():
        worst = sweep(corner, temp, vdd)
        for name, r in worst.items():
            text = f"switch {corner}: {name:<16} R max {r / 1e3:5.2f} kOhm over {NODE_RANGE[0]} to {NODE_RANGE[1]} V"
            if name == "dump":
                tau = r * NODE_CAP
                text += f", tau {tau * 1e12:4.0f} ps, residual {100 * np.exp(-DUMP_TIME / tau):.1f}% after 0.37 ns"
            print(text)

    # Cascode gate shift on VREF
    r = resistor(SHIFT_LENGTH)
    print(f"cascode shift    res_high_po w=1 l={SHIFT_LENGTH}: {r / 1e3:.1f} kOhm, "
          f"{SIDE_CURRENT * r:.3f} V at one load current (target {CASCODE_LIFT} V)")


if __name__ == "__main__":
    main()
