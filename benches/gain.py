#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain.py -- conversion gain from the passband run
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhitap.post import main, outputs  # noqa: E402
from rhitap.spectrum import ratio_db, tone  # noqa: E402
from rhitap.waveform import column, sample  # noqa: E402

SAMPLES = 24


def measure():
    table, (instants, values) = outputs("passband.txt", SAMPLES)
    time = column(table, "time")
    inputs = sample(time, column(table, "v(inp_s)"), instants) - sample(time, column(table, "v(inn_s)"), instants)
    return {"gain_db": ratio_db(tone(values, 1), tone(inputs, 1))}


if __name__ == "__main__":
    main(measure)
