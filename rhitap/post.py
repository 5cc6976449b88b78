# ----------------------------------------------------------------------------
# post.py -- common steps of the bench post scripts
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from .waveform import MeasurementError, column, output_samples, read_table, sample

# SAMPLE pulses after reset that read incomplete pairs
DISCARDED = 2


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise MeasurementError("SIGNOFF_DIR does not name the run folder")
    return Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD is not set to the corner's supply") from None


def outputs(name, count, skip=DISCARDED):
    """Differential ADC-side samples of one wrdata file of the run folder."""
    table = read_table(run_folder() / name)
    return table, output_samples(table, supply() / 2, skip, count)


def read_bus_common_mode(table, instants):
    return (sample(column(table, "time"), column(table, "v(xdut.rdp)"), instants)
            + sample(column(table, "time"), column(table, "v(xdut.rdn)"), instants)) / 2


def report(figures):
    """Print `name = value` lines. A list prints one line a value, and each is judged."""
    for name, values in figures.items():
        for value in values if isinstance(values, (list, tuple)) else [values]:
            print(f"{name} = {value:.6g}")


def main(measure):
    """Run a post script's measure and turn a failed measurement into a non-zero exit."""
    try:
        report(measure())
    except MeasurementError as error:
        print(f"error: {error}")
        sys.exit(1)
