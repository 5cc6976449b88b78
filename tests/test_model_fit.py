# ----------------------------------------------------------------------------
# test_model_fit.py -- schedule and model parameters from block runs
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from rhitap.model_fit import (CAP, cleared, destination, fit_group, group_parameters, group_windows, node_carry,
                              read_pair, readout)
from rhitap.waveform import MeasurementError

ACTIVE = 26.3e-9
MIDDLE = ACTIVE / 2
LATE = ACTIVE - 0.3e-9
KNOWN = {1: {"gm": 45e-6, "cnode": 150e-15, "gout": 40e-9, "carry": 0.03, "switch": 1.0015},
         2: {"gm": 90e-6, "cnode": 140e-15, "gout": 80e-9, "carry": 0.02, "switch": 1.002},
         3: {"gm": 137e-6, "cnode": 160e-15, "gout": 120e-9, "carry": -0.01, "switch": 0.999}}
COUPLING = -0.0025

# The cells' share of the last window's input, in pair volts per input volt
# for each uA/V of gm, as the block runs at tt show it. The node at the end of
# its dump holds both inputs through the dump gate, in mV per V for each uA/V.
MEMORY = 1.5e-4
CURRENT = -0.03e-3
PREVIOUS = 0.45e-3


def schedule_run(known, seed, windows=36, sign=1.0, memory=MEMORY):
    """Pair voltages of the window equations of the model, in each gap, half-way and late.

    A read that begins moves the G3 pair by COUPLING times the step on the bus,
    and every steered pair starts with the cells' memory of the last input.
    """
    rng = np.random.default_rng(seed)
    inputs = 0.05 * rng.choice([-1.0, 0.0, 1.0], windows)
    pairs, bus = np.zeros(6), 0.0
    edges, buses, middles, lates = [pairs.copy()], [bus], [], []
    nodes = {group: [] for group in known}
    for window in range(windows):
        half, late = pairs.copy(), pairs.copy()
        starts = window > 0 and read_pair(window) != read_pair(window - 1)
        step = pairs[read_pair(window)] - bus if starts else 0.0
        previous = inputs[window - 1] if window > 0 else 0.0
        for group, values in known.items():
            left = destination(window - 1, group) if window > 0 else None
            node = edges[window][left] if left is not None else 0.0
            gm = values["gm"] * 1e6
            if left is not None:
                residue = values["carry"] * node + gm * (CURRENT * inputs[window] + PREVIOUS * previous) + 1e-4
                nodes[group].append((node, residue, inputs[window], previous))
            pair = destination(window, group)
            if pair is None:
                continue
            total = CAP + values["cnode"]
            start = (CAP * pairs[pair] + values["cnode"] * values["carry"] * node) / total
            start += COUPLING * step if group == 3 else 0.0
            start += memory * gm * previous
            rest = sign * values["gm"] * inputs[window] / values["gout"]
            decay = lambda time: math.exp(-values["gout"] * time / total)  # noqa: E731
            half[pair] = rest + (start - rest) * decay(MIDDLE)
            late[pair] = rest + (start - rest) * decay(LATE)
            pairs[pair] = (rest + (start - rest) * decay(ACTIVE)) * values["switch"]
        if starts:
            bus = pairs[read_pair(window)]
        for pair in range(6):
            if cleared(window + 1, pair):
                pairs[pair] = 0.0
        edges.append(pairs.copy())
        buses.append(bus)
        middles.append(half)
        lates.append(late)
    return {"edges": np.array(edges), "bus": np.array(buses), "middles": np.array(middles),
            "lates": np.array(lates), "inputs": np.column_stack([inputs] * 3), "nodes": nodes}


