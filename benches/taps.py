#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# taps.py -- test-mode readings to tap errors
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhitap.post import DISCARDED, main, outputs, run_folder  # noqa: E402
from rhitap.taps import tap_errors  # noqa: E402

# Twelve readings a group. The read bus keeps about 2.5% of the previous
# sample, so each kept reading follows one of the same polarity: three are
# dropped at the start of a group, two after the reversal, and the last one
# leads into the next group.
BLOCK = ("x", "x", "x", "+", "+", "+", "x", "x", "-", "-", "-", "x")


def measure():
    _, (_, values) = outputs("groups.txt", 3 * len(BLOCK), skip=DISCARDED)
    readings, lines = {}, []
    for index, value in enumerate(values):
        group, polarity = index // len(BLOCK) + 1, BLOCK[index % len(BLOCK)]
        if polarity != "x":
            readings.setdefault(group, {}).setdefault(polarity, []).append(value)
            lines.append(f"{group} {polarity} {value:.9g}")
    (run_folder() / "readings.txt").write_text("\n".join(lines) + "\n")
    errors = tap_errors(readings)
    return {
        "tap2_ratio": errors[2][0],
        "tap3_ratio": errors[3][0],
        "tap2_error_pct": errors[2][1],
        "tap3_error_pct": errors[3][1],
    }


if __name__ == "__main__":
    main(measure)
