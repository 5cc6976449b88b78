# ----------------------------------------------------------------------------
# model_fit.py -- block runs to the parameters of the real-number model
# ----------------------------------------------------------------------------
import math

import numpy as np

from .waveform import MeasurementError

WINDOWS = 18
PAIRS = 6
GROUPS = (1, 2, 3)
CAP = 2.225e-12    # capacitor node at tt, MIM and the lines on its side (array_cap bench)
SEPARATION = 100    # largest condition number of the node rows, columns scaled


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


def group_windows(runs, group, carried=0.0):
    """Per-window transfer of a group, half-way through its window, just before it ends, and after.

    Each run holds `edges` and `bus` (pair and read-bus voltages in each gap,
    after the gates have opened, windows + 1 by 6 and windows + 1),
    `middles` and `lates` (pair voltages half-way through each steered
    interval and just before its edge, windows by 6) and `inputs`, the mean
    differential input from the closing of the steer gate to each of those
    samples (windows by 3: middle, late, end). Each sample is fitted as
    alpha * (start + carried * node) + beta * input + offset + memory * previous,
    where node is what the group left on its node at its last edge, carried is
    the share of it that reaches the pair (carry times cnode / C) and previous
    is the mean input of the window before, plus the coupling of a read that
    begins (see below).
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
            previous = run["inputs"][window - 1][2] if window > 0 else 0.0
            starts = window > 0 and read_pair(window) != read_pair(window - 1)
            read = (edges[window][read_pair(window)], bus[window]) if starts else (0.0, 0.0)
            samples = (run["middles"][window][pair], run["lates"][window][pair], edges[window + 1][pair])
            for moment, mean, value in zip(moments, run["inputs"][window], samples):
                rows[moment].append([edges[window][pair] + carried * node, mean, 1.0, previous, *read])
                targets[moment].append(value)

    # The cells still carry part of the last window's input when the gap
    # ends, in proportion to their gm, so every group takes a small share of
    # it. That share is fitted and left out of the model, because it acts as
    # a delay common to the three groups. It must not be fitted as carry: the
    # pair that G1 leaves at its first position holds one window of G1 alone,
    # in proportion to that same input.
    #
    # A read that begins couples into the G3 lines beside the read bus, which
    # scales every output sample alike. It is fitted so that it biases
    # nothing, and left out of the model. G3 joins from a node dumped for two
    # windows and carries nothing, and only G3 is steered while a read begins.
    names = ("alpha", "beta", "offset", "memory", "read", "bus")
    fits, residuals = {}, []
    for moment in moments:
        used = [index for index in range(len(names)) if any(row[index] for row in rows[moment])]
        fit, residual = _solve([[row[index] for index in used] for row in rows[moment]], targets[moment],
                               [names[index] for index in used])
        fits[moment] = {name: fit.get(name, 0.0) for name in names}
        residuals.append(residual)
    return fits, max(residuals)


def group_parameters(fits, middle, late, active, cap=CAP):
    """Transconductance, node capacitance, output conductance and switch gain of a group.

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
        "switch": switch,
    }


# ----------------------------------------------------------------------------
# Node carry
# ----------------------------------------------------------------------------
def node_carry(runs, group):
    """Share of a group node's last voltage still on it at the end of the dump that follows.

    Each run holds `nodes`, a dict by group of rows, one an edge at which the
    group leaves a pair: the pair's voltage in the gap (what the node held),
    the node's voltage at the end of the dump, and the mean input of the
    window that starts and of the one that ended. The cell currents through
    the dump gate hold the node off VREF with both inputs, so they are fitted
    beside the carry.
    """
    rows, targets = [], []
    for run in runs:
        if group not in run.get("nodes", {}):
            raise MeasurementError(f"a run holds no G{group} node rows")
        for last, residue, current, previous in run["nodes"][group]:
            rows.append([last, current, previous, 1.0])
            targets.append(residue)
    names = ("carry", "current", "previous", "offset")
    fit, residual = _solve(rows, targets, names)

    # G1 leaving its first pair holds one window of G1 alone, in proportion to
    # the previous input, so the edges where it stays dumped must be among the
    # rows for the two to separate.
    scaled = np.asarray(rows, dtype=float)
    scaled = scaled / np.linalg.norm(scaled, axis=0)
    if np.linalg.cond(scaled) > SEPARATION:
        raise MeasurementError(f"the G{group} node rows do not separate the carry from the previous input")
    if not abs(fit["carry"]) < 0.5:
        raise MeasurementError(f"G{group} node carry {fit['carry']:.6g} is not a dumped node's")
    return fit["carry"], residual


def fit_group(runs, group, middle, late, active, cap=CAP):
    """Every model parameter of a group, the carry from its node and the rest from its pairs."""
    carry, _ = node_carry(runs, group)
    carried, passes = 0.0, 0
    while True:
        fits, residual = group_windows(runs, group, carried)
        parameters = group_parameters(fits, middle, late, active, cap)
        share = carry * parameters["cnode"] / cap
        passes += 1
        if abs(share - carried) < 1e-9:
            break
        if passes == 10:
            raise MeasurementError(f"the G{group} fit does not settle with a node carry of {carry:.6g}")
        carried = share
    return {**parameters, "carry": carry}, residual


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
