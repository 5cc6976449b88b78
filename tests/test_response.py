# ----------------------------------------------------------------------------
# test_response.py -- ideal response and the model's departure from it
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from rhitap.response import amplitudes, departure, folded, ideal, sweep_tones
from rhitap.waveform import MeasurementError


def test_ideal_response():
    assert ideal(0.0) == pytest.approx(1.0)
    assert ideal(12e6) == pytest.approx(0.0, abs=1e-12)
    assert ideal(24e6) == pytest.approx(0.0, abs=1e-12)
    # 51.5 dB from the taps, 53.0 dB with the window's sinc
    assert 20 * np.log10(ideal(0.5e6) / ideal(11.5e6)) == pytest.approx(53.0, abs=0.1)


def test_folding_and_sweep_bins():
    assert folded(11.5e6) == pytest.approx(0.5e6)
    assert folded(23.5e6) == pytest.approx(0.5e6)
    assert folded(12.25e6) == pytest.approx(0.25e6)
    tones = sweep_tones(48, 3)
    assert tones.size == 23 * 7 and tones.max() == pytest.approx(41.75e6)
    assert np.allclose(folded(tones) / 0.25e6, np.round(folded(tones) / 0.25e6))
    with pytest.raises(MeasurementError):
        sweep_tones(7, 1)


def test_amplitudes_at_the_folded_bin():
    index = np.arange(48)
    records = [0.3 * np.cos(2 * np.pi * 2 * index / 48 + 0.2), 0.01 * np.sin(2 * np.pi * 22 * index / 48)]
    found = amplitudes(records, [11.5e6, 6.5e6], 48)
    assert found == pytest.approx([0.3, 0.01], abs=1e-12)
    with pytest.raises(MeasurementError):
        amplitudes(records, [11.6e6, 6.5e6], 48)
    with pytest.raises(MeasurementError):
        amplitudes(records[:1], [11.5e6, 6.5e6], 48)
    with pytest.raises(MeasurementError):
        amplitudes([records[0][:40]], [11.5e6], 48)


def test_departure_of_a_scaled_ideal_is_zero():
    tones = sweep_tones(48, 3)
    table, worst = departure(tones, 4.2 * ideal(tones))
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert table.shape == (tones.size, 4)


@pytest.mark.parametrize("first, second", [(2.0, 0.5), (0.5, 2.0)])
def test_departure_picks_the_largest_either_way(first, second):
    tones = np.array([0.25e6, 1e6, 2e6, 3e6])
    gains = ideal(tones) * np.array([1.0, first, 1.0, second ** 0.5])
    _, worst = departure(tones, gains)
    expected = 20 * np.log10(first) if abs(np.log(first)) > abs(np.log(second ** 0.5)) else 10 * np.log10(second)
    assert worst == pytest.approx(expected, abs=1e-9)


def test_departure_ignores_the_stopband_floor():
    tones = np.array([0.25e6, 2e6, 11.9e6])
    gains = ideal(tones) * np.array([1.0, 1.1, 100.0])
    _, worst = departure(tones, gains, floor_db=40.0)
    assert worst == pytest.approx(20 * np.log10(1.1), abs=1e-9)


def test_departure_in_a_band():
    tones = np.array([0.25e6, 2e6, 5e6, 8e6])
    gains = ideal(tones) * np.array([1.0, 0.9, 1.0, 0.5])
    _, worst = departure(tones, gains, highest=6e6)
    assert worst == pytest.approx(20 * np.log10(0.9), abs=1e-9)
    _, worst = departure(tones, gains)
    assert worst == pytest.approx(20 * np.log10(0.5), abs=1e-9)
    with pytest.raises(MeasurementError):
        departure(tones, gains, highest=0.1e6)


def test_departure_rejects_bad_gains():
    with pytest.raises(MeasurementError):
        departure([1e6, 2e6], [1.0, -1.0])
    with pytest.raises(MeasurementError):
        departure([1e6, 2e6], [1.0])
    with pytest.raises(MeasurementError):
        departure([1e6, 2e6], [1.0, np.nan])
