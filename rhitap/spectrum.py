# ----------------------------------------------------------------------------
# spectrum.py -- tones in coherent output samples
# ----------------------------------------------------------------------------
import numpy as np

from .waveform import MeasurementError


def tone(samples, cycles):
    """Peak amplitude of the tone that makes exactly `cycles` periods in the record."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 4 or not np.all(np.isfinite(samples)):
        raise MeasurementError("a spectrum needs four or more finite samples")
    if not 0 < cycles < count / 2 or int(cycles) != cycles:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not a coherent bin")
    phase = 2 * np.pi * cycles * np.arange(count) / count
    return 2 * abs(np.dot(samples, np.exp(-1j * phase))) / count


def ratio_db(wanted, unwanted):
    if wanted <= 0 or unwanted <= 0:
        raise MeasurementError("a ratio in dB needs two positive amplitudes")
    return 20 * np.log10(wanted / unwanted)


def intermodulation_dbc(samples, first, second):
    """Worst third-order product against the weaker of two tones, in dBc."""
    if first == second:
        raise MeasurementError("two tones need two bins")
    low, high = sorted((first, second))
    products = [tone(samples, 2 * low - high), tone(samples, 2 * high - low)]
    return -ratio_db(min(tone(samples, low), tone(samples, high)), max(products))
