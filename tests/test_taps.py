# ----------------------------------------------------------------------------
# test_taps.py -- tap-ratio procedure
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from rhitap.taps import main, parse, tap_errors
from rhitap.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def readings(gains, offset=0.003):
    return {group: {"+": [offset + gain, offset + gain], "-": [offset - gain]} for group, gain in gains.items()}


def test_ideal_taps_with_offset():
    errors = tap_errors(readings({1: 0.025, 2: 0.05, 3: 0.075}))
    assert errors[2] == pytest.approx((2.0, 0.0))
    assert errors[3][0] == pytest.approx(3.0)
    assert errors[3][1] == pytest.approx(0.0, abs=1e-9)


def test_known_errors_both_signs():
    errors = tap_errors(readings({1: 0.025, 2: 0.0505, 3: 0.07425}))
    assert errors[2][1] == pytest.approx(1.0)
    assert errors[3][1] == pytest.approx(1.0)


def test_swapped_polarity_of_one_group_fails():
    bad = readings({1: 0.025, 2: 0.05, 3: 0.075})
    bad[3]["+"], bad[3]["-"] = bad[3]["-"], bad[3]["+"]
    assert tap_errors(bad)[3][1] == pytest.approx(200.0)


def test_missing_polarity_fails():
    bad = readings({1: 0.025, 2: 0.05, 3: 0.075})
    del bad[2]["-"]
    with pytest.raises(MeasurementError):
        tap_errors(bad)


def test_command_verdicts(capsys):
    assert main([str(CASES / "taps_pass.txt")]) == 0
    assert capsys.readouterr().out.strip().endswith("PASS")
    assert main([str(CASES / "taps_fail.txt")]) == 1
    assert capsys.readouterr().out.strip().endswith("FAIL")
    assert main([str(CASES / "taps_garbled.txt")]) == 2
    assert main([str(CASES / "no_such_file.txt")]) == 2


def test_parse_refuses_a_fourth_group():
    with pytest.raises(MeasurementError):
        parse(["4 + 0.1"])
