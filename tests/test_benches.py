# ----------------------------------------------------------------------------
# test_benches.py -- post scripts of the whole-circuit benches
# ----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from rhitap.waveform import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PERIOD = 1 / 12e6
NAMES = ["time", "v(sample)", "v(outp)", "v(outn)", "v(xdut.rdp)", "v(xdut.rdn)"]


def post(name):
    spec = importlib.util.spec_from_file_location(f"post_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_samples(path, values, common=0.9, vdd=1.8, inputs=None):
    """A wrdata table whose differential output is values[i] at the i-th falling edge of SAMPLE.

    With inputs, the differential input v(inp_s) - v(inn_s) is inputs[i] over the same sample.
    """
    rows = []
    for index, value in enumerate(values):
        start = index * PERIOD
        level = [common + value / 2, common - value / 2, common + value / 2 + 0.001 * index, common - value / 2]
        if inputs is not None:
            level += [common + inputs[index] / 2, common - inputs[index] / 2]
        rows.append([start + 1e-9, vdd, *level])
        rows.append([start + PERIOD / 2 - 1e-9, vdd, *level])
        rows.append([start + PERIOD / 2 + 1e-9, 0.0, *level])
        rows.append([start + PERIOD - 2e-9, 0.0, *level])
    names = NAMES + (["v(inp_s)", "v(inn_s)"] if inputs is not None else [])
    lines = [" ".join(names)] + [" ".join(f"{number:.12e}" for number in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def tone_record(count, cycles, amplitude, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.4)


@pytest.mark.parametrize("passband, alias, expected", [(0.09, 0.0009, 40.0), (0.0009, 0.09, -40.0)])
def test_alias_rejection(run, passband, alias, expected):
    values = np.concatenate([np.zeros(2), tone_record(24, 1, passband, 0.003), np.full(4, 0.5),
                             tone_record(24, 1, alias, -0.002)])
    write_samples(run / "runs.txt", values)
    figures = post("alias").measure()
    assert figures["rejection_db"] == pytest.approx(expected, abs=1e-6)
    assert figures["passband_mv"] == pytest.approx(passband * 1e3, rel=1e-6)
    assert min(figures["out_cm_v"]) < 0.9 + 0.001 * 3 < max(figures["out_cm_v"])


def test_alias_needs_every_sample(run):
    write_samples(run / "runs.txt", np.zeros(40))
    with pytest.raises(MeasurementError):
        post("alias").measure()


@pytest.mark.parametrize("amplitude, expected", [(0.025, 20 * math.log10(4)), (0.05, 20 * math.log10(2))])
def test_gain(run, amplitude, expected):
    inputs = np.concatenate([np.zeros(2), tone_record(24, 1, amplitude)])
    write_samples(run / "passband.txt", np.concatenate([np.zeros(2), tone_record(24, 1, 0.1)]), inputs=inputs)
    assert post("gain").measure()["gain_db"] == pytest.approx(expected, abs=1e-9)


def test_gain_needs_the_input(run):
    write_samples(run / "passband.txt", np.concatenate([np.zeros(2), tone_record(24, 1, 0.1)]))
    with pytest.raises(MeasurementError):
        post("gain").measure()


def test_im3(run):
    samples = tone_record(48, 2, 0.09) + tone_record(48, 3, 0.09) + tone_record(48, 4, 0.09e-3)
    write_samples(run / "tones.txt", np.concatenate([np.zeros(2), samples]))
    assert post("im3").measure()["im3_dbc"] == pytest.approx(-60.0, abs=1e-6)


@pytest.mark.parametrize("scale, expected", [((1.0, 2.0, 3.0), (0.0, 0.0)), ((1.0, 2.02, 2.97), (1.0, 1.0))])
def test_taps_blocks(run, scale, expected):
    values = [0.7, 0.6]
    for group in (1, 2, 3):
        reading = 0.02 * scale[group - 1]
        first, second = ("-", "+") if group == 2 else ("+", "-")
        for polarity in ("x", first, first, "x", second, second):
            values.append({"+": reading + 0.004, "-": -reading + 0.004, "x": 0.3}[polarity])
    write_samples(run / "groups.txt", np.array(values))
    figures = post("taps").measure()
    assert figures["tap2_error_pct"] == pytest.approx(expected[0], abs=1e-6)
    assert figures["tap3_error_pct"] == pytest.approx(expected[1], abs=1e-6)
    assert (run / "readings.txt").read_text().count("\n") == 12


def test_taps_group_polarity_swapped(run):
    values = [0.7, 0.6]
    for group in (1, 2, 3):
        reading = 0.02 * group
        first, second = ("+", "-") if group in (1, 2) else ("-", "+")
        for polarity in ("x", first, first, "x", second, second):
            values.append({"+": reading, "-": -reading, "x": 0.3}[polarity])
    write_samples(run / "groups.txt", np.array(values))
    figures = post("taps").measure()
    assert figures["tap2_error_pct"] == pytest.approx(200.0, abs=1e-6)
    assert figures["tap3_error_pct"] == pytest.approx(200.0, abs=1e-6)


def test_taps_short_record_fails(run):
    write_samples(run / "groups.txt", np.full(12, 0.02))
    with pytest.raises(MeasurementError):
        post("taps").measure()


def test_noise_combination_from_log(run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    density = 20e-9
    lines = [f"group{group}_gm = {gm:.6e}\ngroup{group}_noise = {gm * density:.6e}\n"
             f"group{group}_node_p_ff = 200\ngroup{group}_node_n_ff = 200"
             for group, gm in ((1, 36e-6), (2, 72e-6), (3, 108e-6))]
    (run / "run.log").write_text("\n".join(lines) + "\npair_p_ff = 2000\npair_n_ff = 2000\n"
                                 "buffer_gain = 0.5\nbuffer_noise_v = 5e-5\n")
    # 1.225 ns of each window lost at tt and -20 C, nodes a tenth of the pair
    on_time = 1 / 36e6 - 1.225e-9
    noise_gain = (36e-6 / 2.2e-12) ** 2 * 13.17730932 * on_time / 2
    reset = 2 * 1.380649e-23 * 253.15 / 2e-12 / noise_gain
    buffer = 1e-4**2 / noise_gain
    figures = post("noise").measure()
    assert figures["cell_nv"] == pytest.approx(density * 1e9, rel=1e-6)
    assert figures["ktc_nv"] == pytest.approx(math.sqrt(reset) * 1e9, rel=1e-6)
    assert figures["buffer_nv"] == pytest.approx(math.sqrt(buffer) * 1e9, rel=1e-6)
    assert figures["input_noise_nv"] == pytest.approx(math.sqrt(density**2 + reset + buffer) * 1e9, rel=1e-6)
    assert figures["on_time_ns"] == pytest.approx(on_time * 1e9, rel=1e-9)


def test_noise_missing_line_fails(run):
    (run / "run.log").write_text("group1_gm = 3.6e-05\n")
    with pytest.raises(MeasurementError):
        post("noise").measure()
