#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characterise.py -- block runs, model parameters and the model's figures
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rhitap.model_fit import CAP, GROUPS, PAIRS, cleared, destination, fit_group, read_pair, readout  # noqa: E402
from rhitap.post import report, run_folder, supply  # noqa: E402
from rhitap.response import amplitudes, departure, sweep_tones  # noqa: E402
from rhitap.spectrum import ratio_db, tone  # noqa: E402
from rhitap.waveform import MeasurementError, column, falling_edges, read_table, sample  # noqa: E402

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
PERIOD = 1 / 36e6
FIRST_EDGE = 5e-9
LEAD = 2                # idle windows before window 0, every pair cleared
WINDOWS = 30            # windows of the schedule in each run
RUNS = 2                # runs, each with its own input sequence, two at a time
LEVEL = 0.05            # differential input step, V
PHASE_DELAY = 1e-9      # presented phases move this long after the falling edge
INPUT_DELAY = 1.15e-9   # input moves inside the gap, every steer gate open
GAP_SAMPLE = 1.05e-9    # pair and bus voltages taken here, after the gates open
LATE_SAMPLE = 0.1e-9    # and this long before each edge, the gates still closed
EDGE = 0.1e-9
TIMEOUT = 1200

PHASES = ([f"s{group}_{pair}" for group in GROUPS for pair in range(PAIRS)]
          + [f"d{group}" for group in GROUPS]
          + [f"r{pair}" for pair in range(PAIRS)]
          + [f"cl{pair}" for pair in range(PAIRS)])
SAVED = ([f"v(xarray.cap{pair}{side})" for pair in range(PAIRS) for side in "pn"]
         + [f"v(s{group}_{pair})" for group in GROUPS for pair in range(PAIRS)]
         + [f"v(xarray.g{group}{side})" for group in GROUPS for side in "pn"]
         + [f"v(d{group}{suffix})" for group in GROUPS for suffix in ("", "b")]
         + ["v(rdp)", "v(rdn)", "v(outp)", "v(outn)", "v(sample)", "v(inp)", "v(inn)"])

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
AMPLITUDE = 0.025       # peak differential, as the alias bench
ALIAS_SAMPLES = 24
SWEEP_SAMPLES = 48
SWEEP_HARMONICS = 3     # tones up to 41.75 MHz
FLOOR_DB = 40.0         # departure taken where the ideal is within this of its peak
BAND = 6e6              # and again below the output's Nyquist frequency


def presented(window):
    """Sequencer outputs for a window, 0 to 1 per phase; negative windows are idle."""
    if window < 0:
        return {**{name: 0 for name in PHASES}, **{f"d{group}": 1 for group in GROUPS},
                **{f"cl{pair}": 1 for pair in range(PAIRS)}, "lr": 0}
    values = {f"s{group}_{pair}": int(destination(window, group) == pair) for group in GROUPS for pair in range(PAIRS)}
    values.update({f"d{group}": int(destination(window, group) is None) for group in GROUPS})
    values.update({f"r{pair}": int(read_pair(window) == pair) for pair in range(PAIRS)})
    values.update({f"cl{pair}": int(cleared(window, pair)) for pair in range(PAIRS)})
    values["lr"] = int(window % 3 == 1)
    return values


def edge(index):
    return FIRST_EDGE + index * PERIOD


