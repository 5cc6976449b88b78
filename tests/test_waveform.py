# ----------------------------------------------------------------------------
# test_waveform.py -- wrdata reading and sampling at SAMPLE
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from rhitap.waveform import MeasurementError, falling_edges, output_samples, read_table

CASES = Path(__file__).parent / "cases"


def strobe_table(period=10.0, count=6):
    time = np.linspace(0, period * count, 6001)
    strobe = np.where((time % period) < period / 2, 1.8, 0.0)
    return {"time": time, "v(sample)": strobe, "v(outp)": 0.5 + 0.01 * time, "v(outn)": 0.5 - 0.01 * time}


def test_falling_edges_only():
    table = strobe_table()
    edges = falling_edges(table["time"], table["v(sample)"], 0.9)
    assert np.allclose(edges, [5, 15, 25, 35, 45, 55], atol=0.02)


def test_output_samples_at_falling_edges():
    instants, values = output_samples(strobe_table(), 0.9, skip=2, count=3)
    assert np.allclose(instants, [25, 35, 45], atol=0.02)
    assert np.allclose(values, 0.02 * instants)


def test_too_few_edges_fails():
    with pytest.raises(MeasurementError):
        output_samples(strobe_table(), 0.9, skip=4, count=3)


def test_read_table(tmp_path):
    table = read_table(CASES / "wrdata_good.txt")
    assert list(table) == ["time", "v(sample)", "v(outp)"]
    assert table["v(outp)"][1] == pytest.approx(0.61)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_no_header.txt", "no_such_file.txt"])
def test_read_table_refuses_bad_files(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name)
