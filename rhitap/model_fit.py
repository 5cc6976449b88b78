# ----------------------------------------------------------------------------
# model_fit.py -- block runs to the parameters of the real-number model
# ----------------------------------------------------------------------------
import math

import numpy as np

from .waveform import MeasurementError

WINDOWS = 18
PAIRS = 6
GROUPS = (1, 2, 3)
CAP = 2e-12


# ----------------------------------------------------------------------------
# Normal schedule
# ----------------------------------------------------------------------------
def destination(window, group):
    """Pair that a group integrates into in a window of the normal schedule, or None when dumped."""
    offsets = {1: (0, 4), 2: (1, 3), 3: (2,)}[group]
    for pair in range(PAIRS):
        if any((window - 3 * pair - offset) % WINDOWS == 0 for offset in offsets):
            return pair
    return None


def read_pair(window):
    """Pair on the read bus in a window."""
    for pair in range(PAIRS):
        if (window - 3 * pair - 5) % WINDOWS < 3:
            return pair
    raise MeasurementError(f"no pair is read in window {window}")


def cleared(window, pair):
    return (window - 3 * pair) % WINDOWS >= 8


# ----------------------------------------------------------------------------
# Window regressions
# ----------------------------------------------------------------------------
def _solve(rows, targets, names):
    rows = np.asarray(rows, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < rows.shape[1] + 2 or not np.all(np.isfinite(rows)) \
            or not np.all(np.isfinite(targets)):
        raise MeasurementError(f"{len(targets)} events do not determine {', '.join(names)}")
    solution, _, rank, _ = np.linalg.lstsq(rows, targets, rcond=None)
    if rank < rows.shape[1]:
        raise MeasurementError(f"the events do not separate {', '.join(names)}")
    residual = targets - rows @ solution
    return dict(zip(names, solution)), float(np.sqrt(np.mean(residual ** 2)))


def group_windows(runs, group):
    """Per-window transfer of a group, half-way through its window, just before it ends, and after.

    Each run holds `edges` and `bus` (pair and read-bus voltages in each gap,
    after the gates have opened, windows + 1 by 6 and windows + 1),
    `middles` and `lates` (pair voltages half-way through each steered
    interval and just before its edge, windows by 6) and `inputs`, the mean
    differential input from the closing of the steer gate to each of those
    samples (windows by 3: middle, late, end). Each sample is fitted as
    alpha * start + beta * input + offset + delta * node, where node is what
    the group left on its node at its last edge, plus the coupling of a read
    that begins (see below).
    """
    moments = ("middle", "late", "end")
    rows, targets = {moment: [] for moment in moments}, {moment: [] for moment in moments}
    for run in runs:
        edges, bus = run["edges"], run["bus"]
        for window in range(len(run["inputs"])):
            pair = destination(window, group)
            if pair is None:
                continue
            left = destination(window - 1, group) if window > 0 else None
            node = edges[window][left] if left is not None else 0.0
            starts = window > 0 and read_pair(window) != read_pair(window - 1)
            read = (edges[window][read_pair(window)], bus[window]) if starts else (0.0, 0.0)
            samples = (run["middles"][window][pair], run["lates"][window][pair], edges[window + 1][pair])
            for moment, mean, value in zip(moments, run["inputs"][window], samples):
                rows[moment].append([edges[window][pair], mean, 1.0, node, *read])
                targets[moment].append(value)

    # A read that begins couples into the G3 lines beside the read bus, which
    # scales every output sample alike. It is fitted so that it biases
    # nothing, and left out of the model. G3 joins from a node dumped for two
    # windows and carries nothing, and only G3 is steered while a read begins.
    names = ("alpha", "beta", "offset", "delta", "read", "bus")
    fits, residuals = {}, []
    for moment in moments:
        used = [index for index in range(len(names)) if any(row[index] for row in rows[moment])]
        fit, residual = _solve([[row[index] for index in used] for row in rows[moment]], targets[moment],
                               [names[index] for index in used])
        fits[moment] = {name: fit.get(name, 0.0) for name in names}
        residuals.append(residual)
    return fits, max(residuals)


def group_parameters(fits, middle, late, active, cap=CAP):
    """Transconductance, node capacitance, output conductance, node carry and switch gain of a group.

    middle and late are the times of those samples after the steer gate
    closed, and active is the steered time of a window. The node shares the
    pair's charge as the gate closes, the pair droops while it is steered, and
    the gate moves it once more as it opens.
    """
    alpha = {moment: fit["alpha"] for moment, fit in fits.items()}
    if not all(0.5 < value < 1.0 + 1e-2 for value in alpha.values()):
        raise MeasurementError("window gains " + ", ".join(f"{value:.6g}" for value in alpha.values())
                               + " are not a pair's")
    if not 0 < middle < late <= active:
        raise MeasurementError("the samples must lie inside the steered time, in order")
    rate = math.log(alpha["middle"] / alpha["late"]) / (late - middle)
    # A droop too small to resolve is taken as none rather than as a gain.
    rate = max(rate, 0.0)
    dilution = alpha["middle"] * math.exp(rate * middle)
    cnode = cap * (1 / dilution - 1)
    total = cap + cnode
    gout = rate * total
    kept = math.exp(-rate * active)
    switch = alpha["end"] / (dilution * kept)
    share = active / total if gout == 0 else (1 - kept) / gout
    return {
        "gm": fits["end"]["beta"] / (switch * share),
        "cnode": cnode,
        "gout": gout,
        "carry": fits["end"]["delta"] / (alpha["end"] * cnode / cap) if cnode > 0 else 0.0,
        "switch": switch,
    }


# ----------------------------------------------------------------------------
# Read bus and buffer
# ----------------------------------------------------------------------------
def readout(runs, cap=CAP):
    """Read-bus capacitance and buffer gain from the reads of the runs.

    Each run also holds `reads`: one (pair voltage before the read, bus before
    it, bus at the sample, output at the sample) a read. The bus settles to
    share * pair + carry * bus, and the loss beyond the share of the bus
    capacitance is put into the buffer's gain, so the model's chain keeps it.
    """
    rows, buses, outputs = [], [], []
    for run in runs:
        for pair, before, bus, output in run["reads"]:
            rows.append([pair, before, 1.0])
            buses.append(bus)
            outputs.append(output)
    shares, _ = _solve(rows, buses, ("share", "carry", "offset"))
    if not 0.5 < shares["share"] <= 1.0 + 1e-3 or not 0.0 <= shares["carry"] < 0.5:
        raise MeasurementError(f"read shares {shares['share']:.6g} and {shares['carry']:.6g} are not a bus's")
    gain, _ = _solve([[bus, 1.0] for bus in buses], outputs, ("gain", "offset"))
    cbus = cap * shares["carry"] / shares["share"]
    return {"cbus": cbus, "buffer_gain": gain["gain"] * shares["share"] * (cap + cbus) / cap}
