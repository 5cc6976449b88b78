#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# im3.py -- intermodulation from 48 coherent samples
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhitap.post import main, outputs  # noqa: E402
from rhitap.spectrum import intermodulation_dbc  # noqa: E402

# 48 samples at 12 MS/s: 0.5 MHz in bin 2, 0.75 MHz in bin 3
SAMPLES = 48


def measure():
    _, (_, values) = outputs("tones.txt", SAMPLES)
    return {"im3_dbc": intermodulation_dbc(values, 2, 3)}


if __name__ == "__main__":
    main(measure)
