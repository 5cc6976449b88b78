#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# driver.py -- device sizes of the retiming flops and gate drivers
# ----------------------------------------------------------------------------
"""Prints the sizes of rhitap_driver with first-order edge estimates and the
write margin of the flop keepers at each corner, from the gm/ID tables in
sizing/tables. The gap pulses themselves are set by the driver bench."""

import csv
from pathlib import Path

import numpy as np

TABLES  = Path(__file__).resolve().parent / "tables"
CORNERS = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
LENGTH  = 0.15

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
SWITCH_WIDTH = 4.0
SWITCHES     = 2
WIRE_FF      = 20.0
DUMP_GATE_FF = 44.0
WIDE_WIRE_FF = 30.0
WIDE_INPUTS  = 30
CLOCK_WIRE_FF = 30.0
FLOPS        = 34

# ----------------------------------------------------------------------------
# Sizes in um (n, p)
# ----------------------------------------------------------------------------
GATED_NOR     = (1.0, 2.0)
GATED_INV     = (1.0, 2.0)
DUMP_NOR      = (2.0, 4.0)
DUMP_INV      = (1.0, 2.0)
WIDE_INV      = (4.0, 8.0)
CLOCK_INV     = (2.0, 4.0)
FLOP_PASS     = (0.42, 0.84)
FLOP_INV      = (0.42, 0.84)
KEEPER        = (0.42, 0.42)
KEEPER_LENGTH = 2.0


def table(device, corner):
    with open(TABLES / f"{device}_{corner}.csv") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    return np.array(rows, dtype=float)


def at(data, length, column, vgs):
    rows = data[np.isclose(data[:, 0], length)]
    return float(np.interp(vgs, rows[:, 1], rows[:, column]))


def drive_per_um(data, vdd):
    """Effective switching current per um, the mean of the drain current at
    VGS = vdd and at vdd/2. The first is extrapolated by the alpha-power law
    fitted between 0.9 V and 1.2 V, the top of the table."""
    low, high = at(data, LENGTH, 2, 0.9), at(data, LENGTH, 2, 1.2)
    rows = data[np.isclose(data[:, 0], LENGTH)]
    threshold = float(np.interp(1e-7, rows[:, 2], rows[:, 1]))
    alpha = np.log(high / low) / np.log((1.2 - threshold) / (0.9 - threshold))
    full = high * ((vdd - threshold) / (1.2 - threshold)) ** alpha
    return (full + at(data, LENGTH, 2, vdd / 2)) / 2


def keeper_per_um(data, vdd, length=KEEPER_LENGTH):
    """Drain current per um of a long keeper at VGS = vdd, scaled from the top
    of the table by the square law, which overstates it."""
    rows = data[np.isclose(data[:, 0], length)]
    threshold = float(np.interp(1e-7, rows[:, 2], rows[:, 1]))
    return at(data, length, 2, 1.2) * ((vdd - threshold) / (1.2 - threshold)) ** 2


def gate_ff(data, width, length=LENGTH, vgs=0.9):
    return at(data, length, 5, vgs) * width


def edge_ps(load_ff, current_a, vdd):
    """Time to mid-supply for a step into a lumped load."""
    return load_ff * 1e-15 * vdd / 2 / current_a * 1e12


def main():
    print(f"{'corner':<8}{'EN off':>8}{'ENB off':>8}{'EN on':>8}{'ENB on':>8}{'dump on':>8}{'dump off':>9}"
          f"{'WIDE':>7}{'clock':>7}{'write':>7}")
    print(f"{'':<8}{'ps':>8}{'ps':>8}{'ps':>8}{'ps':>8}{'ps':>8}{'ps':>9}{'ps':>7}{'ps':>7}{'x':>7}")
    for corner, vdd in CORNERS.items():
        nfet, pfet = table("nfet_01v8", corner), table("pfet_01v8", corner)
        n_drive, p_drive = drive_per_um(nfet, vdd), drive_per_um(pfet, vdd)

        # switch lines
        load_n = SWITCHES * gate_ff(nfet, SWITCH_WIDTH) + WIRE_FF
        load_p = SWITCHES * gate_ff(pfet, SWITCH_WIDTH) + WIRE_FF
        en_off = edge_ps(load_n, n_drive * GATED_NOR[0], vdd)
        en_on = edge_ps(load_n, p_drive * GATED_NOR[1] / 2, vdd)
        enb_off = edge_ps(load_p, p_drive * GATED_INV[1], vdd)
        enb_on = edge_ps(load_p, n_drive * GATED_INV[0], vdd)

        # dump ENB carries the dump gates and its route
        dump_load = DUMP_GATE_FF + WIRE_FF
        dump_on = edge_ps(dump_load, n_drive * DUMP_NOR[0], vdd)
        dump_off = edge_ps(dump_load, p_drive * DUMP_NOR[1] / 2, vdd)

        # WIDE into 30 NOR inputs, each flop clock into 34 pairs of pass gates
        wide_load = WIDE_INPUTS * (gate_ff(nfet, GATED_NOR[0]) + gate_ff(pfet, GATED_NOR[1])) + WIDE_WIRE_FF
        wide = edge_ps(wide_load, min(n_drive * WIDE_INV[0], p_drive * WIDE_INV[1]), vdd)
        clock_load = FLOPS * (gate_ff(nfet, FLOP_PASS[0]) + gate_ff(pfet, FLOP_PASS[1])) + CLOCK_WIRE_FF
        clock = edge_ps(clock_load, min(n_drive * CLOCK_INV[0], p_drive * CLOCK_INV[1]), vdd)

        # a pass gate writing over a keeper, both at full gate drive
        keeper = max(keeper_per_um(nfet, vdd) * KEEPER[0], keeper_per_um(pfet, vdd) * KEEPER[1])
        write = min(n_drive * FLOP_PASS[0], p_drive * FLOP_PASS[1]) / keeper

        print(f"{corner:<8}{en_off:8.0f}{enb_off:8.0f}{en_on:8.0f}{enb_on:8.0f}{dump_on:8.0f}{dump_off:9.0f}"
              f"{wide:7.0f}{clock:7.0f}{write:7.1f}")

    print()
    print("Sizes, W/L in um (n, p):")
    for name, size in [("gated NOR (EN)", GATED_NOR), ("gated inverter (ENB)", GATED_INV),
                       ("dump NOR (ENB)", DUMP_NOR), ("dump inverter (EN)", DUMP_INV),
                       ("WIDE inverter", WIDE_INV), ("CKN and CKP inverters", CLOCK_INV),
                       ("flop pass gates", FLOP_PASS), ("flop inverters", FLOP_INV)]:
        print(f"  {name:<24}{size[0]:5.2f}/{LENGTH} {size[1]:5.2f}/{LENGTH}")
    print(f"  {'flop keepers':<24}{KEEPER[0]:5.2f}/{KEEPER_LENGTH} {KEEPER[1]:5.2f}/{KEEPER_LENGTH}")


if __name__ == "__main__":
    main()
