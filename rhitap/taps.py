# ----------------------------------------------------------------------------
# taps.py -- test-mode readings to tap ratios and a verdict
# ----------------------------------------------------------------------------
"""Turns test-mode readings into tap ratios and PASS or FAIL against a 1% limit.

The readings file holds the samples in the order they were taken, one per line
as `GROUP POLARITY VALUE`: the TEST_SEL group (1 to 3) and input polarity (+ or
-) applied while the sample was taken, and the differential output in volts.
The file starts at reset or at the assertion of TEST_EN, and a line `reset`
marks a later reset or return to test mode. Exits 0 on PASS, 1 on FAIL and 2
on any error, input that can't be read or a missing module among them.

A pair is sampled about eight windows after it starts, no output marks n = 0,
and the read bus keeps about 2.5% of the previous sample. The twelve samples
(two frames) that follow reset, a change of TEST_EN or TEST_SEL, or a reversal
of the input are therefore discarded. A caller that times its changes against
the frame, counting clocks from reset, can discard fewer with --discard and
--frame-timed, and must then say which samples it keeps.
"""

import argparse
import sys
from statistics import fmean

from .errors import MeasurementError

IDEAL = {2: 2.0, 3: 3.0}
LIMIT_PCT = 1.0
DISCARD = 12


def tap_gains(readings):
    """One window's output of each group, with the offset removed by the reversed input."""
    gains = {}
    for group in (1, 2, 3):
        polarities = readings.get(group, {})
        if not polarities.get("+") or not polarities.get("-"):
            raise MeasurementError(f"group {group} needs readings at both input polarities")
        gains[group] = (fmean(polarities["+"]) - fmean(polarities["-"])) / 2
    if gains[1] == 0:
        raise MeasurementError("group 1 reads no signal, so no ratio can be formed")
    return gains


def tap_errors(readings):
    """{tap: (ratio, error in percent)} of taps 2 and 3 against tap 1."""
    gains = tap_gains(readings)
    found = {}
    for tap, ideal in IDEAL.items():
        ratio = gains[tap] / gains[1]
        found[tap] = (ratio, abs(ratio / ideal - 1) * 100)
    return found


def kept_readings(samples, discard=DISCARD, frame_timed=False):
    """Readings by group and polarity, without the samples that follow each change.

    samples is the sequence of (group, polarity, value) in the order taken, with
    None for a reset. Fewer than twelve discards are refused unless the caller
    states that its changes are timed against the frame.
    """
    if discard < 0:
        raise MeasurementError("the discard count can't be negative")
    if discard < DISCARD and not frame_timed:
        raise MeasurementError(f"{discard} discarded samples after a change, {DISCARD} needed "
                               "unless the changes are timed against the frame")
    readings, setting, remaining = {}, None, discard
    for sample in samples:
        if sample is None:
            setting, remaining = None, discard
            continue
        group, polarity, value = sample
        if setting is not None and (group, polarity) != setting:
            remaining = discard
        setting = (group, polarity)
        if remaining:
            remaining -= 1
            continue
        readings.setdefault(group, {}).setdefault(polarity, []).append(value)
    return readings


def parse(lines):
    """Samples of a readings file, in order, with None for each reset line."""
    samples = []
    for number, line in enumerate(lines, start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words == ["reset"]:
            samples.append(None)
            continue
        if len(words) != 3 or words[0] not in ("1", "2", "3") or words[1] not in ("+", "-"):
            raise MeasurementError(f"line {number}: expected GROUP POLARITY VALUE, got {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasurementError(f"line {number}: {words[2]!r} is not a number") from None
        samples.append((int(words[0]), words[1], value))
    return samples


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rhitap-taps", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("readings", help="file of readings, or - for standard input")
    parser.add_argument("--discard", type=int, default=DISCARD,
                        help=f"samples dropped after reset and after each change (default {DISCARD})")
    parser.add_argument("--frame-timed", action="store_true",
                        help="the changes are timed against the frame, so fewer discards are allowed")
    args = parser.parse_args(argv)
    try:
        stream = sys.stdin if args.readings == "-" else open(args.readings)
        with stream:
            samples = parse(stream)
        errors = tap_errors(kept_readings(samples, args.discard, args.frame_timed))
    except (OSError, ValueError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for tap, (ratio, error) in errors.items():
        print(f"tap{tap}_ratio = {ratio:.5f}")
        print(f"tap{tap}_error_pct = {error:.4f}")
    passed = all(error <= LIMIT_PCT for _, error in errors.values())
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
