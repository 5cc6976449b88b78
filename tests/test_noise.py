# ----------------------------------------------------------------------------
# test_noise.py -- noise combination of the sampled filter
# ----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

from rhitap.noise import BOLTZMANN, input_noise_terms, lost_time, pair_weights, printed_values
from rhitap.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

WINDOW = 27.78e-9
CAPACITANCE = 2e-12
PAIR = (CAPACITANCE, CAPACITANCE)
GM = {1: 36e-6, 2: 72e-6, 3: 108e-6}
IDEAL = {group: (0.0, 0.0) for group in GM}
NODE = 0.2e-12
DILUTED = {group: (NODE, NODE) for group in GM}


def terms(groups, nodes=IDEAL, on_time=WINDOW, kelvin=300.0, buffer_variance=0.0, pair=PAIR):
    return input_noise_terms(groups, pair, nodes, on_time, kelvin, buffer_variance)


def silent():
    return {group: (0.0, gm) for group, gm in GM.items()}


def post_script():
    spec = importlib.util.spec_from_file_location("post_noise", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Ideal nodes over the whole window
# ----------------------------------------------------------------------------
def test_group_noise_equal_to_an_input_source():
    density = 20e-9
    groups = {group: (gm * density, gm) for group, gm in GM.items()}
    assert terms(groups)["total"] == pytest.approx(
        math.sqrt(density**2 + 2 * BOLTZMANN * 300 / CAPACITANCE / (19 * 36e-6**2 * WINDOW / 2 / CAPACITANCE**2)))


def test_windows_weight_the_groups():
    only_three = {1: (0.0, 36e-6), 2: (0.0, 72e-6), 3: (1e-12, 108e-6)}
    only_one = {1: (1e-12, 36e-6), 2: (0.0, 72e-6), 3: (0.0, 108e-6)}
    three = terms(only_three, kelvin=1e-9)["total"]
    one = terms(only_one, kelvin=1e-9)["total"]
    assert one / three == pytest.approx(math.sqrt(2), rel=1e-6)


def test_kt_over_c_alone():
    expected = math.sqrt(2 * BOLTZMANN * 300 / CAPACITANCE * 2 * CAPACITANCE**2 / (19 * 36e-6**2 * WINDOW))
    result = terms(silent())
    assert result["ktc"] == pytest.approx(expected, rel=1e-9)
    assert result["total"] == pytest.approx(expected, rel=1e-9)
    assert result["cell"] == 0 and result["buffer"] == 0


def test_buffer_variance_adds():
    base = terms(silent())["total"]
    more = terms(silent(), buffer_variance=2 * BOLTZMANN * 300 / CAPACITANCE)
    assert more["total"] == pytest.approx(base * math.sqrt(2), rel=1e-9)
    assert more["buffer"] == pytest.approx(more["ktc"], rel=1e-9)


def test_ideal_gain_is_gm_t_over_c():
    assert terms(silent())["gain"] == pytest.approx(9 * 36e-6 * WINDOW / CAPACITANCE, rel=1e-12)


# ----------------------------------------------------------------------------
# Group nodes of 0.2 pF on 2 pF, worked by hand
# ----------------------------------------------------------------------------
# Each window keeps 10/11 of what the pair held, so the gain is
# 36 uS 27.78 ns / 2.2 pF (a^4 + 2 a^3 + 3 a^2 + 2 a + 1) with a = 10/11,
# 3.40171 against 4.50036 (10.63 against 13.06 dB).
def test_diluted_gain():
    assert terms(silent(), DILUTED)["gain"] == pytest.approx(3.4017101688, rel=1e-9)


def test_diluted_kt_over_c():
    # the noise gain carries a^8 + 4 a^6 + 9 a^4 + 4 a^2 + 1 = 13.17731
    assert terms(silent(), DILUTED)["ktc"] == pytest.approx(9.19301472e-9, rel=1e-8)


def test_diluted_buffer_grows_as_the_noise_gain_falls():
    variance = 1e-8
    ideal = terms(silent(), buffer_variance=variance)["buffer"]
    diluted = terms(silent(), DILUTED, buffer_variance=variance)["buffer"]
    assert diluted / ideal == pytest.approx(1.320857953, rel=1e-8)


def test_diluted_cell_term_of_one_group():
    # G1 sits in windows 1 and 5: (a^8 + 1) / 13.17731 of 1 pA / 36 uS
    only_one = {1: (1e-12, 36e-6), 2: (0.0, 72e-6), 3: (0.0, 108e-6)}
    assert terms(only_one, DILUTED, kelvin=1e-9)["cell"] == pytest.approx(9.266724580e-9, rel=1e-8)


def test_cell_term_holds_its_own_density_through_dilution():
    density = 20e-9
    groups = {group: (gm * density, gm) for group, gm in GM.items()}
    assert terms(groups, DILUTED, on_time=0.9 * WINDOW)["cell"] == pytest.approx(density, rel=1e-12)


def test_sides_average():
    one_side = {group: (0.0, NODE) for group in GM}
    assert terms(silent(), one_side)["gain"] == pytest.approx((4.50036 + 3.4017101688) / 2, rel=1e-9)


def test_each_node_joins_its_own_side():
    # P: 2 pF and no node, 4.50036. N: 1 pF and a 1 pF node, a = 1/2, so
    # 36 uS 27.78 ns / 2 pF (1/16 + 2/8 + 3/4 + 2/2 + 1) = 1.531373.
    nodes = {group: (0.0, 1e-12) for group in GM}
    result = terms(silent(), nodes, pair=(2e-12, 1e-12))
    assert result["gain"] == pytest.approx((4.50036 + 1.531373) / 2, rel=1e-6)


def test_short_on_time():
    short = terms(silent(), on_time=WINDOW / 2)
    assert short["gain"] == pytest.approx(9 * 36e-6 * WINDOW / 2 / CAPACITANCE, rel=1e-12)
    assert short["ktc"] == pytest.approx(terms(silent())["ktc"] * math.sqrt(2), rel=1e-12)


def test_late_windows_weigh_more():
    weights = pair_weights(dict(GM), PAIR, DILUTED, WINDOW)
    assert weights[4] / weights[0] == pytest.approx((11 / 10) ** 4, rel=1e-12)
    assert weights[0] < weights[4]


# ----------------------------------------------------------------------------
# Lost time of each window
# ----------------------------------------------------------------------------
TABLE = {"tt": (1.0, 2.05)}


@pytest.mark.parametrize("celsius, expected", [(-20, 1.0), (85, 2.05), (27, 1.47)])
def test_lost_time_interpolated(celsius, expected):
    assert lost_time(TABLE, "tt", celsius) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("process, celsius", [("sf", 27), ("tt", -40), ("tt", 125), ("tt", float("nan"))])
def test_lost_time_out_of_table_fails(process, celsius):
    with pytest.raises(MeasurementError):
        lost_time(TABLE, process, celsius)


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("groups", [
    {1: (1e-12, 36e-6), 2: (1e-12, 72e-6)},
    {1: (1e-12, 36e-6), 2: (1e-12, 0.0), 3: (1e-12, 108e-6)},
    {1: (1e-12, 36e-6), 2: (1e-12, -72e-6), 3: (1e-12, 108e-6)},
    {1: (float("nan"), 36e-6), 2: (1e-12, 72e-6), 3: (1e-12, 108e-6)},
    {1: (-1e-12, 36e-6), 2: (1e-12, 72e-6), 3: (1e-12, 108e-6)},
])
def test_missing_or_broken_group_fails(groups):
    with pytest.raises(MeasurementError):
        terms(groups)


@pytest.mark.parametrize("change", [
    {"pair": (2e-12, 0.0)},
    {"pair": (-2e-12, 2e-12)},
    {"pair": (2e-12,)},
    {"nodes": {1: (NODE, -NODE), 2: (NODE, NODE), 3: (NODE, NODE)}},
    {"nodes": {1: (NODE, NODE), 2: (NODE, NODE)}},
    {"on_time": 0.0},
    {"on_time": -WINDOW},
    {"kelvin": 0.0},
    {"buffer_variance": -1e-9},
])
def test_broken_setting_fails(change):
    with pytest.raises(MeasurementError):
        terms(silent(), **change)


# ----------------------------------------------------------------------------
# Printed values and the post script
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["missing", "garbled", "zero", "negative"])
def test_broken_run_log_fails(case):
    module = post_script()
    with pytest.raises(MeasurementError):
        printed_values((CASES / f"noise_tt_{case}.txt").read_text(), module.NAMES)


def test_last_printed_value_is_taken():
    assert printed_values("a_ff = 1.5\na_ff = 2.5E+00\n", ["a_ff"]) == {"a_ff": 2.5}


def test_run_at_tt(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text((CASES / "noise_tt.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    figures = post_script().measure()
    assert figures["window_gain_db"] == pytest.approx(16.733, abs=0.001)
    assert figures["pair_gain_db"] == pytest.approx(14.129, abs=0.001)
    assert figures["cell_nv"] == pytest.approx(49.607, abs=0.001)
    assert figures["buffer_nv"] == pytest.approx(30.904, abs=0.001)
    assert figures["ktc_nv"] == pytest.approx(5.9467, abs=0.0001)
    assert figures["input_noise_nv"] == pytest.approx(58.747, abs=0.001)


@pytest.mark.parametrize("name", ["SIGNOFF_TEMP", "SIGNOFF_PROCESS"])
def test_run_without_corner_fails(tmp_path, monkeypatch, name):
    (tmp_path / "run.log").write_text((CASES / "noise_tt.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.delenv(name)
    with pytest.raises(MeasurementError):
        post_script().measure()
