# ----------------------------------------------------------------------------
# noise.py -- input-referred noise of the sampled filter
# ----------------------------------------------------------------------------
import math

from .waveform import MeasurementError

BOLTZMANN = 1.380649e-23

# group used in each of the five windows of one sample (taps 1 2 3 2 1)
WINDOW_GROUPS = (1, 2, 3, 2, 1)


def input_noise_density(groups, window, capacitance, kelvin, buffer_variance=0.0):
    """Input-referred white noise in V/rtHz of one output sample.

    groups maps each group to (differential output noise current in A/rtHz,
    transconductance in S). A white input of one-sided density S gives a
    window's integral the variance S T / 2, so the sample's variance from the
    input is S T / 2 * sum(Gm^2) / C^2. The groups' own currents, the kT/C of
    the cleared pair (both sides) and the buffer's sampled variance, referred
    to the capacitor pair, are set against that.
    """
    if window <= 0 or capacitance <= 0 or kelvin <= 0 or buffer_variance < 0:
        raise MeasurementError("window, capacitance and temperature must be positive")
    for group in (1, 2, 3):
        current, transconductance = groups.get(group, (None, None))
        if current is None or not (current >= 0 and transconductance > 0) or math.isinf(current):
            raise MeasurementError(f"group {group} needs a noise current and a positive transconductance")
    charge = sum(groups[group][0] ** 2 for group in WINDOW_GROUPS) * window / 2
    voltage = charge / capacitance**2 + 2 * BOLTZMANN * kelvin / capacitance + buffer_variance
    gain = sum(groups[group][1] ** 2 for group in WINDOW_GROUPS) * window / 2 / capacitance**2
    return math.sqrt(voltage / gain)