def fitted(runs, group):
    return fit_group(runs, group, MIDDLE, LATE, ACTIVE)


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
def test_schedule_matches_the_frame_table():
    table = {1: [0, 5, None, 1, 0, None], 2: [5, 0, None, 0, 1, None], 3: [None, None, 0, None, None, 1]}
    for window in range(18):
        for group, pairs in table.items():
            pair = pairs[window % 6]
            expected = None if pair is None else (pair + 2 * (window // 6)) % 6
            assert destination(window, group) == expected
        assert read_pair(window) == ([4, 4, 5, 5, 5, 0][window % 6] + 2 * (window // 6)) % 6
    assert not cleared(0, 0) and not cleared(7, 0) and cleared(8, 0) and cleared(17, 0)


# ----------------------------------------------------------------------------
# Group parameters
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("group", [1, 2, 3])
def test_known_parameters_are_recovered(group):
    runs = [schedule_run(KNOWN, seed) for seed in (1, 2)]
    parameters, residual = fitted(runs, group)
    assert residual < 1e-9
    for key in ("gm", "cnode", "gout"):
        assert parameters[key] == pytest.approx(KNOWN[group][key], rel=1e-3)
    assert parameters["switch"] == pytest.approx(KNOWN[group]["switch"], abs=1e-6)
    assert parameters["carry"] == pytest.approx(KNOWN[group]["carry"], abs=1e-4)


# The pair that G1 leaves at its first position holds G1's window of the
# previous input alone, so a fit of carry from the pairs takes the cells'
# memory of that input as G1's carry.
def test_memory_of_the_last_input_is_not_carry():
    dumped = {group: {**values, "carry": 0.0} for group, values in KNOWN.items()}
    runs = [schedule_run(dumped, seed) for seed in (1, 2)]
    for group in (1, 2):
        parameters, residual = fitted(runs, group)
        assert residual < 1e-9
        assert parameters["carry"] == pytest.approx(0.0, abs=1e-4)
        assert parameters["gm"] == pytest.approx(KNOWN[group]["gm"], rel=1e-3)
        assert parameters["cnode"] == pytest.approx(KNOWN[group]["cnode"], rel=1e-3)


def test_node_carry_needs_the_dumped_edges():
    runs = [schedule_run(KNOWN, seed) for seed in (1, 2)]
    for run in runs:
        run["nodes"][1] = [row for window, row in enumerate(run["nodes"][1]) if window % 2 == 0]
    with pytest.raises(MeasurementError):
        node_carry(runs, 1)


def test_missing_or_broken_node_rows_fail():
    runs = [schedule_run(KNOWN, seed) for seed in (1, 2)]
    with pytest.raises(MeasurementError):
        node_carry([{**run, "nodes": {**run["nodes"], 2: run["nodes"][2][:2]}} for run in runs], 2)
    runs[0]["nodes"][3][5] = (0.1, float("nan"), 0.05, 0.0)
    with pytest.raises(MeasurementError):
        node_carry(runs, 3)
    with pytest.raises(MeasurementError):
        node_carry([{key: value for key, value in run.items() if key != "nodes"} for run in runs], 1)


def test_swapped_input_gives_a_negative_transconductance():
    runs = [schedule_run(KNOWN, seed, sign=-1.0) for seed in (1, 2)]
    parameters, _ = fitted(runs, 2)
    assert parameters["gm"] == pytest.approx(-KNOWN[2]["gm"], rel=1e-3)


def test_doubled_node_is_seen():
    heavy = {group: {**values, "cnode": 2 * values["cnode"]} for group, values in KNOWN.items()}
    parameters, _ = fitted([schedule_run(heavy, seed) for seed in (1, 2)], 1)
    assert parameters["cnode"] == pytest.approx(300e-15, rel=1e-3)


def test_broken_runs_fail():
    run = schedule_run(KNOWN, 1)
    run["edges"][3][0] = np.nan
    with pytest.raises(MeasurementError):
        group_windows([run], 3)
    short = schedule_run(KNOWN, 1, windows=6)
    with pytest.raises(MeasurementError):
        group_windows([short], 3)
    fits, _ = group_windows([schedule_run(KNOWN, 1)], 1)
    with pytest.raises(MeasurementError):
        group_parameters({**fits, "late": {**fits["late"], "alpha": 0.2}}, MIDDLE, LATE, ACTIVE)
    with pytest.raises(MeasurementError):
        group_parameters(fits, LATE, MIDDLE, ACTIVE)


# ----------------------------------------------------------------------------
# Read bus and buffer
# ----------------------------------------------------------------------------
def read_runs(cbus, gain, count=12, seed=3):
    rng = np.random.default_rng(seed)
    bus, reads = 0.0, []
    for _ in range(count):
        pair = rng.uniform(-0.2, 0.2)
        settled = (CAP * pair + cbus * bus) / (CAP + cbus)
        reads.append((pair, bus, settled, gain * settled + 0.01))
        bus = settled
    return [{"reads": reads}]


def test_read_bus_and_buffer_are_recovered():
    values = readout(read_runs(51e-15, 0.97))
    assert values["cbus"] == pytest.approx(51e-15, rel=1e-6)
    assert values["buffer_gain"] == pytest.approx(0.97, rel=1e-6)


def test_read_bus_fit_needs_good_reads():
    with pytest.raises(MeasurementError):
        readout(read_runs(51e-15, 0.97, count=3))
    runs = read_runs(51e-15, 0.97)
    runs[0]["reads"][4] = (0.1, float("nan"), 0.1, 0.1)
    with pytest.raises(MeasurementError):
        readout(runs)
