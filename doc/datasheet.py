#!/usr/bin/env python3
"""Tables and plots of the datasheet (make datasheet), from its characterisation runs and the sign-off run."""

import argparse
import csv
import importlib.util
import itertools
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

DOC = ROOT / "doc"
DATASHEET = DOC / "datasheet.md"
RUNS = ROOT / "build" / "datasheet"
PLOT_RUNS = ROOT / "build" / "plots"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "gridtrim"
SIGNOFF_CONFIG = "signoff/gridtrim.toml"
CONFIG = "benches/datasheet.toml"

CORNERS = ("tt", "slow_cold", "fast_hot")
BENCHES = ("psrr", "noise_spectrum", "openloop", "slew", "swing")
OFFSET_BENCH = "trim_search"
SEEDS = 20
CORES = 2
GAINS_DB = (0, 6, 12, 18, 24)
HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"\bsample (\d+)\b")
RUN_FOLDER = re.compile(r"^(tt|slow_cold|fast_hot)(?:_sample_(\d+))?(?:_vdd_([0-9.]+))?$")
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (.*)$")
FAILED_LINE = re.compile(r"^\s*error\b|timestep too small|aborted|no convergence", re.IGNORECASE)
LARGEST_PNG = 100_000

# rows whose figure the model gives; the model bench's other rows come from its
# block runs on transistors
MODEL_ROWS = {"model_agreement", "drift"}
LOGIC_BENCHES = {"logic_bench": "RTL", "reset_test": "RTL", "flow": "routed logic"}

# Rows of the characteristics table in their order: the row's name, the
# parameter and its conditions. A row of either configuration that is not
# listed here is added at the end under its own description.
LAYOUT = [
    ("offset_after_cal", "Input offset after calibration, magnitude",
     "search replayed on DC operating points, worst of the five gains, 20 seeds a corner"),
    ("offset_powerup", "Input offset after power-up, magnitude", "full power-up transient, 24 dB, 2 seeds a corner"),
    ("untrimmed_offset", "Input offset before calibration", "mid-code, 24 dB, 20 seeds a corner"),
    ("untrimmed_sigma", "Input offset before calibration, sigma", "20 seeds a corner"),
    ("trim_range", "Trim half-range referred to the input, smaller side", "20 seeds a corner"),
    ("offset_untrimmed_inside", "Margin of the untrimmed offset inside the trim range", "20 seeds a corner"),
    ("trim_dnl", "Trim DAC DNL, largest at a major carry", "normal operation at 24 dB, no mismatch"),
    ("drift", "Offset drift after a 27 C calibration", "-40 to 100 C, worst of 20 seeds"),
    ("input_bias_current", "Input bias current into VIN", "VIN at VCM, normal operation at 0 dB"),
    ("gain_error", "Gain error at 1 kHz", "each of the five settings, 20 seeds a corner"),
    ("bandwidth_24db", "Closed-loop -3 dB bandwidth", "24 dB"),
    ("phase_margin", "Loop phase margin", "0 dB"),
    ("open_loop_gain", "Op amp DC gain", "loop gain at 0 dB, ladder and 5 pF as load"),
    ("unity_gain_frequency", "Op amp unity-gain frequency", "loop gain at 0 dB"),
    ("model_agreement", "Model 24 dB bandwidth against the transistors", "same corner"),
    ("slew_rise", "Slew rate, rising", "0 dB, 10% to 90% of a 0.8 V step"),
    ("slew_fall", "Slew rate, falling", "0 dB, 10% to 90% of a 0.8 V step"),
    ("function_typical", "24 dB step amplitude error", "power-up, calibration and step, no mismatch"),
    ("function_every_corner", "24 dB step amplitude error", "power-up, calibration and step, 2 seeds a corner"),
    ("noise", "Input noise density at 10 kHz", "24 dB, estimated from .noise"),
    ("noise_1k", "Input noise density at 1 kHz", "24 dB, estimated from .noise"),
    ("noise_10k", "Input noise density at 10 kHz", "24 dB, estimated from .noise"),
    ("noise_100k", "Input noise density at 100 kHz", "24 dB, estimated from .noise"),
    ("psrr_1k", "VDDA rejection referred to the input", "1 kHz, 0 dB"),
    ("psrr_10k", "VDDA rejection referred to the input", "10 kHz, 0 dB"),
    ("psrr_100k", "VDDA rejection referred to the input", "100 kHz, 0 dB"),
    ("ready_time", "Power-up to READY", "1 MHz clock, supplies ramped in 10 us, 2 seeds a corner"),
    ("supply_current", "Analog supply current", "after READY in the power-up transient, 2 seeds"),
    ("analog_supply_current", "Analog supply current", "normal operation, VIN at VCM"),
    ("bias_startup", "Bias start-up after VDDA passes 90%", "1 us and 1 ms ramps"),
    ("hbt_vce", "Largest npn13G2 collector-emitter voltage", "stress run at VDDA 3.0 and 3.6 V"),
    ("reverse_vbe", "Largest reverse VBE of the input pair", "stress run at VDDA 3.0 and 3.6 V"),
    ("overdrive_polarity", "VOUT beyond VCM on the driven side, VIN at a rail", "0 and 24 dB, VDDA 3.0 and 3.6 V"),
    ("unpowered_logic_isolation", "VIN current with VDDD off", "VIN 1 V above VCM, VDDA 3.0 and 3.6 V"),
    ("logic_bench", "Logic bench failures", "Verilator bench around a model of the analog"),
    ("logic_reset", "Unknown outputs after reset", "Icarus reset test"),
    ("flow_setup_slack", "Setup slack of the routed logic", "slow and fast corners, 5% derate"),
    ("flow_hold_slack", "Hold slack of the routed logic", "slow and fast corners, 5% derate"),
    ("flow_route", "Router violations", "routed logic"),
]

