#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# driver.py -- device sizes of the switch gate drivers
# ----------------------------------------------------------------------------
"""Prints the sizes of rhitap_driver with first-order edge and delay
estimates at each corner, from the gm/ID tables in sizing/tables."""

import csv
from pathlib import Path

import numpy as np

TABLES  = Path(__file__).resolve().parent / "tables"
CORNERS = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
LENGTH  = 0.15

# Array switch devices on one driver output, and the route to them
SWITCH_WIDTH = 4.0
SWITCHES     = 2
WIRE_FF      = 20.0

# Driver sizes in um (n, p)
TAP_STRONG        = (0.7, 1.4)
TAP_WEAK          = (0.42, 0.84)
OUTPUT_NOR        = (1.5, 3.0)
OUTPUT_NAND       = (1.5, 3.0)
STEER_NAND        = (1.0, 1.0)
GAP_NAND          = (4.0, 3.0)
CLKS_INVERTER     = (3.0, 6.0)
DELAY_STAGE       = (0.42, 0.84)
DELAY_LOAD        = (1.0, 2.0)
DELAY_LOAD_LENGTH = 0.5
DELAY_STAGES      = 9

GAPB_WIRE_FF = 30.0
GAPB_INPUTS  = 21
CLKS_LOAD_FF = 43.0 + 20.0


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


def gate_ff(data, width, length=LENGTH, vgs=0.9):
    return at(data, length, 5, vgs) * width


def edge_ps(load_ff, current_a, vdd):
    """Time to mid-supply for a step into a lumped load."""
    return load_ff * 1e-15 * vdd / 2 / current_a * 1e12


def main():
    print(f"{'corner':<8}{'load N':>8}{'load P':>8}{'EN off':>8}{'ENB off':>8}{'EN on':>8}{'ENB on':>8}"
          f"{'tap':>7}{'margin':>8}{'pulse':>7}{'GAPB':>7}{'CLKS':>7}")
    print(f"{'':<8}{'fF':>8}{'fF':>8}{'ps':>8}{'ps':>8}{'ps':>8}{'ps':>8}{'ps':>7}{'ps':>8}{'ns':>7}{'ps':>7}{'ps':>7}")
    for corner, vdd in CORNERS.items():
        nfet, pfet = table("nfet_01v8", corner), table("pfet_01v8", corner)
        n_drive, p_drive = drive_per_um(nfet, vdd), drive_per_um(pfet, vdd)

        # output loads
        load_n = SWITCHES * gate_ff(nfet, SWITCH_WIDTH) + WIRE_FF
        load_p = SWITCHES * gate_ff(pfet, SWITCH_WIDTH) + WIRE_FF

        # off edges on one device, on edges through a stack of two
        en_off = edge_ps(load_n, n_drive * OUTPUT_NOR[0], vdd)
        enb_off = edge_ps(load_p, p_drive * OUTPUT_NAND[1], vdd)
        en_on = edge_ps(load_n, p_drive * OUTPUT_NOR[1] / 2, vdd)
        enb_on = edge_ps(load_p, n_drive * OUTPUT_NAND[0] / 2, vdd)

        # tap inverter into the next tap and one output gate input
        tap_load = gate_ff(nfet, TAP_WEAK[0]) + gate_ff(pfet, TAP_WEAK[1]) \
            + gate_ff(nfet, OUTPUT_NOR[0]) + gate_ff(pfet, OUTPUT_NOR[1])
        tap = edge_ps(tap_load, min(n_drive * TAP_STRONG[0], p_drive * TAP_STRONG[1]), vdd)
        margin = 3 * tap + min(en_on, enb_on) - max(en_off, enb_off)

        # gap delay line, each stage into the next and a load device pair
        stage_load = gate_ff(nfet, DELAY_STAGE[0]) + gate_ff(pfet, DELAY_STAGE[1]) \
            + gate_ff(nfet, DELAY_LOAD[0], DELAY_LOAD_LENGTH, 1.2) + gate_ff(pfet, DELAY_LOAD[1], DELAY_LOAD_LENGTH, 1.2)
        stage = edge_ps(stage_load, min(n_drive * DELAY_STAGE[0], p_drive * DELAY_STAGE[1]), vdd)
        gap = DELAY_STAGES * stage * 1e-3

        # GAPB into 21 driver inputs, CLKS into the sequencer's clock pins
        gapb_load = GAPB_INPUTS * (gate_ff(nfet, STEER_NAND[0]) + gate_ff(pfet, STEER_NAND[1])) + GAPB_WIRE_FF
        gapb = edge_ps(gapb_load, n_drive * GAP_NAND[0] / 2, vdd)
        clks = edge_ps(CLKS_LOAD_FF, min(n_drive * CLKS_INVERTER[0], p_drive * CLKS_INVERTER[1]), vdd)

        print(f"{corner:<8}{load_n:8.1f}{load_p:8.1f}{en_off:8.0f}{enb_off:8.0f}{en_on:8.0f}{enb_on:8.0f}"
              f"{tap:7.0f}{margin:8.0f}{gap:7.2f}{gapb:7.0f}{clks:7.0f}")

    print()
    print("Sizes, W/L in um (n, p):")
    for name, size in [("output NOR (EN)", OUTPUT_NOR), ("output NAND (ENB)", OUTPUT_NAND),
                       ("taps 1 and 4", TAP_STRONG), ("taps 2, 3 and 5", TAP_WEAK),
                       ("steer gate NAND", STEER_NAND), ("gap NAND (GAPB)", GAP_NAND),
                       ("CLKS inverter", CLKS_INVERTER), (f"gap delay, {DELAY_STAGES} stages", DELAY_STAGE)]:
        print(f"  {name:<24}{size[0]:5.2f}/{LENGTH} {size[1]:5.2f}/{LENGTH}")
    print(f"  {'gap delay load':<24}{DELAY_LOAD[0]:5.2f}/{DELAY_LOAD_LENGTH} {DELAY_LOAD[1]:5.2f}/{DELAY_LOAD_LENGTH}")


if __name__ == "__main__":
    main()
