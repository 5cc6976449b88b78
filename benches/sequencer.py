#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sequencer.py -- destinations, SAMPLE and RTL comparison of the sequencer bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhitap.post import main, run_folder, supply  # noqa: E402
from rhitap.sequencer import check, read_timing  # noqa: E402
from rhitap.waveform import read_table  # noqa: E402


def measure():
    folder = run_folder()
    figures, windows = check(read_table(folder / "nodes.txt"), read_timing(folder / "timing.txt"), supply() / 2)
    for name, found in windows.items():
        if found:
            print(f"{name} failures in windows {' '.join(map(str, found))}")
    return figures


if __name__ == "__main__":
    main(measure)