# rows shown in the range table instead
RANGE_ROW = re.compile(r"^(input|output)_(low|high)_(\d+)db$")
# and in the supply monitor's table, one mean and one sigma of each edge a corner
MONITOR_ROW = re.compile(r"^monitor_(rise|fall)_(mean|sigma)_(tt|slow_cold|fast_hot)$")


class DataError(Exception):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    detail: str
    value: float
    unit: str


@dataclass(frozen=True)
class Run:
    key: str
    folders: tuple
    values: tuple
    logged: tuple = ()


# inputs

def read_values(path):
    """The values of a run's spec/values.csv; fails on a missing file or an unreadable line."""
    if not path.is_file():
        raise DataError(f"{path}: missing")
    values = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise DataError(f"{path}: not a values table (header {','.join(HEADER)} expected)")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(HEADER):
                raise DataError(f"{path}:{line}: {len(fields)} fields")
            row, where, text, unit, _ = fields
            corner, _, detail = where.replace(",", " ", 1).partition(" ")
            if corner not in CORNERS:
                raise DataError(f"{path}:{line}: unknown corner in {where!r}")
            try:
                value = float(text)
            except ValueError:
                raise DataError(f"{path}:{line}: value {text!r} is no number") from None
            if not math.isfinite(value):
                raise DataError(f"{path}:{line}: value {text!r} is not finite")
            values.append(Value(row, corner, detail.strip(), value, unit))
    return values


def report_items(folder):
    """Status and text of each row of the run's report, by row name."""
    path = folder / "report.json"
    try:
        items = json.loads(path.read_text())["checks"]["spec"]["items"]
        return {item["name"]: (item["status"], item.get("text", "")) for item in items}
    except (OSError, ValueError, KeyError, TypeError) as failure:
        raise DataError(f"{path}: no readable spec items: {failure}") from failure


def logged_values(folder, row):
    """Values of `row` from the logs of its bench's runs that finished, for a row that the run kept no value of.

    The sign-off run records no value for a row once one of its runs fails,
    so the figures of the other runs are read from their logs. A run whose
    log shows an ngspice error, or prints the figure as no number, gives no
    value and is left out.
    """
    bench, name = row["figure"].split(".")
    place = folder / "spec" / bench
    if not place.is_dir():
        raise DataError(f"{place}: no runs of {bench}")
    corners = row.get("corners", CORNERS)
    values = []
    for run in sorted(place.iterdir()):
        match = RUN_FOLDER.match(run.name)
        if match is None:
            raise DataError(f"{run}: not a run folder")
        corner, sample, vdd = match.groups()
        if corner not in corners:
            continue
        logs = [run / "run.log", run / "command.log"]
        log = next((path for path in logs if path.is_file()), None)
        if log is None:
            raise DataError(f"{run}: no log")
        lines = log.read_text().splitlines()
        if any(FAILED_LINE.search(line) for line in lines):
            continue
        printed = [found.group(2).strip() for found in map(FIGURE_LINE.match, lines)
                   if found and found.group(1) == name]
        if not printed:
            continue
        detail = " ".join(filter(None, [f"sample {sample}" if sample else "", f"vdd={vdd}" if vdd else ""]))
        for text in printed:
            try:
                value = float(text)
            except ValueError:
                raise DataError(f"{log}: {name} = {text!r} in a run without an error") from None
            values.append(Value(row["name"], corner, detail, value, row.get("unit", "")))
    return values


