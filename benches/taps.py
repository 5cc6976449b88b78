#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# taps.py -- test-mode readings to tap errors
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhitap.post import DISCARDED, main, outputs, run_folder  # noqa: E402
from rhitap.taps import kept_readings, tap_errors  # noqa: E402

# Six readings a group, one frame, read from pairs 0 to 5 in order. The deck
# counts windows from reset and times every change against the frame, so it
# keeps readings that a tester following the twelve-sample rule would drop.
# The read bus keeps about 2.5% of the previous sample, and one dropped reading
# cuts what is left of the old setting by about 40, to about 0.06% of the step.
# The first reading of a group follows the previous group at the same input
# polarity, a step of one tap, and the fourth follows the reversal, a step of
# twice the reading. Both are dropped. What remains in a kept reading then
# scales with its own group's reading, the same for every group, and every
# group keeps the same pairs (1, 2, 4 and 5), so capacitor mismatch between
# pairs cancels in the ratios.
BLOCKS = {1: "x++x--", 2: "x--x++", 3: "x++x--"}


def kept_samples():
    """(group, polarity, index) of each kept reading, counted among the measured samples."""
    kept = []
    for group, block in BLOCKS.items():
        for position, polarity in enumerate(block):
            if polarity != "x":
                kept.append((group, polarity, (group - 1) * len(block) + position))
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
    _, (_, values) = outputs("groups.txt", sum(map(len, BLOCKS.values())), skip=DISCARDED)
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
