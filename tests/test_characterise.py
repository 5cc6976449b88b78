# ----------------------------------------------------------------------------
# test_characterise.py -- gate crossings of the model's block runs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from characterise import crossing  # noqa: E402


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
