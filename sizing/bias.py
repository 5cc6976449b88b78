#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias.py -- sizes of the cascoded mirror bias
# ----------------------------------------------------------------------------
"""Prints the device sizes of ip/rhitap_bias.spice with the gm/ID figures
behind them. Table helpers and the cell sizes come from gm_cell.py."""

import numpy as np

from gm_cell import CORNERS, LOAD, LOAD_CASCODE, REFERENCE, SIDE_CURRENT, TAIL, at_density, junctions, resistor

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
MIRROR_VDS    = (0.25, 0.40)   # V, NMOS and PMOS mirror devices, close to the cell tails
BRANCH        = 2e-6           # A, each cascode-gate branch
BUFFER_SINK   = 10e-6          # A, each buffer pin
TAIL_GATES    = 24             # cell tails on VBN
FILTER_LENGTH = 60             # um, res_high_po w = 1 between IBIAS and VBN

# ----------------------------------------------------------------------------
# Chosen sizes (um)
# ----------------------------------------------------------------------------
REF_DIODE     = dict(device="nfet_01v8", w=20, l=4, nf=25)
BRANCH_SINK   = dict(device="nfet_01v8", w=4, l=4, nf=5)
SINK_CASCODE  = dict(device="nfet_01v8", w=11, l=0.5, nf=2)
REPLICA_CASC  = dict(device="nfet_01v8", w=4, l=0.5, nf=1)
PMOS_DIODE    = dict(device="pfet_01v8", w=2, l=6, nf=1)
NMOS_DIODE    = dict(device="nfet_01v8", w=0.42, l=6, nf=1)


def line(name, size, current, note=""):
    area = junctions(size["w"], size["nf"])
    print(f"{name:<16} {size['device']:<10} w={size['w']:<5} l={size['l']:<4} nf={size['nf']:<3} "
          f"{current * 1e6:5.2f} uA  ad={area['ad']:.4g} as={area['as_']:.4g} "
          f"pd={area['pd']:.4g} ps={area['ps']:.4g}  {note}")


def vgs(size, current, corner):
    return at_density(size["device"], corner, size["l"], current / size["w"])["vgs"]


def main():
    # Mirror ratios by finger count
    finger = REF_DIODE["w"] / REF_DIODE["nf"]
    line("reference diode", REF_DIODE, REFERENCE, f"{finger} um fingers")
    line("branch sink", BRANCH_SINK, REFERENCE * BRANCH_SINK["nf"] / REF_DIODE["nf"])
    line("tail replica", TAIL, SIDE_CURRENT, "same as a cell tail")
    line("buffer sink", REF_DIODE, BUFFER_SINK, "one to one with the diode")
    for corner in CORNERS:
        print(f"    {corner}: diode VGS {vgs(REF_DIODE, REFERENCE, corner):.3f} V, "
              f"tail VGS {vgs(TAIL, SIDE_CURRENT, corner):.3f} V")

    # Cascode gates: diode VGS = cascode VGS + mirror VDS
    line("sink cascode", SINK_CASCODE, BUFFER_SINK)
    line("replica cascode", REPLICA_CASC, SIDE_CURRENT)
    for corner in CORNERS:
        low, high = (vgs(SINK_CASCODE, BUFFER_SINK, corner) + v for v in MIRROR_VDS)
        print(f"    {corner}: VBNC target {low:.2f} to {high:.2f} V")
    line("VBNC diode", NMOS_DIODE, BRANCH, "L beyond the tables, set in the bias testbench")
    line("load cascode", LOAD_CASCODE, SIDE_CURRENT)
    for corner in CORNERS:
        low, high = (vgs(LOAD_CASCODE, SIDE_CURRENT, corner) + v for v in MIRROR_VDS)
        print(f"    {corner}: VDD - VBPC target {low:.2f} to {high:.2f} V")
    line("VBPC diode", PMOS_DIODE, BRANCH, "L beyond the tables, set in the bias testbench")
    line("load reference", LOAD, SIDE_CURRENT, "same as a cell load")

    # VBN filter against the tail gates
    r = resistor(FILTER_LENGTH)
    gate = at_density(TAIL["device"], "tt", TAIL["l"], SIDE_CURRENT / TAIL["w"])["cgg_ff_per_um"] * TAIL["w"] * 1e-15
    c = TAIL_GATES * gate
    print(f"VBN filter       res_high_po w=1 l={FILTER_LENGTH}: {r / 1e3:.1f} kOhm into {c * 1e12:.2f} pF, "
          f"corner {1 / (2 * np.pi * r * c) / 1e6:.2f} MHz")

    total = REFERENCE + 2 * BRANCH + SIDE_CURRENT
    print(f"bias current     {total * 1e6:.1f} uA without the buffer sinks, {total * 1.8 * 1e6:.0f} uW at 1.8 V")


if __name__ == "__main__":
    main()
