# ----------------------------------------------------------------------------
# test_spectrum.py -- tone and intermodulation measurement
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from rhitap.spectrum import intermodulation_dbc, ratio_db, tone
from rhitap.waveform import MeasurementError

COUNT = 48


def record(*tones, offset=0.0):
    index = np.arange(COUNT)
    return offset + sum(amplitude * np.sin(2 * np.pi * cycles * index / COUNT + phase) for cycles, amplitude, phase in tones)


def test_tone_amplitude_and_offset():
    samples = record((2, 0.05, 0.3), offset=0.4)
    assert tone(samples, 2) == pytest.approx(0.05, rel=1e-9)
    assert tone(samples, 3) == pytest.approx(0.0, abs=1e-12)


def test_tone_rejects_noncoherent_or_broken_records():
    with pytest.raises(MeasurementError):
        tone(record((2, 0.05, 0.0)), 2.5)
    with pytest.raises(MeasurementError):
        tone(record((2, 0.05, 0.0)), 30)
    broken = record((2, 0.05, 0.0))
    broken[5] = np.nan
    with pytest.raises(MeasurementError):
        tone(broken, 2)
    with pytest.raises(MeasurementError):
        tone([0.1, 0.2], 1)


def test_ratio_db():
    assert ratio_db(1.0, 0.01) == pytest.approx(40.0)
    assert ratio_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasurementError):
        ratio_db(1.0, 0.0)


@pytest.mark.parametrize("lower, upper", [(1e-3, 2e-4), (2e-4, 1e-3)])
def test_intermodulation_picks_worst_product(lower, upper):
    samples = record((2, 0.1, 0.0), (3, 0.08, 1.0), (1, lower, 0.2), (4, upper, 0.7))
    expected = 20 * np.log10(1e-3 / 0.08)
    assert intermodulation_dbc(samples, 2, 3) == pytest.approx(expected, abs=1e-6)
    assert intermodulation_dbc(samples, 3, 2) == pytest.approx(expected, abs=1e-6)


def test_intermodulation_needs_two_tones():
    with pytest.raises(MeasurementError):
        intermodulation_dbc(record((2, 0.1, 0.0)), 2, 2)
