# ----------------------------------------------------------------------------
# test_characterise.py -- gate crossings of the model's block runs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from characterise import LEAD, PERIOD, PHASE_DELAY, crossing, deck, edge  # noqa: E402


# A gate line that rises from 0 to 1.8 V between 1 and 2 ns and falls back
# between 5 and 7 ns, sampled every 0.5 ns
TIME = np.arange(0, 10.01, 0.5) * 1e-9
LINE = np.interp(TIME, [0, 1e-9, 2e-9, 5e-9, 7e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])


def test_rising_and_falling_crossings():
    assert crossing(TIME, LINE, 0.9, 0, 10e-9, rising=True) == pytest.approx(1.5e-9)
    assert crossing(TIME, LINE, 0.9, 0, 10e-9, rising=False) == pytest.approx(6.0e-9)
    assert crossing(TIME, LINE, 0.45, 0, 10e-9, rising=False) == pytest.approx(6.5e-9)


def test_crossings_outside_the_window_are_not_found():
    assert crossing(TIME, LINE, 0.9, 3e-9, 10e-9, rising=True) is None
    assert crossing(TIME, LINE, 0.9, 0, 4e-9, rising=False) is None
    assert crossing(TIME, LINE, 2.0, 0, 10e-9, rising=True) is None


def test_first_of_two_crossings():
    twice = np.concatenate([LINE, LINE])
    time = np.concatenate([TIME, TIME + 10.5e-9])
    assert crossing(time, twice, 0.9, 0, 21e-9, rising=True) == pytest.approx(1.5e-9)
    assert crossing(time, twice, 0.9, 3e-9, 21e-9, rising=True) == pytest.approx(12.0e-9)


# ----------------------------------------------------------------------------
# Block run deck
# ----------------------------------------------------------------------------
def driver_nodes(text):
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith("xdriver "))
    words = lines[start].split()[1:]
    for line in lines[start + 1:]:
        if not line.startswith("+ "):
            break
        words += line.split()[1:]
    return words


def test_driver_takes_clk_phases_gates_and_sample():
    words = driver_nodes(deck(0, "header.spice", "netlist.spice", 1.8))
    assert words[-1] == "rhitap_driver"
    nodes = words[:-1]
    assert len(nodes) == 3 + 34 + 66 + 1
    assert nodes[:4] == ["vdd", "vss", "clk", "q_s1_0"]
    assert nodes[36:39] == ["q_lr", "s1_0", "s1_0b"]
    assert nodes[-1] == "sample"
    assert "clks" not in nodes


def test_phases_move_after_the_falling_edge():
    text = deck(0, "header.spice", "netlist.spice", 1.8)
    line = next(line for line in text.split("\n") if line.startswith("vq_s1_0 "))
    values = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    times, levels = values[0::2], values[1::2]
    # G1 steers pair 0 in window 0, presented from the falling edge before it
    assert levels[:3] == [0, 0, 1.8]
    assert times[1] == pytest.approx(edge(LEAD - 1) + PERIOD / 2 + PHASE_DELAY, abs=1e-12)
    assert edge(LEAD) - times[2] > 10e-9
