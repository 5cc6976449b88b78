#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# alias.py -- alias rejection and readout common mode
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhitap.post import main, outputs, read_bus_common_mode  # noqa: E402
from rhitap.spectrum import ratio_db, tone  # noqa: E402

# 24 samples at 12 MS/s hold one period of 0.5 MHz and of its 11.5 MHz image.
# Four samples around the change of input are dropped.
SAMPLES = 24
BETWEEN = 4
RUNS = {"passband": 0, "alias": SAMPLES + BETWEEN}


def measure():
    table, (instants, values) = outputs("runs.txt", 2 * SAMPLES + BETWEEN)
    amplitudes, levels = {}, []
    for run, first in RUNS.items():
        amplitudes[run] = tone(values[first:first + SAMPLES], 1)
        levels.extend(read_bus_common_mode(table, instants[first:first + SAMPLES]))
    return {
        "passband_mv": amplitudes["passband"] * 1e3,
        "alias_mv": amplitudes["alias"] * 1e3,
        "rejection_db": ratio_db(amplitudes["passband"], amplitudes["alias"]),
        "out_cm_v": [min(levels), max(levels)],
    }


if __name__ == "__main__":
    main(measure)
