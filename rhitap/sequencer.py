# ----------------------------------------------------------------------------
# sequencer.py -- destination, SAMPLE and RTL checks of the sequencer bench
# ----------------------------------------------------------------------------
"""Failure counts of the sequencer bench from the node voltages that it writes.

The deck writes the switch gate lines, SAMPLE, the sequencer's outputs and
those of the RTL reference at every accepted time point, and the timing of its
sources. Between two points a node is taken as linear, as ngspice interpolates
it, and its logic level is the node against half the supply. The time axis is
cut at every threshold crossing and at every edge of the check slots, so that
each level is constant on each piece, and the checks are integrated exactly
over the pieces. A failure that lasts a whole slot of 0.2 window counts 1.

- Destinations: from the first clock edge on, in the slot from 0.6 to 0.8 of
  each window of the switches, each group G has exactly one of EN_SG_0 to
  EN_SG_5 and EN_DG high, and no pair has more than one group. Each group
  with k destinations adds |k - 1|, and each pair with more than one group
  adds 1.
- SAMPLE: from window -3 on, SAMPLE is low at 0.75 of windows 3k + 1 (k >= 0)
  and high at 0.25 of every window and at 0.75 of the others, each judged over
  a slot of 0.2 window around that point.
- RTL: from the release of reset, over the part of each clock period that
  starts 3 ns after the falling edge, every differing output of the kit-cell
  sequencer and the RTL adds its duration to the phase mismatch.
"""

from dataclasses import dataclass
import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .waveform import column, crossings

GROUPS = (1, 2, 3)
PAIRS = range(6)
OUTPUTS = ([f"s{group}_{pair}" for group in GROUPS for pair in PAIRS] + [f"d{group}" for group in GROUPS]
           + [f"r{pair}" for pair in PAIRS] + [f"cl{pair}" for pair in PAIRS] + ["lr"])
SLOT = 0.2
DESTINATION_SLOT = (0.6, 0.8)
SAMPLE_POINTS = (0.25, 0.75)
SETTLE = 3e-9
# names of the deck's timing, written as `t_NAME = value`
TIMING = ("tclk", "tfirst", "tfall", "release", "window0", "tstop")


@dataclass(frozen=True)
class Timing:
    """Times of the bench's sources, in seconds."""
    tclk: float
    tfirst: float
    tfall: float
    release: float
    window0: float
    tstop: float


def destination_nodes(group):
    return [f"v(en_s{group}_{pair})" for pair in PAIRS] + [f"v(en_d{group})"]


def nodes():
    """Vectors that the checks read, as the deck names them."""
    names = ["v(sample)"] + [name for group in GROUPS for name in destination_nodes(group)]
    return names + [f"v({name})" for name in OUTPUTS] + [f"v(ref_{name})" for name in OUTPUTS]


