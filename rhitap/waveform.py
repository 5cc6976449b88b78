# ----------------------------------------------------------------------------
# waveform.py -- ngspice wrdata tables and output samples
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasurementError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path}:{number}: {len(values)} values for {len(names)} columns, or not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"no vector {name} (there are {', '.join(table)})") from None


def _crossing_times(time, signal, threshold, index):
    start, stop = signal[index], signal[index + 1]
    return time[index] + (threshold - start) / (stop - start) * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    """Times at which signal falls through threshold, by linear interpolation."""
    above = signal > threshold
    return _crossing_times(time, signal, threshold, np.nonzero(above[:-1] & ~above[1:])[0])


def crossings(time, signal, threshold):
    """Times at which signal crosses threshold either way, by linear interpolation."""
    above = signal > threshold
    return _crossing_times(time, signal, threshold, np.nonzero(above[:-1] != above[1:])[0])


def sample(time, signal, instants):
    """Values of signal at the given instants, by linear interpolation."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, signal)


def output_samples(table, threshold, skip, count, positive="v(outp)", negative="v(outn)", strobe="v(sample)"):
    """Differential output at the falling edges of SAMPLE, after skipping the first ones."""
    time = column(table, "time")
    edges = falling_edges(time, column(table, strobe), threshold)
    if len(edges) < skip + count:
        raise MeasurementError(f"{len(edges)} falling edges of {strobe}, {skip + count} needed")
    chosen = edges[skip:skip + count]
    values = sample(time, column(table, positive), chosen) - sample(time, column(table, negative), chosen)
    return chosen, values