def pwl(levels, delay):
    """PWL text of levels that each move at the rising edge before their own, plus delay."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = edge(index - 1) + delay
            points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


def inputs(run):
    rng = np.random.default_rng(run + 1)
    return LEVEL * rng.choice([-1.0, 0.0, 1.0], WINDOWS)


def deck(run, header, netlist, vdd):
    windows = range(-LEAD, WINDOWS + 1)
    phases = [presented(window) for window in windows]
    stop = edge(LEAD + WINDOWS) + 3e-9
    lines = [
        f"* model_run{run}.sp -- blocks of the Rhitap filter under the normal schedule",
        f".include {header}",
        f".include {netlist}",
        "",
        "vdd     vdd     0       {vdd}",
        "vss     vss     0       0",
        "vref    vref_s  0       0.9",
        "rref    vref_s  vref    20",
        "ibias   vdd     ibias   10u",
        f"vclk    clk_s   0       pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        "rclk    clk_s   clk     100",
        "",
        "xbias   vdd vss ibias vbn vbp vbpc ibufp ibufn rhitap_bias",
        "xdriver vdd vss clk " + " ".join(f"q_{name}" for name in PHASES + ["lr"]),
        "+ " + " ".join(f"{name} {name}b" for name in PHASES) + " sample rhitap_driver",
        "xarray  vdd vss vref inp inn vbn vbp vbpc rdp rdn",
        "+ " + " ".join(f"{name} {name}b" for name in PHASES) + " rhitap_array",
        "xbufp   vdd vss rdp outp outp ibufp rhitap_buffer",
        "xbufn   vdd vss rdn outn outn ibufn rhitap_buffer",
        "cadcp   outp    0       1.015p",
        "cadcn   outn    0       1.015p",
        "cstrobe sample  0       10f",
    ]
    lines += [f"cw{name}  {name}  0  20f\ncw{name}b {name}b 0  20f" for name in PHASES]
    lines += [f"vq_{name} q_{name} 0 pwl({pwl([vdd * phase[name] for phase in phases], PERIOD / 2 + PHASE_DELAY)})"
              for name in PHASES + ["lr"]]
    levels = np.concatenate([np.zeros(LEAD), inputs(run), [0.0]])
    lines += [
        f"vinp    inp_s   0       pwl({pwl(0.9 + levels / 2, PERIOD + INPUT_DELAY)})",
        f"vinn    inn_s   0       pwl({pwl(0.9 - levels / 2, PERIOD + INPUT_DELAY)})",
        "rinp    inp_s   inp     1k",
        "rinn    inn_s   inn     1k",
        "",
        ".option reltol=1e-4",
        ".option chgtol=1e-13",
        ".option klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(SAVED),
        f"tran 2.5n {stop:.6e}",
        "rusage time",
        f"wrdata model_run{run}.txt " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    jobs = []
    for run in range(RUNS):
        (folder / f"model_run{run}.sp").write_text(deck(run, header, netlist, supply()))
        (folder / f"model_run{run}.txt").unlink(missing_ok=True)
        log = open(folder / f"model_run{run}.log", "w")
        jobs.append((run, log, subprocess.Popen(["ngspice", "-b", f"model_run{run}.sp"], cwd=folder,
                                                stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for run, log, job in jobs:
        try:
            code = job.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            job.kill()
            code = "a time-out"
        log.close()
        text = (folder / f"model_run{run}.log").read_text(errors="replace")
        if code != 0 or "Timestep too small" in text or "simulation interrupted" in text.lower():
            failed.append(f"model_run{run} ended with {code} (see model_run{run}.log)")
    if failed:
        raise MeasurementError("; ".join(failed))


# ----------------------------------------------------------------------------
# Samples of a block run
# ----------------------------------------------------------------------------
def differential(table, positive, negative, instants):
    time = column(table, "time")
    return sample(time, column(table, positive), instants) - sample(time, column(table, negative), instants)


def mean_input(table, start, stop, points=2000):
    instants = np.linspace(start, stop, points)
    return float(np.mean(differential(table, "v(inp)", "v(inn)", instants)))


def crossing(time, signal, threshold, start, stop, rising):
    """First crossing of threshold between start and stop, by linear interpolation."""
    inside = (time >= start) & (time <= stop)
    times, values = time[inside], signal[inside]
    above = values > threshold
    moved = np.nonzero(above[1:] != above[:-1])[0]
    for index in moved:
        if above[index + 1] == rising:
            return times[index] + (threshold - values[index]) / (values[index + 1] - values[index]) \
                * (times[index + 1] - times[index])
    return None


def gate_timing(table, vdd):
    """Times after each edge at which the last steer gate opens and the next one closes."""
    time = column(table, "time")
    opened, closed = [], []
    for window in range(1, WINDOWS):
        start = edge(LEAD + window)
        for group in GROUPS:
            before, after = destination(window - 1, group), destination(window, group)
            if before is not None:
                line = column(table, f"v(s{group}_{before})")
                moment = crossing(time, line, vdd / 2, start - 0.2e-9, start + PERIOD / 2, rising=False)
                if moment is None:
                    raise MeasurementError(f"steer s{group}_{before} never opens after window {window - 1}")
                opened.append(moment - start)
            if after is not None:
                line = column(table, f"v(s{group}_{after})")
                moment = crossing(time, line, vdd / 2, start - 0.2e-9, start + PERIOD / 2, rising=True)
                if moment is None:
                    raise MeasurementError(f"steer s{group}_{after} never closes in window {window}")
                closed.append(moment - start)
    return np.array(opened), np.array(closed)


def dump_end(table, vdd):
    """Mean time after the edge at which a dump pulse ends.

    A dump ends when the first gate of its switch leaves its rail by 2%, as on
    the array_gap bench.
    """
    time = column(table, "time")
    ends = []
    for window in range(1, WINDOWS):
        start = edge(LEAD + window)
        for group in GROUPS:
            if destination(window, group) is None:
                continue
            leave_n = crossing(time, column(table, f"v(d{group})"), 0.98 * vdd, start, start + PERIOD / 2,
                               rising=False)
            leave_p = crossing(time, column(table, f"v(d{group}b)"), 0.02 * vdd, start, start + PERIOD / 2,
                               rising=True)
            if leave_n is None or leave_p is None:
                raise MeasurementError(f"the dump of G{group} does not end after window {window - 1}")
            ends.append(min(leave_n, leave_p) - start)
    return float(np.mean(ends))


def node_rows(table, edges, means, ended):
    """Rows of the node carry fit, one an edge at which a group leaves a pair."""
    rows = {group: [] for group in GROUPS}
    for window in range(1, WINDOWS):
        instant = [edge(LEAD + window) + ended]
        for group in GROUPS:
            left = destination(window - 1, group)
            if left is None:
                continue
            residue = differential(table, f"v(xarray.g{group}p)", f"v(xarray.g{group}n)", instant)[0]
            rows[group].append((edges[window][left], residue, means[window][2], means[window - 1][2]))
    return rows


def run_samples(table, run, vdd):
    opened, closed = gate_timing(table, vdd)
    if opened.max() > GAP_SAMPLE - 0.05e-9 or closed.min() < INPUT_DELAY + EDGE + 0.1e-9:
        raise MeasurementError(
            f"steer gates open {opened.min() * 1e9:.3f} to {opened.max() * 1e9:.3f} ns and close "
            f"{closed.min() * 1e9:.3f} to {closed.max() * 1e9:.3f} ns after the edge, around the "
            f"samples at {GAP_SAMPLE * 1e9:.2f} ns and the input step at {INPUT_DELAY * 1e9:.2f} ns")
    gap = closed.mean() - opened.mean()
    middle, late = (PERIOD - gap) / 2, PERIOD - LATE_SAMPLE - closed.mean()
    starts = np.array([edge(LEAD + window) for window in range(WINDOWS + 1)])
    pairs = lambda instants: np.column_stack(  # noqa: E731
        [differential(table, f"v(xarray.cap{pair}p)", f"v(xarray.cap{pair}n)", instants) for pair in range(PAIRS)])
    boundaries = starts + GAP_SAMPLE
    edges = pairs(boundaries)
    middles = pairs(starts[:-1] + closed.mean() + middle)
    lates = pairs(starts[:-1] + closed.mean() + late)

    # Mean input seen by the cells from the closing of the steer gate to each
    # sample, so that the settling of the input after each step is counted
    means = np.array([[mean_input(table, start + closed.mean(), start + closed.mean() + span)
                       for span in (middle, late, PERIOD - gap)] for start in starts[:-1]])

    # Group nodes at the end of the dump, which must end inside the gap
    ended = dump_end(table, vdd)
    if not opened.max() < ended < closed.min():
        raise MeasurementError(f"the dumps end {ended * 1e9:.3f} ns after the edge, outside the gap of "
                               f"{opened.max() * 1e9:.3f} to {closed.min() * 1e9:.3f} ns")
    nodes = node_rows(table, edges, means, ended)

    # Reads that start inside the run and are sampled at a fall of SAMPLE inside it
    time = column(table, "time")
    falls = falling_edges(time, column(table, "v(sample)"), vdd / 2)
    reads = []
    for window in range(1, WINDOWS - 2):
        pair = read_pair(window)
        if read_pair(window - 1) == pair:
            continue
        start, stop = edge(LEAD + window + 2), edge(LEAD + window + 3)
        instant = falls[(falls > start) & (falls < stop)]
        if instant.size != 1:
            raise MeasurementError(f"{instant.size} falls of SAMPLE in window {window + 2}")
        before = differential(table, "v(rdp)", "v(rdn)", [boundaries[window]])[0]
        bus = differential(table, "v(rdp)", "v(rdn)", instant)[0]
        output = differential(table, "v(outp)", "v(outn)", instant)[0]
        reads.append((edges[window][pair], before, bus, output))
    return {"edges": edges, "bus": differential(table, "v(rdp)", "v(rdn)", boundaries),
            "middles": middles, "lates": lates, "inputs": means, "reads": reads, "nodes": nodes,
            "gap": float(gap), "middle": float(middle), "late": float(late), "dump_end": ended}


# ----------------------------------------------------------------------------
# Model under Verilator
# ----------------------------------------------------------------------------
def build_model(folder):
    sources = [ROOT / "rtl/rhitap_sequencer.sv", ROOT / "model/rhitap_model.sv", ROOT / "model/rhitap_model_tb.sv"]
    with open(folder / "verilator.log", "w") as log:
        code = subprocess.call(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "rhitap_model_tb",
                                "-Mdir", str(folder / "verilator"), "-j", "1", *map(str, sources)],
                               cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    binary = folder / "verilator" / "Vrhitap_model_tb"
    if code != 0 or not binary.is_file():
        raise MeasurementError("Verilator did not build the model (see verilator.log)")
    return binary


SHOWN = re.compile(r"rhitap_model:\s+(\w+)\s+(\S+)\s+(given|default)")
AGREE = 1e-7            # relative, the model prints ten digits


def plusargs(parameters):
    return [f"+{key}={value:.9e}" for key, value in parameters.items()]


def agree(value, fitted):
    return abs(value - fitted) <= AGREE * abs(fitted)


def check_taken(parameters, command, log):
    """Every fitted parameter on the model's command line, and printed back by the model as given."""
    passed, shown = {}, {}
    for word in command:
        if word.startswith("+") and "=" in word:
            key, _, value = word[1:].partition("=")
            passed[key] = value
    for line in log.splitlines():
        match = SHOWN.fullmatch(line.strip())
        if match:
            shown[match[1]] = (match[2], match[3])
    problems = []
    for key, fitted in parameters.items():
        if key not in passed:
            problems.append(f"{key} is not on the command line")
            continue
        try:
            if not agree(float(passed[key]), fitted):
                problems.append(f"{key} is passed as {passed[key]} for {fitted:.9e}")
                continue
        except ValueError:
            problems.append(f"{key} is passed as {passed[key]}")
            continue
        if key not in shown:
            problems.append(f"the model does not print {key}")
            continue
        value, state = shown[key]
        try:
            taken = float(value)
        except ValueError:
            taken = None
        if state != "given" or taken is None or not agree(taken, fitted):
            problems.append(f"the model uses {key} = {value} ({state}) for {fitted:.9e}")
    if problems:
        raise MeasurementError("the model did not take its fitted parameters: " + "; ".join(problems))


