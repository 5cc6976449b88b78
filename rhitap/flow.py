# ----------------------------------------------------------------------------
# flow.py -- routing, antenna and slack figures of the routed sequencer
# ----------------------------------------------------------------------------
"""Prints the figures of the sequencer's layout from the reports folder of an
OpenROAD flow run: the detailed router's DRC report (5_route_drc.rpt) and the
figures that flow/final_report.tcl writes after extraction
(6_sequencer_figures.rpt). Exits 1 when a report is missing or can't be read."""

import argparse
import math
import sys
from pathlib import Path

from .waveform import MeasurementError

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

DRC_REPORT     = "5_route_drc.rpt"
FIGURES_REPORT = "6_sequencer_figures.rpt"

# OpenSTA gives about 1e30 where no path is constrained
LARGEST_SLACK_NS = 1e3


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return path.read_text()


def route_violations(text):
    """Number of violations in a detailed router DRC report, three lines each."""
    lines = [line for line in text.split("\n") if line.strip()]
    if len(lines) % 3:
        raise MeasurementError(f"DRC report: {len(lines)} lines, not three a violation")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if (not kind.startswith("violation type:") or not sources.strip().startswith("srcs:")
                or not box.strip().startswith("bbox =")):
            raise MeasurementError(f"DRC report: violation {start // 3 + 1} is not type, srcs and bbox")
    return len(lines) // 3


def parse_figures(text):
    """(antenna nets, {(check, corner): slack in ns}) of a final figures report."""
    antenna = None
    slack = {}
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "antenna_nets" and len(words) == 2 and antenna is None:
                antenna = int(words[1])
                if antenna < 0:
                    raise ValueError
                continue
            if words[0] in CHECKS and len(words) == 3 and words[1] in CORNERS:
                key = (words[0], words[1])
                value = float(words[2])
                if key in slack or not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
                    raise ValueError
                slack[key] = value
                continue
        except ValueError:
            pass
        raise MeasurementError(f"figures report line {number}: can't read '{line.strip()}'")
    if antenna is None:
        raise MeasurementError("figures report: no antenna count")
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slack]
    if missing:
        raise MeasurementError(f"figures report: no slack for {', '.join(missing)}")
    return antenna, slack


def figures(reports):
    """Violations and the worst setup and hold slack over the corners."""
    reports = Path(reports)
    route = route_violations(read(reports / DRC_REPORT))
    antenna, slack = parse_figures(read(reports / FIGURES_REPORT))
    worst = {check: min(slack[check, corner] for corner in CORNERS) for check in CHECKS}
    detail = "; ".join(f"{check} " + ", ".join(f"{corner} {slack[check, corner]:.3f}" for corner in CORNERS)
                       for check in CHECKS)
    print(f"route violations {route}, antenna nets {antenna}; slack in ns: {detail}")
    return {
        "violations": route + antenna,
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", type=Path, help="reports folder of the flow run")
    args = parser.parse_args(argv)
    try:
        found = figures(args.reports)
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
