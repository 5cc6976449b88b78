# ----------------------------------------------------------------------------
# test_noise.py -- noise combination of the sampled filter
# ----------------------------------------------------------------------------
import math

import pytest

from rhitap.noise import BOLTZMANN, input_noise_density
from rhitap.waveform import MeasurementError

WINDOW = 27.78e-9
CAPACITANCE = 2e-12
GM = {1: 36e-6, 2: 72e-6, 3: 108e-6}


def test_group_noise_equal_to_an_input_source():
    density = 20e-9
    groups = {group: (gm * density, gm) for group, gm in GM.items()}
    assert input_noise_density(groups, WINDOW, CAPACITANCE, 300.0) == pytest.approx(
        math.sqrt(density**2 + 2 * BOLTZMANN * 300 / CAPACITANCE / (19 * 36e-6**2 * WINDOW / 2 / CAPACITANCE**2)))


def test_windows_weight_the_groups():
    only_three = {1: (0.0, 36e-6), 2: (0.0, 72e-6), 3: (1e-12, 108e-6)}
    only_one = {1: (1e-12, 36e-6), 2: (0.0, 72e-6), 3: (0.0, 108e-6)}
    cold = 1e-9
    three = input_noise_density(only_three, WINDOW, CAPACITANCE, cold)
    one = input_noise_density(only_one, WINDOW, CAPACITANCE, cold)
    assert one / three == pytest.approx(math.sqrt(2), rel=1e-6)


def test_kt_over_c_alone():
    silent = {group: (0.0, gm) for group, gm in GM.items()}
    expected = math.sqrt(2 * BOLTZMANN * 300 / CAPACITANCE * 2 * CAPACITANCE**2 / (19 * 36e-6**2 * WINDOW))
    assert input_noise_density(silent, WINDOW, CAPACITANCE, 300.0) == pytest.approx(expected, rel=1e-9)


def test_buffer_variance_adds():
    silent = {group: (0.0, gm) for group, gm in GM.items()}
    base = input_noise_density(silent, WINDOW, CAPACITANCE, 300.0)
    more = input_noise_density(silent, WINDOW, CAPACITANCE, 300.0, buffer_variance=2 * BOLTZMANN * 300 / CAPACITANCE)
    assert more == pytest.approx(base * math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("groups", [
    {1: (1e-12, 36e-6), 2: (1e-12, 72e-6)},
    {1: (1e-12, 36e-6), 2: (1e-12, 0.0), 3: (1e-12, 108e-6)},
    {1: (float("nan"), 36e-6), 2: (1e-12, 72e-6), 3: (1e-12, 108e-6)},
])
def test_missing_or_broken_group_fails(groups):
    with pytest.raises(MeasurementError):
        input_noise_density(groups, WINDOW, CAPACITANCE, 300.0)
