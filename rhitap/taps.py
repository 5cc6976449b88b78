# ----------------------------------------------------------------------------
# taps.py -- test-mode readings to tap ratios and a verdict
# ----------------------------------------------------------------------------
"""Reads test-mode readings, one per line as `GROUP POLARITY VALUE` (group 1 to 3,
polarity + or -, the differential output in volts), and prints the tap ratios
and PASS or FAIL against a 1% limit. Exits 1 on FAIL and 2 on unreadable input."""

import argparse
import sys
from statistics import fmean

from .waveform import MeasurementError

IDEAL = {2: 2.0, 3: 3.0}
LIMIT_PCT = 1.0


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


def parse(lines):
    readings = {}
    for number, line in enumerate(lines, start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in ("1", "2", "3") or words[1] not in ("+", "-"):
            raise MeasurementError(f"line {number}: expected GROUP POLARITY VALUE, got {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasurementError(f"line {number}: {words[2]!r} is not a number") from None
        readings.setdefault(int(words[0]), {}).setdefault(words[1], []).append(value)
    return readings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("readings", help="file of readings, or - for standard input")
    args = parser.parse_args(argv)
    try:
        stream = sys.stdin if args.readings == "-" else open(args.readings)
        with stream:
            errors = tap_errors(parse(stream))
    except (OSError, MeasurementError) as error:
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
