#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py -- input-referred noise from the .noise runs
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhitap.noise import WINDOW_GROUPS, input_noise_terms, lost_time, printed_values  # noqa: E402
from rhitap.post import main, run_folder  # noqa: E402
from rhitap.waveform import MeasurementError  # noqa: E402

WINDOW = 1 / 36e6
NOMINAL_CAPACITANCE = 2e-12

# The gain at the pair comes from the charge model of rhitap/noise.py on the
# Gm, pair and node capacitance that the deck measures at the corner, because
# a transient through the real driver and sequencer needs about 14 windows
# with reset and two input polarities, near two CPU minutes a corner at the
# alias deck's rate (design notes, section 3.14). The charge that the cells deliver from the opening of a steer gate
# to the opening of its dump gate is lost, which is the driver bench's
# bbm_start_ns plus gap_ns in ns at -20 and 85 C (design notes, section 3.11).
# The sf and fs pairs come from the driver bench at 1.62 V on the crossed
# corners sf_cold, sf_hot, fs_cold and fs_hot.
LOST_NS = {
    "tt": (0.397 + 0.828, 0.426 + 0.863),
    "ss": (0.575 + 1.444, 0.602 + 1.362),
    "ff": (0.297 + 0.551, 0.323 + 0.627),
    "sf": (0.492 + 1.463, 0.499 + 1.272),
    "fs": (0.485 + 1.103, 0.513 + 1.058),
}

NAMES = ([f"group{group}_{part}" for group in (1, 2, 3) for part in ("gm", "noise")]
         + [f"group{group}_node_{side}_ff" for group in (1, 2, 3) for side in ("p", "n")]
         + ["pair_p_ff", "pair_n_ff", "buffer_gain", "buffer_noise_v"])


def corner():
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_TEMP is not set to the corner's temperature") from None
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if not process:
        raise MeasurementError("SIGNOFF_PROCESS is not set to the corner's process")
    return process, celsius


def figures(values, process, celsius):
    """Noise terms in nV/rtHz and the two gains in dB from the printed values.

    The windows are 1/36 MHz long and lose LOST_NS each. Gm T / C is the old
    referral's gain, with the whole window and 2 pF, printed beside the gain
    at the pair for comparison.
    """
    groups = {group: (values[f"group{group}_noise"], values[f"group{group}_gm"]) for group in (1, 2, 3)}
    nodes = {group: (values[f"group{group}_node_p_ff"] * 1e-15, values[f"group{group}_node_n_ff"] * 1e-15)
             for group in (1, 2, 3)}
    pair = (values["pair_p_ff"] * 1e-15, values["pair_n_ff"] * 1e-15)
    on_time = WINDOW - lost_time(LOST_NS, process, celsius) * 1e-9
    buffer_variance = (values["buffer_noise_v"] / values["buffer_gain"]) ** 2

    terms = input_noise_terms(groups, pair, nodes, on_time, celsius + 273.15, buffer_variance)
    window_gain = sum(groups[group][1] for group in WINDOW_GROUPS) * WINDOW / NOMINAL_CAPACITANCE
    return {
        "cell_nv": terms["cell"] * 1e9,
        "buffer_nv": terms["buffer"] * 1e9,
        "ktc_nv": terms["ktc"] * 1e9,
        "input_noise_nv": terms["total"] * 1e9,
        "pair_gain_db": 20 * math.log10(terms["gain"]),
        "window_gain_db": 20 * math.log10(window_gain),
        "on_time_ns": on_time * 1e9,
    }


def measure():
    values = printed_values((run_folder() / "run.log").read_text(), NAMES)
    return figures(values, *corner())


if __name__ == "__main__":
    main(measure)