def entries(config, key):
    """The entries under `key` ("spec" or "bench") of a configuration, those of its included files first."""
    path = ROOT / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise DataError(f"{path}: {failure}") from failure
    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += entries(name, key)
    return found + data.get(key, [])


def spec_rows(config):
    return entries(config, "spec")


def bench_names(config):
    return {bench["name"] for bench in entries(config, "bench")}


def own_rows(config, parent):
    names = {row["name"] for row in spec_rows(parent)}
    return [row for row in spec_rows(config) if row["name"] not in names]


def opamp_netlist(folder):
    """'extracted op amp' or 'schematic', from the op amp netlist that the run simulated."""
    path = folder / "netlists" / "opamp.spice"
    try:
        first = path.read_text().splitlines()[0]
    except (OSError, IndexError) as failure:
        raise DataError(f"{path}: no op amp netlist in the run") from failure
    return "extracted op amp" if "extracted" in first.lower() else "schematic"


def source(row, folders):
    bench = row["figure"].split(".")[0]
    if row["name"] in MODEL_ROWS:
        return "model"
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    netlists = {opamp_netlist(folder) for folder in folders}
    if len(netlists) != 1:
        raise DataError(f"the runs of {row['name']} simulated different op amp netlists: {sorted(netlists)}")
    return netlists.pop()


# summaries

def conditions(row):
    """Every point that a row expects, as (corner, sample or None, {name: value})."""
    corners = [corner for corner in row.get("corners", CORNERS) if corner in CORNERS]
    samples = row.get("samples") if not row.get("statistic") else None
    at = row.get("at", {})
    names = sorted(at)
    levels = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    points = []
    for corner in corners:
        for sample in range(1, samples + 1) if samples else [None]:
            for combination in itertools.product(*levels):
                points.append((corner, sample, dict(zip(names, combination))))
    return points


def matches(value, corner, sample, at):
    if value.corner != corner:
        return False
    found = SAMPLE.search(value.detail)
    if (int(found.group(1)) if found else None) != sample:
        return False
    return all(f"{name}={level}" in value.detail.split() for name, level in at.items())


def point_name(corner, sample, at):
    words = [corner] + ([f"seed {sample}"] if sample else []) + [f"{name} {level}" for name, level in at.items()]
    return " ".join(words)


@dataclass
class Summary:
    least: float
    typical: float
    greatest: float
    count: int
    missing: list


def summarise(row, values):
    """Least and greatest over every value, typical as the mean of those at tt; None when the row has none."""
    own = [value for value in values if value.row == row["name"]]
    if not own:
        return None
    unit = row.get("unit", "")
    for value in own:
        if value.unit != unit:
            raise DataError(f"row {row['name']}: unit {value.unit!r} in the run, {unit!r} in the configuration")
    missing = []
    expected = conditions(row)
    for corner in CORNERS:
        at_corner = [point for point in expected if point[0] == corner]
        absent = [point for point in at_corner if not any(matches(value, *point) for value in own)]
        if absent and len(absent) == len(at_corner) > 1:
            missing.append(f"{corner} (none of its {len(at_corner)} points)")
        else:
            missing += [point_name(*point) for point in absent]
    typical = [value.value for value in own if value.corner == "tt"]
    every = [value.value for value in own]
    return Summary(min(every), sum(typical) / len(typical) if typical else None, max(every), len(own), missing)


def number(value):
    if value is None:
        return "-"
    size = abs(value)
    if size >= 1000:
        return f"{value:.0f}"
    if size >= 100:
        return f"{value:.1f}"
    if size >= 10:
        return f"{value:.2f}"
    if size >= 0.01 or value == 0:
        return f"{value:.3g}"
    return f"{value:.1e}"


