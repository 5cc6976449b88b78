#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain.py -- conversion gain from the passband run
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhitap.post import main, outputs  # noqa: E402
from rhitap.spectrum import ratio_db, tone  # noqa: E402

SAMPLES = 24
AMPLITUDE = 25e-3


def measure():
    _, (_, values) = outputs("passband.txt", SAMPLES)
    return {"gain_db": ratio_db(tone(values, 1), AMPLITUDE)}


if __name__ == "__main__":
    main(measure)
