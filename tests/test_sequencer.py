# ----------------------------------------------------------------------------
# test_sequencer.py -- destination, SAMPLE and RTL checks of the sequencer bench
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rhitap.sequencer import GROUPS, OUTPUTS, PAIRS, Timing, check, nodes, read_timing, record
from rhitap.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TIMING = read_timing(CASES / "sequencer_timing.txt")
VDD = 1.8
STEP = 0.05e-9


def ideal(step=STEP):
    """Levels of a correct sequencer over 12 windows: each group on its own pair, SAMPLE low late in 3k + 1."""
    time = np.arange(0, TIMING.tstop + step, step)
    phase = (time - TIMING.window0) / TIMING.tclk
    window = np.floor(phase)
    phase -= window
    high = {}
    for group in GROUPS:
        pair = np.mod(window + 2 * (group - 1), 6)
        for index in PAIRS:
            high[f"v(en_s{group}_{index})"] = pair == index
        high[f"v(en_d{group})"] = np.zeros(time.size, dtype=bool)
    high["v(sample)"] = ~((window >= 0) & (np.mod(window, 3) == 1) & (phase >= 0.5))
    period = np.floor((time - TIMING.tfall) / TIMING.tclk)
    for number, name in enumerate(OUTPUTS):
        high[f"v({name})"] = np.mod(period + number, 4) < 2
        high[f"v(ref_{name})"] = high[f"v({name})"].copy()
    return time, window, phase, high


def table(time, high):
    return {"time": time, **{name: VDD * level.astype(float) for name, level in high.items()}}


def figures(time, high):
    return check(table(time, high), TIMING, VDD / 2)[0]


def test_correct_sequencer_passes():
    time, _, _, high = ideal()
    assert figures(time, high) == {"mismatch_vs": 0.0, "phase_mismatch_ns": 0.0, "destination_vs": 0.0,
                                   "destination_failures": 0, "sample_vs": 0.0, "sample_failures": 0,
                                   "sample_falls": 4, "windows": 16}


def test_destination_faults_count_one_a_slot():
    time, window, _, high = ideal()
    # group 2 also dumps in windows 4 and 7, and group 3 lands on group 1's pair in window 9
    extra = (window == 4) | (window == 7)
    high["v(en_d2)"] = high["v(en_d2)"] | extra
    moved = window == 9
    for index in PAIRS:
        high[f"v(en_s3_{index})"] = np.where(moved, high[f"v(en_s1_{index})"], high[f"v(en_s3_{index})"])
    # group 1 has no destination in window -2
    for index in PAIRS:
        high[f"v(en_s1_{index})"] &= window != -2
    found, windows = check(table(time, high), TIMING, VDD / 2)
    assert found["destination_failures"] == 4
    assert found["destination_vs"] == pytest.approx(4 * 0.2 * TIMING.tclk, rel=1e-9)
    assert windows["destination"] == [-2, 4, 7, 9]


@pytest.mark.parametrize("start, expected", [(0.75, 0), (0.65, 1)])
def test_destination_fault_counts_by_its_part_of_the_slot(start, expected):
    time, window, phase, high = ideal()
    high["v(en_d2)"] = (window == 5) & (phase >= start)
    assert figures(time, high)["destination_failures"] == expected


def test_destination_not_judged_before_the_first_edge():
    time, window, _, high = ideal()
    for index in PAIRS:
        high[f"v(en_s2_{index})"] &= window >= -3
    assert figures(time, high)["destination_failures"] == 0


def test_sample_low_early_in_its_window():
    time, window, phase, high = ideal()
    high["v(sample)"] = ~((window >= 0) & (np.mod(window, 3) == 1) & (phase < 0.5))
    # windows 1, 4, 7 and 10 fail at both points
    assert figures(time, high)["sample_failures"] == 8


def test_sample_inverted_fails_every_point():
    time, _, _, high = ideal()
    high["v(sample)"] = ~high["v(sample)"]
    # windows -3 to 11, two points each
    assert figures(time, high)["sample_failures"] == 30


@pytest.mark.parametrize("period, offset, expected", [(5, 5e-9, 4.0), (5, 0.5e-9, 1.5), (0, 5e-9, 0.0)])
def test_phase_mismatch_from_settling_and_release(period, offset, expected):
    # one output of the RTL differs for 4 ns, judged from 3 ns after the falling edge and after reset
    time, _, _, high = ideal()
    start = TIMING.tfall + period * TIMING.tclk + offset
    flipped = (time >= start) & (time < start + 4e-9)
    high["v(ref_r3)"] = high["v(ref_r3)"] != flipped
    found = figures(time, high)
    assert found["phase_mismatch_ns"] == pytest.approx(expected, abs=STEP * 1e9)
    assert found["mismatch_vs"] == pytest.approx(found["phase_mismatch_ns"] * 1e-9, rel=1e-12)


def test_record_of_the_bench_as_printed():
    # 76 windows from window 0, times as the deck prints them with ten digits
    timing = Timing(tclk=2.7777777778e-08, tfirst=2e-09, tfall=1.5888888889e-08, release=2.9777777778e-08,
                    window0=1.1311111111e-07, tstop=2.2242222222e-06)
    assert record(timing) == {"sample_falls": 25, "windows": 80}


def test_missing_node_fails():
    time, _, _, high = ideal()
    del high["v(en_d3)"]
    with pytest.raises(MeasurementError):
        figures(time, high)


def test_short_run_fails():
    time, _, _, high = ideal()
    keep = time < TIMING.tstop / 2
    with pytest.raises(MeasurementError):
        figures(time[keep], {name: level[keep] for name, level in high.items()})


@pytest.mark.parametrize("name", ["sequencer_timing_garbled.txt", "sequencer_timing_missing.txt", "no_such_file.txt"])
def test_bad_timing_fails(name):
    with pytest.raises(MeasurementError):
        read_timing(CASES / name)


def write_run(folder, time, high):
    names = ["time"] + nodes()
    columns = table(time, high)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "nodes.txt").write_text("\n".join(lines) + "\n")
    (folder / "timing.txt").write_text((CASES / "sequencer_timing.txt").read_text())


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sequencer.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_script_prints_figures(tmp_path):
    time, window, _, high = ideal(step=0.2e-9)
    high["v(en_d1)"] = window == 3
    write_run(tmp_path, time, high)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.split("\n")
    assert "destination_failures = 1" in lines
    assert "sample_failures = 0" in lines
    assert "phase_mismatch_ns = 0" in lines
    assert "destination failures in windows 3" in lines


def test_post_script_fails_without_nodes(tmp_path):
    (tmp_path / "timing.txt").write_text((CASES / "sequencer_timing.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stdout