def read_timing(path):
    """The bench's timing from lines `t_NAME = value`, every name of TIMING once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip().lower().removeprefix("t_")
        try:
            value = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a line `name = number`") from None
        if not equals or not line.strip().lower().startswith("t_") or name not in TIMING or name in found \
                or not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: unknown, repeated or not finite: {line.strip()}")
        found[name] = value
    missing = [name for name in TIMING if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    timing = Timing(**found)
    if not (0 < timing.tclk and 0 <= timing.tfirst < timing.release < timing.window0 < timing.tstop):
        raise MeasurementError(f"{path}: times out of order: {timing}")
    return timing


def periodic(origin, period, fractions, start, stop):
    """origin + (n + fraction) * period for every n that falls in [start, stop]."""
    first = math.floor((start - origin) / period) - 1
    count = math.ceil((stop - start) / period) + 3
    base = origin + period * np.arange(first, first + count)
    return np.concatenate([base + fraction * period for fraction in fractions])


class Pieces:
    """The interval [0, tstop] cut where any level of the checks can change."""

    def __init__(self, table, timing, threshold):
        time = column(table, "time")
        if time[0] > 0 or time[-1] < timing.tstop * (1 - 1e-9):
            raise MeasurementError(f"the table runs from {time[0]:.6e} to {time[-1]:.6e} s, "
                                   f"not over the whole run to {timing.tstop:.6e} s")
        self.timing, self.threshold = timing, threshold
        self.time, self.table = time, table
        window = periodic(timing.window0, timing.tclk,
                          [0, *DESTINATION_SLOT, 0.5] + [point + side * SLOT / 2 for point in SAMPLE_POINTS
                                                         for side in (-1, 1)], 0, timing.tstop)
        settled = periodic(timing.tfall, timing.tclk, [0, SETTLE / timing.tclk], 0, timing.tstop)
        single = [timing.tfirst + timing.tclk, timing.window0 - 3 * timing.tclk, timing.release]
        cuts = [time, window, settled, single] + [crossings(time, column(table, name), threshold)
                                                  for name in nodes()]
        edges = np.unique(np.concatenate(cuts))
        edges = edges[(edges >= 0) & (edges <= timing.tstop)]
        self.width = np.diff(edges)
        self.middle = edges[:-1] + self.width / 2
        phase = (self.middle - timing.window0) / timing.tclk
        self.window = np.floor(phase)
        self.phase = phase - self.window

    def high(self, name):
        """Logic level of a node on each piece."""
        return np.interp(self.middle, self.time, column(self.table, name)) > self.threshold

    def slots(self, weight):
        """An integral of weight over the pieces, in slots of 0.2 window."""
        return float(np.sum(weight * self.width)) / (SLOT * self.timing.tclk)


def destination_weight(pieces):
    """Destination failures in force on each piece, ignoring the slot."""
    weight = np.zeros(pieces.middle.size)
    levels = {group: [pieces.high(name) for name in destination_nodes(group)] for group in GROUPS}
    for group in GROUPS:
        weight += np.abs(np.sum(levels[group], axis=0) - 1)
    for pair in PAIRS:
        weight += np.sum([levels[group][pair] for group in GROUPS], axis=0) > 1
    return weight


def destination_slots(pieces):
    timing = pieces.timing
    low, high = DESTINATION_SLOT
    inside = (pieces.middle > timing.tfirst + timing.tclk) & (pieces.phase > low) & (pieces.phase < high)
    return inside * destination_weight(pieces)


def sample_slots(pieces):
    timing = pieces.timing
    near = np.zeros(pieces.middle.size, dtype=bool)
    for point in SAMPLE_POINTS:
        near |= np.abs(pieces.phase - point) < SLOT / 2
    judged = (pieces.middle > timing.window0 - 3 * timing.tclk) & near
    expected_low = (pieces.window >= 0) & (np.mod(pieces.window, 3) == 1) & (pieces.phase > 0.5)
    return judged * (~pieces.high("v(sample)") != expected_low)


def mismatch_weight(pieces):
    timing = pieces.timing
    since_fall = np.mod(pieces.middle - timing.tfall, timing.tclk)
    judged = (pieces.middle > timing.release) & (since_fall > SETTLE)
    differing = np.sum([pieces.high(f"v({name})") != pieces.high(f"v(ref_{name})") for name in OUTPUTS], axis=0)
    return judged * differing


def failing_windows(pieces, weight):
    """Windows of the switches in which weight is non-zero, counted from window 0."""
    return sorted({int(window) for window in pieces.window[(weight > 0) & (pieces.width > 0)]})


def record(timing):
    """Windows of the record from window -4, and the SAMPLE falls expected in it.

    Both are counted from the timing alone. A margin of 1e-6 window keeps a
    whole number of windows whole after rounding of the times.
    """
    margin = 1e-6
    windows = (timing.tstop - timing.window0) / timing.tclk
    return {
        "sample_falls": math.floor((windows - 1.5) / 3 + margin) + 1,
        "windows": math.floor(windows + margin) + 4,
    }


def check(table, timing, threshold):
    """The bench's figures, and the windows in which each check failed.

    The integrals (*_vs) are in volt-seconds of a signal that rises by 1 V for
    each failure in force, and the counts are the integrals in slots of 0.2
    window, rounded.
    """
    pieces = Pieces(table, timing, threshold)
    destinations = destination_slots(pieces)
    samples = sample_slots(pieces)
    mismatch = mismatch_weight(pieces)
    mismatch_vs = float(np.sum(mismatch * pieces.width))
    return {
        "mismatch_vs": mismatch_vs,
        "phase_mismatch_ns": mismatch_vs * 1e9,
        "destination_vs": float(np.sum(destinations * pieces.width)),
        "destination_failures": math.floor(pieces.slots(destinations) + 0.5),
        "sample_vs": float(np.sum(samples * pieces.width)),
        "sample_failures": math.floor(pieces.slots(samples) + 0.5),
        **record(timing),
    }, {
        "destination": failing_windows(pieces, destinations),
        "sample": failing_windows(pieces, samples),
        "phase mismatch": failing_windows(pieces, mismatch),
    }