def limit(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    text = " and ".join(bounds)
    if row.get("stretch"):
        return f"stretch, {text}" if text else "none"
    return text or "none"


def table_line(cells):
    return "| " + " | ".join(cells) + " |"


def characteristics(rows, runs, sources, built, complete=("datasheet",)):
    """The characteristics table, one line a row, and notes on the points with no value.

    A row whose bench is not in `built` reads "not run"; any other row must
    have values in its run. In the runs named in `complete` every expected
    point must have a value, while the points that the sign-off run lacks
    are listed in the notes.
    """
    placed = {name: index for index, (name, _, _) in enumerate(LAYOUT)}
    ordered = sorted(rows, key=lambda row: placed.get(row["name"], len(LAYOUT)))
    lines = [
        table_line(["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Run"]),
        table_line(["---"] * 9),
    ]
    notes = []
    for row in ordered:
        if RANGE_ROW.match(row["name"]) or MONITOR_ROW.match(row["name"]):
            continue
        key = row["_run"]
        text = next(((parameter, condition) for name, parameter, condition in LAYOUT if name == row["name"]),
                    (row.get("about", row["name"]), ""))
        parameter, condition = text
        if row.get("corners") and set(row["corners"]) != set(CORNERS):
            condition = ", ".join(filter(None, [condition, " and ".join(row["corners"]) + " only"]))
        bench = row["figure"].split(".")[0]
        summary = summarise(row, runs[key].values) if key in runs and bench in built else None
        if bench in built and summary is None:
            raise DataError(f"row {row['name']}: no value in the {key} run, although its bench {bench} is built")
        unit = row.get("unit", "")
        if summary is None:
            cells = ["not run"] * 3
            origin, run = sources.get(row["name"], "not run"), "not run"
        else:
            cells = [number(summary.least), number(summary.typical), number(summary.greatest)]
            origin, run = sources[row["name"]], key
            if summary.missing and key in complete:
                raise DataError(f"row {row['name']}: no value at {', '.join(summary.missing)} in the {key} run")
            if row["name"] in runs[key].logged and not summary.missing:
                raise DataError(f"row {row['name']}: the {key} run reports a run without a value, "
                                "which its logs do not show")
            if summary.missing:
                note = f"- {parameter} ({row['name']}): no value at {', '.join(summary.missing)}."
                if row["name"] in runs[key].logged:
                    note += (f" The {key} run then keeps no value of the row, so the figures above are those"
                             " printed in the logs of its other runs.")
                notes.append(note)
        lines.append(table_line([parameter, condition, *cells, limit(row), unit, origin, run]))
    return lines, notes


def range_table(rows, runs):
    """Linear input and output range at each gain: tt, and the span common to the three corners."""
    found = {}
    for row in rows:
        match = RANGE_ROW.match(row["name"])
        if match and row["_run"] in runs:
            summary = summarise(row, runs[row["_run"]].values)
            if summary is None:
                raise DataError(f"row {row['name']}: no value in the {row['_run']} run")
            if summary.missing:
                raise DataError(f"row {row['name']}: no value at {', '.join(summary.missing)}")
            own = [value for value in runs[row["_run"]].values if value.row == row["name"]]
            tt = [value.value for value in own if value.corner == "tt"]
            # the span every corner covers: the highest low end and the lowest high end
            common = max(value.value for value in own) if match.group(2) == "low" else min(value.value for value in own)
            found[(match.group(1), match.group(2), int(match.group(3)))] = (sum(tt) / len(tt), common)
    lines = [
        table_line(["Gain", "Input, tt (V)", "Input, every corner (V)", "Output, tt (V)", "Output, every corner (V)"]),
        table_line(["---"] * 5),
    ]
    for gain in GAINS_DB:
        cells = [f"{gain} dB"]
        for side in ("input", "output"):
            for column in (0, 1):
                try:
                    low, high = found[(side, "low", gain)][column], found[(side, "high", gain)][column]
                except KeyError:
                    raise DataError(f"no {side} range at {gain} dB") from None
                cells.append(f"{low:.2f} to {high:.2f}")
        lines.append(table_line(cells))
    return lines


def monitor_table(rows, runs):
    """BIAS_OK's rising and falling thresholds at each corner: mean, sigma and the 6-sigma edge of each."""
    found = {}
    for row in rows:
        match = MONITOR_ROW.match(row["name"])
        if not match or row["_run"] not in runs:
            continue
        own = [value for value in runs[row["_run"]].values if value.row == row["name"]]
        if len(own) != 1 or own[0].corner != match.group(3):
            raise DataError(f"row {row['name']}: {len(own)} values in the {row['_run']} run, not one at "
                            f"{match.group(3)}")
        found[match.groups()] = own[0].value
    lines = [
        table_line(["Corner", "Rising, mean (V)", "Rising, sigma (mV)", "Rising, mean + 6 sigma (V)",
                    "Falling, mean (V)", "Falling, sigma (mV)", "Falling, mean - 6 sigma (V)",
                    "Hysteresis of the means (mV)"]),
        table_line(["---"] * 8),
    ]
    for corner in CORNERS:
        try:
            rise, rise_sigma = found[("rise", "mean", corner)], found[("rise", "sigma", corner)]
            fall, fall_sigma = found[("fall", "mean", corner)], found[("fall", "sigma", corner)]
        except KeyError:
            raise DataError(f"no supply monitor figures at {corner}") from None
        lines.append(table_line([corner, f"{rise:.3f}", f"{rise_sigma * 1e3:.1f}", f"{rise + 6 * rise_sigma:.3f}",
                                 f"{fall:.3f}", f"{fall_sigma * 1e3:.1f}", f"{fall - 6 * fall_sigma:.3f}",
                                 f"{(rise - fall) * 1e3:.0f}"]))
    return lines


# runs

def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DataError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def simulate(config, benches, corner, samples, out, cores):
    """One signoff sim run into `out`, then its stamp: command, revision and CPU time."""
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", str(out.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    before = os.times()
    result = subprocess.run(command, cwd=ROOT)
    after = os.times()
    if result.returncode != 0:
        raise DataError(f"{' '.join(command)} exited with {result.returncode}")
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    stamp = {"command": " ".join(command), "revision": revision(), "cpu_s": round(cpu, 1)}
    (out / "stamp.json").write_text(json.dumps(stamp, indent=1) + "\n")


def stamp(folder):
    path = folder / "stamp.json"
    try:
        data = json.loads(path.read_text())
        return {"command": str(data["command"]), "revision": str(data["revision"]), "cpu_s": float(data["cpu_s"])}
    except (OSError, ValueError, KeyError, TypeError) as failure:
        raise DataError(f"{path}: no readable stamp, so the run did not finish: {failure}") from failure


def characterise(corners, reuse, cores):
    jobs = [(BENCHES, corner, 0, RUNS / "bench" / corner) for corner in corners]
    jobs += [((OFFSET_BENCH,), corner, SEEDS, RUNS / "offsets" / corner) for corner in corners]
    for benches, corner, samples, out in jobs:
        if reuse and (out / "stamp.json").exists():
            continue
        simulate(CONFIG, benches, corner, samples, out, cores)


def plots_module():
    spec = importlib.util.spec_from_file_location("plots", DOC / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw_curves(reuse, cores):
    plots = plots_module()
    folders = {}
    for bench in ("curves", "waves"):
        out = PLOT_RUNS / bench
        if not (reuse and (out / "stamp.json").exists()):
            simulate("benches/plots.toml", (bench,), "tt", 0, out, cores)
        stamp(out)
        folders[bench] = out
    try:
        plots.gain_curves(folders["curves"] / "spec" / "curves" / "tt", opamp_netlist(folders["curves"]))
        plots.waveforms(folders["waves"] / "spec" / "waves" / "tt", opamp_netlist(folders["waves"]))
    except (OSError, ValueError) as failure:
        raise DataError(f"plots: {failure}") from failure


def signoff_values(folder):
    """The sign-off run's values, with those of its rows that the run kept none of read from the logs."""
    values = read_values(folder / "spec" / "values.csv")
    recorded = {value.row for value in values}
    items = report_items(folder)
    logged = []
    for row in spec_rows(SIGNOFF_CONFIG):
        status, _ = items.get(row["name"], ("", ""))
        if status == "error" and row["name"] not in recorded:
            values += logged_values(folder, row)
            logged.append(row["name"])
    return Run("sign-off", (folder,), tuple(values), tuple(logged))


def merged(folders, key):
    values = []
    for folder in folders:
        stamp(folder)
        values += read_values(folder / "spec" / "values.csv")
    return Run(key, tuple(folders), tuple(values))


# plots

def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    if path.stat().st_size > LARGEST_PNG:
        raise DataError(f"{path}: {path.stat().st_size} bytes, over {LARGEST_PNG}")


def noise_plot():
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        path = RUNS / "bench" / corner / "spec" / "noise_spectrum" / corner / "spectrum.txt"
        try:
            frequency, (density,) = measure.real_columns(path, 1)
        except ValueError as failure:
            raise DataError(str(failure)) from failure
        axes.loglog(frequency, density * 1e9, label=corner, linewidth=2 if corner == "tt" else 1)
    axes.set_yticks([10, 20, 50, 100, 200, 500])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Input noise at 24 dB, extracted op amp, estimated from .noise", fontsize=10)
    save(figure, "noise.png")


def per_seed(values, row, corner):
    """Values of `row` at `corner` by seed; fails unless every seed has one."""
    found = {}
    for value in values:
        if value.row == row and value.corner == corner:
            sample = SAMPLE.search(value.detail)
            if sample is None:
                raise DataError(f"row {row}: {corner} value without a seed")
            found[int(sample.group(1))] = value.value
    if sorted(found) != list(range(1, SEEDS + 1)):
        raise DataError(f"row {row}: seeds {sorted(found)} at {corner}, not 1 to {SEEDS}")
    return [found[seed] for seed in range(1, SEEDS + 1)]


def offsets_plot(run, limit_uv):
    figure, (before, after) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    seeds = np.arange(1, SEEDS + 1)
    for shift, (corner, colour) in enumerate(zip(CORNERS, ("C0", "C1", "C2"))):
        untrimmed = np.array(per_seed(run.values, "untrimmed_offset", corner)) / 1e3
        calibrated = per_seed(run.values, "offset_after_cal", corner)
        half_range = min(per_seed(run.values, "trim_range", corner))
        x = seeds + (shift - 1) * 0.2
        before.plot(x, untrimmed, "o", color=colour, markersize=4, label=corner)
        before.axhline(half_range, color=colour, linestyle="--", linewidth=0.8)
        before.axhline(-half_range, color=colour, linestyle="--", linewidth=0.8)
        after.plot(x, calibrated, "o", color=colour, markersize=4, label=corner)
    after.axhline(limit_uv, color="red", linewidth=1, label="limit")
    before.set_ylabel("untrimmed (mV)")
    after.set_ylabel("after calibration (uV)")
    after.set_xlabel("seed")
    after.set_xticks(seeds)
    after.set_ylim(0, limit_uv * 1.15)
    before.legend(fontsize=8, ncol=3)
    after.legend(fontsize=8, ncol=4)
    before.set_title("Input offset at mid-code and 24 dB, dashed: smallest trim half-range", fontsize=9)
    after.set_title("After the search, magnitude, worst of the five gains", fontsize=9)
    for axes in (before, after):
        axes.grid(True, alpha=0.3)
    save(figure, "offsets.png")


# document

def replace_block(text, name, lines):
    begin = f"<!-- {name}: generated by doc/datasheet.py, do not edit -->"
    end = f"<!-- end of generated {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DataError(f"{DATASHEET}: markers of the {name} block missing or out of order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def cpu_minutes(folders):
    return sum(stamp(folder)["cpu_s"] for folder in folders) / 60


def revisions(folders):
    names = sorted({stamp(folder)["revision"] for folder in folders})
    return f"revision {names[0]}" if len(names) == 1 else f"revisions {', '.join(names[:-1])} and {names[-1]}"


def agreement(first, second):
    """Points held by both runs, as {row: (count, largest difference)}."""
    def keyed(run):
        found = {}
        for value in run.values:
            found.setdefault((value.row, value.corner, value.detail), []).append(value.value)
        return found

    left, right = keyed(first), keyed(second)
    rows = {}
    for key in sorted(left.keys() & right.keys()):
        if len(left[key]) != len(right[key]):
            continue
        difference = max(abs(a - b) for a, b in zip(sorted(left[key]), sorted(right[key])))
        count, largest = rows.get(key[0], (0, 0.0))
        rows[key[0]] = (count + 1, max(largest, difference))
    return rows


def agreement_line(first, second):
    rows = agreement(first, second)
    if not rows:
        return f"- The {first.key} and {second.key} runs share no point."
    count = sum(points for points, _ in rows.values())
    names = ", ".join(sorted(rows))
    differing = {row: largest for row, (_, largest) in rows.items() if largest != 0}
    if not differing:
        return f"- The {first.key} and {second.key} runs share {count} points ({names}), and agree at every one."
    worst = ", ".join(f"{row} by {number(largest)}" for row, largest in sorted(differing.items()))
    return f"- The {first.key} and {second.key} runs share {count} points ({names}), and differ at most in {worst}."


def run_legend(signoff):
    bench = {corner: RUNS / "bench" / corner for corner in CORNERS}
    offsets = {corner: RUNS / "offsets" / corner for corner in CORNERS}
    plots = [PLOT_RUNS / name for name in ("curves", "waves")]
    times = ", ".join(f"{corner} {cpu_minutes([bench[corner]]):.1f} and {cpu_minutes([offsets[corner]]):.1f}"
                      for corner in CORNERS)
    return [
        f"- sign-off: `signoff run {SIGNOFF_CONFIG}` at revision {signoff['revision']}, every row with its "
        "locked sample count.",
        f"- datasheet: `signoff sim {CONFIG}` at {revisions([*bench.values(), *offsets.values()])}, "
        f"with {', '.join(BENCHES)} at each corner without mismatch and {OFFSET_BENCH} with {SEEDS} seeds a "
        f"corner. CPU minutes of the benches and of the seeds: {times}.",
        f"- plots: `signoff sim benches/plots.toml curves` and `waves` at tt at {revisions(plots)}, "
        f"{cpu_minutes(plots):.1f} CPU minutes.",
    ]


def signoff_stamp():
    path = SIGNOFF_RUN / "revision.txt"
    try:
        text = path.read_text().strip()
    except OSError as failure:
        raise DataError(f"{path}: the sign-off run's revision is not recorded") from failure
    if not text:
        raise DataError(f"{path}: empty")
    return {"revision": text}


def write(runs, signoff):
    signoff_rows = [{**row, "_run": "sign-off"} for row in spec_rows(SIGNOFF_CONFIG)]
    datasheet_rows = [{**row, "_run": "datasheet"} for row in own_rows(CONFIG, SIGNOFF_CONFIG)]
    rows = signoff_rows + datasheet_rows
    sources = {row["name"]: source(row, runs[row["_run"]].folders) for row in rows}
    table, notes = characteristics(rows, runs, sources, bench_names(CONFIG))
    ranges = range_table(rows, runs)
    monitor = monitor_table(rows, runs)

    text = DATASHEET.read_text()
    text = replace_block(text, "characteristics", table + ([""] + notes if notes else []))
    text = replace_block(text, "ranges", ranges)
    text = replace_block(text, "monitor", monitor)
    text = replace_block(text, "runs", run_legend(signoff) + [agreement_line(runs["sign-off"], runs["datasheet"])])
    DATASHEET.write_text(text)

    limit_uv = next(row["max"] for row in signoff_rows if row["name"] == "offset_after_cal")
    offsets_plot(runs["datasheet"], limit_uv)
    noise_plot()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="keep the runs that finished before")
    parser.add_argument("--corner", choices=CORNERS, help="run the characterisation at this corner alone, and write nothing")
    parser.add_argument("--cores", type=int, default=CORES, help="cores for each signoff sim run")
    arguments = parser.parse_args(argv)

    if arguments.corner:
        characterise([arguments.corner], arguments.reuse, arguments.cores)
        return
    characterise(CORNERS, arguments.reuse, arguments.cores)
    draw_curves(arguments.reuse, arguments.cores)
    signoff = signoff_stamp()
    folders = [RUNS / kind / corner for kind in ("bench", "offsets") for corner in CORNERS]
    runs = {
        "sign-off": signoff_values(SIGNOFF_RUN),
        "datasheet": merged(folders, "datasheet"),
    }
    write(runs, signoff)


if __name__ == "__main__":
    try:
        main()
    except DataError as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        sys.exit(1)
