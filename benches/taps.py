#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# taps.py -- test-mode readings to tap errors
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhitap.post import DISCARDED, main, outputs, run_folder  # noqa: E402
from rhitap.taps import kept_readings, tap_errors  # noqa: E402

# Twelve readings a group, two frames. The deck counts windows from reset and
# times every change against the frame, so it keeps readings that a tester
# following the twelve-sample rule would drop. TEST_SEL moves four windows
# before the frame that takes it, and the input is reversed between readings
# 6 and 7 of a block. The read bus keeps about 2.5% of the previous sample, so
# each dropped reading cuts what is left of the old setting by about 40. Three
# are dropped at the start of a block and two after the reversal, which leaves
# under 0.002% in a kept reading. The last reading of a block is dropped
# because in the G2 block its window straddles the set-back of the input.
BLOCK = ("x", "x", "x", "+", "+", "+", "x", "x", "-", "-", "-", "x")


def kept_samples():
    """(group, polarity, index) of each kept reading, counted among the measured samples."""
    kept = []
    for index in range(3 * len(BLOCK)):
        group, polarity = index // len(BLOCK) + 1, BLOCK[index % len(BLOCK)]
        if polarity != "x":
            kept.append((group, polarity, index))
    return kept


def describe(kept):
    """One line naming the kept SAMPLE falls, counted from 1 after reset."""
    parts = []
    for group in (1, 2, 3):
        for polarity in ("+", "-"):
            falls = [DISCARDED + index + 1 for found, sign, index in kept if (found, sign) == (group, polarity)]
            parts.append(f"G{group} {polarity} {' '.join(map(str, falls))}")
    return "kept SAMPLE falls after reset (frame-timed): " + ", ".join(parts)


def measure():
    _, (_, values) = outputs("groups.txt", 3 * len(BLOCK), skip=DISCARDED)
    kept = kept_samples()
    print(describe(kept))
    samples = [(group, polarity, values[index]) for group, polarity, index in kept]
    lines = [f"{group} {polarity} {value:.9g}" for group, polarity, value in samples]
    (run_folder() / "readings.txt").write_text("\n".join(lines) + "\n")
    errors = tap_errors(kept_readings(samples, discard=0, frame_timed=True))
    return {
        "tap2_ratio": errors[2][0],
        "tap3_ratio": errors[3][0],
        "tap2_error_pct": errors[2][1],
        "tap3_error_pct": errors[3][1],
    }


if __name__ == "__main__":
    main(measure)
