# ----------------------------------------------------------------------------
# test_characterise.py -- gate crossings of the model's block runs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from characterise import (LEAD, PERIOD, PHASE_DELAY, check_taken, crossing, deck, defaults, edge,  # noqa: E402
                          plusargs)
from rhitap.waveform import MeasurementError  # noqa: E402


# A gate line that rises from 0 to 1.8 V between 1 and 2 ns and falls back
# between 5 and 7 ns, sampled every 0.5 ns
TIME = np.arange(0, 10.01, 0.5) * 1e-9
LINE = np.interp(TIME, [0, 1e-9, 2e-9, 5e-9, 7e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])


def test_rising_and_falling_crossings():
    assert crossing(TIME, LINE, 0.9, 0, 10e-9, rising=True) == pytest.approx(1.5e-9)
    assert crossing(TIME, LINE, 0.9, 0, 10e-9, rising=False) == pytest.approx(6.0e-9)
    assert crossing(TIME, LINE, 0.45, 0, 10e-9, rising=False) == pytest.approx(6.5e-9)


def test_crossings_outside_the_window_are_not_found():
    assert crossing(TIME, LINE, 0.9, 3e-9, 10e-9, rising=True) is None
    assert crossing(TIME, LINE, 0.9, 0, 4e-9, rising=False) is None
    assert crossing(TIME, LINE, 2.0, 0, 10e-9, rising=True) is None


def test_first_of_two_crossings():
    twice = np.concatenate([LINE, LINE])
    time = np.concatenate([TIME, TIME + 10.5e-9])
    assert crossing(time, twice, 0.9, 0, 21e-9, rising=True) == pytest.approx(1.5e-9)
    assert crossing(time, twice, 0.9, 3e-9, 21e-9, rising=True) == pytest.approx(12.0e-9)


# ----------------------------------------------------------------------------
# Block run deck
# ----------------------------------------------------------------------------
def driver_nodes(text):
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith("xdriver "))
    words = lines[start].split()[1:]
    for line in lines[start + 1:]:
        if not line.startswith("+ "):
            break
        words += line.split()[1:]
    return words


def test_driver_takes_clk_phases_gates_and_sample():
    words = driver_nodes(deck(0, "header.spice", "netlist.spice", 1.8))
    assert words[-1] == "rhitap_driver"
    nodes = words[:-1]
    assert len(nodes) == 3 + 34 + 66 + 1
    assert nodes[:4] == ["vdd", "vss", "clk", "q_s1_0"]
    assert nodes[36:39] == ["q_lr", "s1_0", "s1_0b"]
    assert nodes[-1] == "sample"
    assert "clks" not in nodes


def test_phases_move_after_the_falling_edge():
    text = deck(0, "header.spice", "netlist.spice", 1.8)
    line = next(line for line in text.split("\n") if line.startswith("vq_s1_0 "))
    values = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    times, levels = values[0::2], values[1::2]
    # G1 steers pair 0 in window 0, presented from the falling edge before it
    assert levels[:3] == [0, 0, 1.8]
    assert times[1] == pytest.approx(edge(LEAD - 1) + PERIOD / 2 + PHASE_DELAY, abs=1e-12)
    assert edge(LEAD) - times[2] > 10e-9


# ----------------------------------------------------------------------------
# Fitted parameters taken by the model
# ----------------------------------------------------------------------------
FITTED = {"gm_g1": 4.38584e-05, "gm_g2": 8.78574e-05, "gm_g3": 1.3196e-04,
          "cnode_g1": 1.71709e-13, "cnode_g2": 1.70062e-13, "cnode_g3": 1.71007e-13,
          "gout_g1": 1.81799e-08, "gout_g2": 4.37326e-08, "gout_g3": 6.89862e-08,
          "carry_g1": 1.43794e-04, "carry_g2": -1.46853e-04, "carry_g3": -3.43824e-04,
          "switch_g1": 1.0021, "switch_g2": 1.00214, "switch_g3": 1.00212,
          "cbus": 8.62456e-14, "buffer_gain": 0.977796, "gap": 1.79633e-09}


def command(parameters):
    return ["Vrhitap_model_tb", "+tones=alias_tones.txt", "+out=alias_samples.txt", *plusargs(parameters)]


def shown(parameters, state="given"):
    lines = ["rhitap_model: cap 2.000000000e-12 default"]
    lines += [f"rhitap_model: {key} {value:.9e} {state}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n- tone 0\n"


def test_taken_parameters_pass():
    check_taken(FITTED, command(FITTED), shown(FITTED))


def test_parameter_missing_from_the_command_fails():
    words = [word for word in command(FITTED) if not word.startswith("+carry_g1=")]
    with pytest.raises(MeasurementError, match="carry_g1 is not on the command line"):
        check_taken(FITTED, words, shown(FITTED))


def test_parameter_not_printed_by_the_model_fails():
    printed = {key: value for key, value in FITTED.items() if key != "switch_g3"}
    with pytest.raises(MeasurementError, match="does not print switch_g3"):
        check_taken(FITTED, command(FITTED), shown(printed))


def test_default_in_place_of_a_fit_fails():
    with pytest.raises(MeasurementError, match=r"gm_g1 = .* \(default\)"):
        check_taken(FITTED, command(FITTED), shown(FITTED).replace("gm_g1 4.385840000e-05 given",
                                                                    "gm_g1 4.390000000e-05 default"))


def test_garbled_parameters_fail():
    words = [word.replace("e-08", "x-08") if word.startswith("+gout_g2=") else word for word in command(FITTED)]
    with pytest.raises(MeasurementError, match="gout_g2 is passed as"):
        check_taken(FITTED, words, shown(FITTED))
    with pytest.raises(MeasurementError, match="cnode_g3"):
        check_taken(FITTED, command(FITTED), shown({**FITTED, "cnode_g3": 2 * FITTED["cnode_g3"]}))
    swapped = {**FITTED, "gm_g1": FITTED["gm_g3"], "gm_g3": FITTED["gm_g1"]}
    with pytest.raises(MeasurementError, match="gm_g1.*gm_g3"):
        check_taken(FITTED, command(FITTED), shown(swapped))
    with pytest.raises(MeasurementError, match="gap"):
        check_taken(FITTED, command(FITTED), shown(FITTED).replace("gap 1.796330000e-09", "gap nan"))


def test_defaults_hold_the_fit():
    text = defaults(FITTED, "tt")
    assert text.splitlines()[0] == "    // Fit of the model bench at tt, written by model/characterise.py"
    assert "    real gap         = 1.79633e-09; // steer gates open" in text
    assert "real gm          [1:GROUPS] = '{4.38584e-05, 8.78574e-05, 0.00013196};" in text
    assert "real carry       [1:GROUPS] = '{0.000143794, -0.000146853, -0.000343824};" in text
    with pytest.raises(KeyError):
        defaults({key: value for key, value in FITTED.items() if key != "cbus"}, "tt")
