# ----------------------------------------------------------------------------
# test_taps.py -- tap-ratio procedure
# ----------------------------------------------------------------------------
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from rhitap.taps import DISCARD, kept_readings, main, parse, tap_errors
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


def test_stale_samples_kept_fail(capsys):
    assert main(["--frame-timed", "--discard", "0", str(CASES / "taps_pass.txt")]) == 1


# ----------------------------------------------------------------------------
# Script from another folder
# ----------------------------------------------------------------------------
SCRIPT = Path(__file__).resolve().parent.parent / "bin" / "rhitap-taps"


def run_script(*arguments, prelude=""):
    code = (f"import runpy, sys\n{prelude}\n"
            f"sys.argv = ['rhitap-taps', *{list(arguments)!r}]\n"
            f"runpy.run_path({str(SCRIPT)!r}, run_name='__main__')\n")
    return subprocess.run([sys.executable, "-c", code], cwd=tempfile.gettempdir(),
                          capture_output=True, text=True, check=False)


@pytest.mark.parametrize("case, status, verdict", [("taps_pass.txt", 0, "PASS"),
                                                   ("taps_fail.txt", 1, "FAIL"),
                                                   ("taps_garbled.txt", 2, "")])
def test_script_exit_codes(case, status, verdict):
    result = run_script(str(CASES / case))
    assert result.returncode == status
    assert result.stdout.strip().endswith(verdict)


def test_script_missing_module():
    result = run_script(str(CASES / "taps_pass.txt"), prelude="sys.modules['statistics'] = None")
    assert result.returncode == 2
    assert "statistics" in result.stderr


def test_script_missing_argument():
    assert run_script().returncode == 2


# ----------------------------------------------------------------------------
# Discard rule
# ----------------------------------------------------------------------------
def stream(gains, stale=2, kept=4, offset=0.003):
    """Samples as a tester takes them, from reset through every group and polarity.

    The first `stale` samples after each change still read the previous setting,
    and the rest up to DISCARD are settling values, so only the rule's own count
    gives clean ratios.
    """
    samples, previous = [], 0.5
    for group in (1, 2, 3):
        for sign in (1, -1):
            polarity = "+" if sign > 0 else "-"
            clean = offset + sign * gains[group]
            samples += [(group, polarity, previous)] * stale
            samples += [(group, polarity, clean * 1.01)] * (DISCARD - stale)
            samples += [(group, polarity, clean)] * kept
            previous = clean
    return samples


def test_twelve_discards_give_clean_taps():
    errors = tap_errors(kept_readings(stream({1: 0.025, 2: 0.0505, 3: 0.075})))
    assert errors[2][1] == pytest.approx(1.0)
    assert errors[3][1] == pytest.approx(0.0, abs=1e-9)


def test_thirteenth_sample_is_kept():
    samples = stream({1: 0.025, 2: 0.05, 3: 0.075}, kept=1)
    readings = kept_readings(samples)
    assert [len(readings[group][polarity]) for group in (1, 2, 3) for polarity in "+-"] == [1] * 6
    assert readings[3]["-"] == [pytest.approx(0.003 - 0.075)]


def test_stale_readings_move_taps_when_too_few_are_discarded():
    samples = stream({1: 0.025, 2: 0.05, 3: 0.075}, stale=3)
    errors = tap_errors(kept_readings(samples, discard=2, frame_timed=True))
    assert errors[3][1] > 10


def test_fewer_discards_need_frame_timing():
    with pytest.raises(MeasurementError):
        kept_readings(stream({1: 0.025, 2: 0.05, 3: 0.075}), discard=DISCARD - 1)
    with pytest.raises(MeasurementError):
        kept_readings([], discard=-1, frame_timed=True)


def test_reset_restarts_the_count():
    samples = stream({1: 0.025, 2: 0.05, 3: 0.075})
    garbage = [(3, "-", 9.0)] * DISCARD
    readings = kept_readings(samples[:-1] + [None] + garbage + samples[-1:])
    assert readings[3]["-"] == [pytest.approx(0.003 - 0.075)] * 4


def test_command_refuses_short_discard(tmp_path):
    path = tmp_path / "readings.txt"
    lines = [f"{group} {polarity} {value}" for group, polarity, value in stream({1: 0.025, 2: 0.05, 3: 0.075}, stale=3)]
    path.write_text("\n".join(lines[:40] + ["reset"] + lines[40:]) + "\n")
    assert main([str(path)]) == 2
    path.write_text("\n".join(lines) + "\n")
    assert main([str(path)]) == 0
    assert main(["--discard", "2", str(path)]) == 2
    assert main(["--frame-timed", "--discard", "2", str(path)]) == 1


def test_parse_refuses_a_fourth_group():
    with pytest.raises(MeasurementError):
        parse(["4 + 0.1"])


def test_parse_keeps_order_and_resets():
    assert parse(["2 - -0.05", "reset", "1 + 0.025 # note"]) == [(2, "-", -0.05), None, (1, "+", 0.025)]
