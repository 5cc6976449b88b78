#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py -- input-referred noise from the .noise runs
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhitap.noise import input_noise_density  # noqa: E402
from rhitap.post import main, run_folder  # noqa: E402
from rhitap.waveform import MeasurementError  # noqa: E402

WINDOW = 1 / 36e6
CAPACITANCE = 2e-12
NAMES = [f"group{group}_{part}" for group in (1, 2, 3) for part in ("gm", "noise")] + ["buffer_gain", "buffer_noise_v"]


def printed(text):
    """The last value printed under each name the combination needs."""
    found = {}
    for name in NAMES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if not values:
            raise MeasurementError(f"run.log has no line '{name} = number'")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise MeasurementError(f"{name} = {values[-1]} is not a number") from None
    return found


def measure():
    values = printed((run_folder() / "run.log").read_text())
    try:
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_TEMP is not set to the corner's temperature") from None
    groups = {group: (values[f"group{group}_noise"], values[f"group{group}_gm"]) for group in (1, 2, 3)}
    buffer_variance = (values["buffer_noise_v"] / values["buffer_gain"]) ** 2
    density = input_noise_density(groups, WINDOW, CAPACITANCE, kelvin, buffer_variance)
    return {"input_noise_nv": density * 1e9}


if __name__ == "__main__":
    main(measure)
