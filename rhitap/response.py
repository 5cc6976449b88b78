# ----------------------------------------------------------------------------
# response.py -- ideal response and the model's departure from it
# ----------------------------------------------------------------------------
import numpy as np

from .spectrum import tone
from .waveform import MeasurementError

CLOCK = 36e6
OUTPUT_RATE = CLOCK / 3
WINDOW = 1 / CLOCK


def ideal(frequency):
    """(1 + z^-1 + z^-2)^2 at 36 MS/s with the sinc of one window, 1 at DC."""
    frequency = np.asarray(frequency, dtype=float)
    z = np.exp(-2j * np.pi * frequency / CLOCK)
    return np.abs((1 + z + z ** 2) ** 2) / 9 * np.abs(np.sinc(frequency * WINDOW))


def folded(frequency):
    """Frequency at which an input lands after decimation to 12 MS/s."""
    frequency = np.asarray(frequency, dtype=float)
    return np.abs(frequency - OUTPUT_RATE * np.round(frequency / OUTPUT_RATE))


def sweep_tones(count, harmonics):
    """Input frequencies that land on bins 1 to count/2 - 1 of a record of count samples."""
    if count < 8 or count % 2:
        raise MeasurementError("a sweep needs an even record of eight or more samples")
    spacing = OUTPUT_RATE / count
    bins = np.arange(1, count // 2)
    tones = [bins * spacing]
    for harmonic in range(1, harmonics + 1):
        tones += [harmonic * OUTPUT_RATE - bins * spacing, harmonic * OUTPUT_RATE + bins * spacing]
    return np.sort(np.concatenate(tones))


def amplitudes(records, frequencies, count):
    """Peak output amplitude of each record at the bin its input folds onto."""
    if len(records) != len(frequencies):
        raise MeasurementError(f"{len(records)} records for {len(frequencies)} tones")
    spacing = OUTPUT_RATE / count
    result = []
    for record, frequency in zip(records, frequencies):
        cycles = folded(frequency) / spacing
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasurementError(f"{frequency:.6g} Hz does not fold onto a bin of {count} samples")
        if len(record) != count:
            raise MeasurementError(f"{len(record)} samples at {frequency:.6g} Hz, {count} expected")
        result.append(tone(record, int(round(cycles))))
    return np.array(result)


def departure(frequencies, gains, floor_db=40.0, highest=np.inf):
    """Model response against the ideal, both taken to 0 dB at the lowest frequency.

    Returns the table (frequency, model dB, ideal dB, departure dB) and the
    largest departure at or below highest where the ideal lies within
    floor_db of its peak.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.size < 2 or frequencies.size != gains.size or np.any(gains <= 0) \
            or not np.all(np.isfinite(gains)):
        raise MeasurementError("a response needs two or more positive gains, one a frequency")
    order = np.argsort(frequencies)
    frequencies, gains = frequencies[order], gains[order]
    reference = ideal(frequencies)
    model_db = 20 * np.log10(gains / gains[0])
    ideal_db = 20 * np.log10(reference / reference[0])
    difference = model_db - ideal_db
    inside = (ideal_db >= ideal_db.max() - floor_db) & (frequencies <= highest)
    if not np.any(inside):
        raise MeasurementError("no tone lies in the band of the departure")
    table = np.column_stack([frequencies, model_db, ideal_db, difference])
    worst = difference[inside][np.argmax(np.abs(difference[inside]))]
    return table, float(worst)
