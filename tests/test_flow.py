# ----------------------------------------------------------------------------
# test_flow.py -- figures of the routed sequencer
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from rhitap.flow import DRC_REPORT, FIGURES_REPORT, figures, main, parse_figures, route_violations
from rhitap.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def reports(folder, drc="flow_drc_three.rpt", found="flow_figures.rpt"):
    """A reports folder holding the two named cases."""
    shutil.copy(CASES / drc, folder / DRC_REPORT)
    shutil.copy(CASES / found, folder / FIGURES_REPORT)
    return folder


def figures_text(setup_slow, setup_fast, hold_slow, hold_fast, antenna=0):
    return (f"antenna_nets {antenna}\n"
            f"setup slow {setup_slow}\nhold slow {hold_slow}\n"
            f"setup fast {setup_fast}\nhold fast {hold_fast}\n")


# ----------------------------------------------------------------------------
# Known reports
# ----------------------------------------------------------------------------
def test_known_reports(tmp_path):
    found = figures(reports(tmp_path))
    assert found["violations"] == 3
    assert found["setup_slack_ns"] == pytest.approx(22.3261)
    assert found["hold_slack_ns"] == pytest.approx(0.1167)


def test_command_prints_figures(tmp_path, capsys):
    assert main([str(reports(tmp_path))]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert "violations = 3" in lines
    assert "setup_slack_ns = 22.3261" in lines
    assert "hold_slack_ns = 0.1167" in lines


def test_clean_route_has_an_empty_report():
    assert route_violations("") == 0


def test_antenna_nets_add_to_route_violations(tmp_path):
    reports(tmp_path)
    (tmp_path / FIGURES_REPORT).write_text(figures_text(5.0, 6.0, 0.2, 0.3, antenna=2))
    assert figures(tmp_path)["violations"] == 5


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("slow, fast", [(-0.4, 2.5), (2.5, -0.4)])
def test_worst_setup_in_either_corner(tmp_path, slow, fast):
    reports(tmp_path)
    (tmp_path / FIGURES_REPORT).write_text(figures_text(slow, fast, 0.2, 0.3))
    found = figures(tmp_path)
    assert found["setup_slack_ns"] == -0.4
    assert found["hold_slack_ns"] == 0.2


@pytest.mark.parametrize("slow, fast", [(-0.05, 0.7), (0.7, -0.05)])
def test_worst_hold_in_either_corner(tmp_path, slow, fast):
    reports(tmp_path)
    (tmp_path / FIGURES_REPORT).write_text(figures_text(9.0, 12.0, slow, fast))
    found = figures(tmp_path)
    assert found["hold_slack_ns"] == -0.05
    assert found["setup_slack_ns"] == 9.0


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------
def test_missing_drc_report_fails(tmp_path, capsys):
    reports(tmp_path)
    (tmp_path / DRC_REPORT).unlink()
    assert main([str(tmp_path)]) == 1
    assert "violations =" not in capsys.readouterr().out


def test_missing_figures_report_fails(tmp_path):
    reports(tmp_path)
    (tmp_path / FIGURES_REPORT).unlink()
    with pytest.raises(MeasurementError):
        figures(tmp_path)


def test_garbled_drc_report_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures(reports(tmp_path, drc="flow_drc_garbled.rpt"))


@pytest.mark.parametrize("case", ["flow_figures_garbled.rpt", "flow_figures_no_hold.rpt"])
def test_garbled_figures_report_fails(tmp_path, case):
    assert main([str(reports(tmp_path, found=case))]) == 1


@pytest.mark.parametrize("text", [
    figures_text(5.0, 6.0, 0.2, "1e+30"),
    figures_text(5.0, 6.0, 0.2, 0.3) + "hold fast 0.4\n",
    figures_text(5.0, 6.0, 0.2, 0.3).replace("antenna_nets 0\n", ""),
    figures_text(5.0, 6.0, 0.2, 0.3) + "setup typical 4.0\n",
])
def test_unconstrained_repeated_or_unknown_lines_fail(text):
    with pytest.raises(MeasurementError):
        parse_figures(text)
