# ----------------------------------------------------------------------------
# noise.py -- input-referred noise of the sampled filter
# ----------------------------------------------------------------------------
import math
import re

from .waveform import MeasurementError

BOLTZMANN = 1.380649e-23

# group used in each of the five windows of one sample (taps 1 2 3 2 1)
WINDOW_GROUPS = (1, 2, 3, 2, 1)

# temperatures of the driver bench's two runs at each corner
DRIVER_TEMPERATURES = (-20.0, 85.0)


def _finite(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


def printed_values(text, names):
    """The last value printed as `name = number` under each name, every one positive."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if not values:
            raise MeasurementError(f"run.log has no line '{name} = number'")
        try:
            value = float(values[-1])
        except ValueError:
            raise MeasurementError(f"{name} = {values[-1]} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} = {values[-1]} is not a positive number")
        found[name] = value
    return found


def lost_time(table, process, celsius):
    """Time of each window whose charge the dump takes, at one process and temperature.

    table maps a process to the lost time at the two temperatures of
    DRIVER_TEMPERATURES, and the value is interpolated linearly between them.
    """
    if process not in table:
        raise MeasurementError(f"the driver bench gives no gap at process {process}")
    low, high = DRIVER_TEMPERATURES
    if not (_finite(celsius) and low <= celsius <= high):
        raise MeasurementError(f"{celsius} C lies outside the driver bench's {low:g} to {high:g} C")
    cold, hot = table[process]
    if not (_finite(cold) and _finite(hot) and cold >= 0 and hot >= 0):
        raise MeasurementError(f"lost time of process {process} is not a pair of times")
    return cold + (hot - cold) * (celsius - low) / (high - low)


def pair_weights(transconductances, pair, nodes, on_time):
    """Volts on the pair at the sample per volt-second of input, window by window.

    Charge model of the schedule, side by side: at each window the steered
    pair shares its charge with the freshly dumped group node, then both
    integrate Gm v over the on-time, and the node's share is lost at the next
    dump. Each side takes half of the differential current, so the weight is
    the mean of the two sides'. transconductances maps a group to its
    differential Gm, pair is (C of P, C of N) and nodes maps a group to the
    (P, N) capacitance of its node, zero for an ideal node.
    """
    if not (_finite(on_time) and on_time > 0):
        raise MeasurementError("on-time must be positive")
    if len(pair) != 2 or not all(_finite(side) and side > 0 for side in pair):
        raise MeasurementError("pair capacitance must be positive on both sides")
    for group in set(WINDOW_GROUPS):
        transconductance = transconductances.get(group)
        if not (_finite(transconductance) and transconductance > 0):
            raise MeasurementError(f"group {group} needs a positive transconductance")
        node = nodes.get(group, ())
        if len(node) != 2 or not all(_finite(side) and side >= 0 for side in node):
            raise MeasurementError(f"group {group} needs a node capacitance on both sides")

    weights = [0.0] * len(WINDOW_GROUPS)
    for side in (0, 1):
        capacitance = pair[side]
        kept = 1.0
        for index in reversed(range(len(WINDOW_GROUPS))):
            group = WINDOW_GROUPS[index]
            total = capacitance + nodes[group][side]
            weights[index] += kept * transconductances[group] / total / 2
            kept *= capacitance / total
    return weights


def input_noise_terms(groups, pair, nodes, on_time, kelvin, buffer_variance):
    """Input-referred white noise of one output sample, term by term, in V/rtHz.

    groups maps each group to (differential output noise current in A/rtHz,
    Gm in S). A white input of one-sided density S gives the sample the
    variance S/2 times the sum of weight^2 on-time over the five windows, and
    each term is its variance at the pair over that sum. A group's current
    passes the same windows as the input, so the cell term is the groups' own
    i/Gm averaged by weight^2. The kT/C of the cleared pair (both sides) and
    the buffer's sampled variance referred to its input stand at the pair.
    Returns the cell, buffer, ktc and total terms and the pair's gain to a
    held input (V/V).
    """
    if not (_finite(kelvin) and kelvin > 0):
        raise MeasurementError("temperature must be positive")
    if not (_finite(buffer_variance) and buffer_variance >= 0):
        raise MeasurementError("buffer variance must be zero or more")
    for group in set(WINDOW_GROUPS):
        current, _ = groups.get(group, (None, None))
        if not (_finite(current) and current >= 0):
            raise MeasurementError(f"group {group} needs a noise current of zero or more")

    transconductances = {group: groups[group][1] for group in groups}
    weights = pair_weights(transconductances, pair, nodes, on_time)
    power = sum(weight**2 for weight in weights)
    noise_gain = power * on_time / 2

    cell = sum(weight**2 * (groups[group][0] / groups[group][1]) ** 2
               for weight, group in zip(weights, WINDOW_GROUPS)) / power
    ktc = BOLTZMANN * kelvin * (1 / pair[0] + 1 / pair[1]) / noise_gain
    buffer = buffer_variance / noise_gain
    return {
        "cell": math.sqrt(cell),
        "buffer": math.sqrt(buffer),
        "ktc": math.sqrt(ktc),
        "total": math.sqrt(cell + buffer + ktc),
        "gain": sum(weights) * on_time,
    }
