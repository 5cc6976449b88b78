#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gm_cell.py -- sizes of the half-weight transconductor cell
# ----------------------------------------------------------------------------
"""Prints the device sizes of ip/rhitap_gm_cell.spice with the gm/ID figures
behind them, read from sizing/tables at |VDS| = 0.6 V and VSB = 0."""

from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"
CORNERS = ("tt", "ss", "ff")
COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "cgg_ff_per_um", "ft_ghz")

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
SIDE_CURRENT  = 3.6e-6    # A, each tail and each PMOS load
SHEET         = 325.0     # Ohm/sq, res_high_po
HEAD          = 300.0     # Ohm, each end of res_high_po at w = 1
RES_MISMATCH  = 2.06      # %/sqrt(w l um2), res_high_po
BODY_FACTOR   = 1.16      # n = 1 + gmb/gm of the input pair at VSB = 0.35 V
REFERENCE     = 10e-6     # A, IBIAS
TAIL_FINGERS  = 9         # of 0.8 um, against 25 in the reference diode
REF_FINGERS   = 25

# ----------------------------------------------------------------------------
# Chosen sizes (um)
# ----------------------------------------------------------------------------
RES_LENGTH   = 162
INPUT        = dict(device="nfet_01v8_lvt", w=11, l=1, nf=2)
CASCODE      = dict(device="nfet_01v8_lvt", w=3, l=0.5, nf=2)
TAIL         = dict(device="nfet_01v8", w=7.2, l=4, nf=9)
LOAD         = dict(device="pfet_01v8", w=8, l=2, nf=2)
LOAD_CASCODE = dict(device="pfet_01v8", w=3, l=0.5, nf=1)


def table(device, corner):
    data = np.loadtxt(TABLES / f"{device}_{corner}.csv", delimiter=",")
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{device}_{corner}.csv: expected {len(COLUMNS)} columns")
    return data


def at_density(device, corner, length, density):
    """Every column at one current density (A/um), on the rising side of VGS."""
    data = table(device, corner)
    rows = data[np.isclose(data[:, 0], length)]
    if not len(rows):
        raise ValueError(f"{device}_{corner}: no rows at L = {length} um")
    order = np.argsort(rows[:, 2])
    rows = rows[order]
    if not rows[0, 2] <= density <= rows[-1, 2]:
        raise ValueError(f"{device}_{corner}: {density:.3g} A/um is outside the table")
    log_density = np.log(rows[:, 2])
    return {name: float(np.interp(np.log(density), log_density, rows[:, i]))
            for i, name in enumerate(COLUMNS)}


def junctions(w, nf, extension=0.29):
    """Drain and source areas (um2) and perimeters (um), drains inside."""
    finger = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return dict(ad=drains * finger * extension, as_=sources * finger * extension,
                pd=2 * drains * (finger + extension), ps=2 * sources * (finger + extension))


def resistor(length, width=1.0):
    return SHEET * (length + 0.247) / width + 2 * HEAD


def show(name, size, current):
    density = current / size["w"]
    cells = [f"{name:<13} {size['device']:<14} w={size['w']:<5} l={size['l']:<4} nf={size['nf']}"]
    for corner in CORNERS:
        try:
            point = at_density(size["device"], corner, size["l"], density)
        except ValueError:
            cells.append(f"    {corner}: {density * 1e6:.2f} uA/um needs more VGS than the table holds")
            continue
        cells.append(f"    {corner}: VGS {point['vgs']:.3f} V  gm/ID {point['gm_id']:5.1f}  "
                     f"gm/gds {point['gm_gds']:6.1f}  Cgg {point['cgg_ff_per_um'] * size['w']:5.1f} fF")
    area = junctions(size["w"], size["nf"])
    cells.append(f"    ad={area['ad']:.4g} as={area['as_']:.4g} pd={area['pd']:.4g} ps={area['ps']:.4g}")
    print("\n".join(cells))


def main():
    # Degeneration first, from the resistor's matching
    r = resistor(RES_LENGTH)
    sigma = RES_MISMATCH / np.sqrt(RES_LENGTH)
    gm_needed = 2 * 3 / r
    print(f"degeneration  res_high_po w=1 l={RES_LENGTH}: {r / 1e3:.1f} kOhm, sigma {sigma:.2f}%")
    print(f"              gm R/2 = 3 needs gm = {gm_needed * 1e6:.1f} uS, gm/ID = {gm_needed / SIDE_CURRENT:.1f}")

    # Input pair at that gm/ID
    show("input pair", INPUT, SIDE_CURRENT)
    for corner in CORNERS:
        gm = at_density(INPUT["device"], corner, INPUT["l"], SIDE_CURRENT / INPUT["w"])["gm_id"] * SIDE_CURRENT
        cell_gm = 1 / (1 / gm + BODY_FACTOR * r / 2)
        print(f"    {corner}: gm {gm * 1e6:5.1f} uS  gm R/2 {gm * r / 2:4.2f}  cell Gm {cell_gm * 1e6:5.2f} uS")

    # Cascodes, tails and loads
    show("cascode", CASCODE, SIDE_CURRENT)
    show("tail", TAIL, SIDE_CURRENT)
    tail = REFERENCE * TAIL_FINGERS / REF_FINGERS
    print(f"    {TAIL_FINGERS} of {REF_FINGERS} reference fingers: {tail * 1e6:.2f} uA")
    show("load", LOAD, SIDE_CURRENT)
    show("load cascode", LOAD_CASCODE, SIDE_CURRENT)


if __name__ == "__main__":
    main()