def run_model(binary, folder, name, tones, parameters):
    """Records of the model's output, one a tone, at the falls of SAMPLE."""
    tone_file, output_file = folder / f"{name}_tones.txt", folder / f"{name}_samples.txt"
    tone_file.write_text("".join(f"{frequency:.9e} {AMPLITUDE:.6g} {count}\n" for frequency, count in tones))
    output_file.unlink(missing_ok=True)
    command = [str(binary), f"+tones={tone_file}", f"+out={output_file}", *plusargs(parameters)]
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.call(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if code != 0 or not output_file.is_file():
        raise MeasurementError(f"the model's {name} run failed (see {name}.log)")
    check_taken(parameters, command, (folder / f"{name}.log").read_text(errors="replace"))
    rows = np.atleast_2d(np.loadtxt(output_file))
    if rows.shape[1] != 4 or not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{output_file.name} is not a table of finite samples")
    records = [rows[rows[:, 0] == index, 3] for index in range(len(tones))]
    for index, (record, (_, count)) in enumerate(zip(records, tones)):
        if len(record) != count:
            raise MeasurementError(f"tone {index} of the {name} run gave {len(record)} samples, {count} expected")
    return records


def model_parameters(runs):
    parameters = {}
    gap, middle, late = (float(np.mean([run[key] for run in runs])) for key in ("gap", "middle", "late"))
    for group in GROUPS:
        values, _ = fit_group(runs, group, middle, late, PERIOD - gap)
        for key, value in values.items():
            parameters[f"{key}_g{group}"] = value
    parameters.update(readout(runs))
    parameters["gap"] = gap
    return parameters


# ----------------------------------------------------------------------------
# Model defaults
# ----------------------------------------------------------------------------
def defaults(parameters, corner):
    """Parameter lines of model/rhitap_model.sv holding a fit, to replace those in the file."""
    def number(value):
        return f"{value:.6g}"

    def groups(key):
        return "'{" + ", ".join(number(parameters[f"{key}_g{group}"]) for group in GROUPS) + "}"

    def scalar(name, value, note=""):
        line = f"    real {name:<11s} = {number(value)};"
        return f"{line:<35s} // {note}" if note else line

    return "\n".join([
        f"    // Fit of the model bench at {corner}, written by model/characterise.py",
        scalar("cap", CAP, "integration capacitor, a side"),
        scalar("gap", parameters["gap"], "steer gates open, group currents to VREF"),
        scalar("cbus", parameters["cbus"], "read bus and buffer input, a side"),
        scalar("buffer_gain", parameters["buffer_gain"]),
        f"    real gm          [1:GROUPS] = {groups('gm')};",
        f"    real cnode       [1:GROUPS] = {groups('cnode')};",
        f"    real gout        [1:GROUPS] = {groups('gout')};",
        f"    real carry       [1:GROUPS] = {groups('carry')};",
        f"    real switch_gain [1:GROUPS] = {groups('switch')};",
    ]) + "\n"


def measure():
    folder = run_folder()
    vdd = supply()
    simulate(folder)
    runs = [run_samples(read_table(folder / f"model_run{run}.txt"), run, vdd) for run in range(RUNS)]
    # The capacitor is not fitted but sets the scale of gm, cnode and cbus, so
    # the model must take the value the fit assumed.
    parameters = {"cap": CAP, **model_parameters(runs)}
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    (folder / "model_defaults.sv").write_text(defaults(parameters, corner))

    binary = build_model(folder)
    passband, alias = run_model(binary, folder, "alias", [(0.5e6, ALIAS_SAMPLES), (11.5e6, ALIAS_SAMPLES)],
                                parameters)
    passband_amplitude, alias_amplitude = tone(passband, 1), tone(alias, 1)

    frequencies = sweep_tones(SWEEP_SAMPLES, SWEEP_HARMONICS)
    records = run_model(binary, folder, "sweep", [(frequency, SWEEP_SAMPLES) for frequency in frequencies],
                        parameters)
    gains = amplitudes(records, frequencies, SWEEP_SAMPLES) / AMPLITUDE
    table, worst = departure(frequencies, gains, FLOOR_DB)
    _, in_band = departure(frequencies, gains, FLOOR_DB, BAND)
    np.savetxt(folder / "model_response.txt", table, fmt="%.9e",
               header="model_response.txt, written by model/characterise.py\n"
                      "frequency_hz model_db ideal_db departure_db")
    return {
        **parameters,
        "gain_db": 20 * np.log10(passband_amplitude / AMPLITUDE),
        "alias_rejection_db": ratio_db(passband_amplitude, alias_amplitude),
        "departure_db": worst,
        "band_departure_db": in_band,
    }


if __name__ == "__main__":
    try:
        report(measure())
    except (MeasurementError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
