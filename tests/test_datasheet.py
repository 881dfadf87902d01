"""Tables of the datasheet generator (doc/datasheet.py)."""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

Value = datasheet.Value


def values(row, pairs, unit="uV"):
    return [Value(row, corner, detail, value, unit) for corner, detail, value in pairs]


# values.csv

def test_read_values_known_answer():
    read = datasheet.read_values(CASES / "values_good.csv")
    assert len(read) == 8
    assert read[0] == Value("phase_margin", "tt", "", 74.278, "deg")
    assert read[4] == Value("offset_after_cal", "tt", "sample 2", 128.92, "uV")
    assert read[5].corner == "tt" and read[5].detail == "sigma of 2 samples"
    assert read[7] == Value("hbt_vce", "tt", "vdd=3.6", 1.21, "V")


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_header.csv", "values_corner.csv", "no_such.csv"])
def test_read_values_bad_input_fails(name):
    with pytest.raises(datasheet.DataError):
        datasheet.read_values(CASES / name)


# summaries

ROW = {"name": "offset_after_cal", "unit": "uV", "samples": 2, "corners": ["tt", "slow_cold", "fast_hot"]}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_least_and_greatest_in_either_order(order):
    pairs = [("tt", "sample 1", 120.0), ("tt", "sample 2", 130.0), ("slow_cold", "sample 1", 90.0),
             ("slow_cold", "sample 2", 95.0), ("fast_hot", "sample 1", 210.0), ("fast_hot", "sample 2", 150.0)]
    summary = datasheet.summarise(ROW, values("offset_after_cal", pairs[::order]))
    assert summary.least == 90.0
    assert summary.greatest == 210.0
    assert summary.typical == pytest.approx(125.0)
    assert summary.missing == []


def test_summary_signed_values():
    pairs = [("tt", "sample 1", -3000.0), ("tt", "sample 2", 900.0), ("slow_cold", "sample 1", 2500.0),
             ("slow_cold", "sample 2", -100.0), ("fast_hot", "sample 1", -3500.0), ("fast_hot", "sample 2", 10.0)]
    summary = datasheet.summarise({**ROW, "name": "untrimmed"}, values("untrimmed", pairs))
    assert (summary.least, summary.greatest) == (-3500.0, 2500.0)
    assert summary.typical == pytest.approx(-1050.0)


def test_summary_lists_a_missing_seed():
    pairs = [("tt", "sample 1", 120.0), ("slow_cold", "sample 1", 90.0), ("slow_cold", "sample 2", 95.0),
             ("fast_hot", "sample 1", 210.0), ("fast_hot", "sample 2", 150.0)]
    summary = datasheet.summarise(ROW, values("offset_after_cal", pairs))
    assert summary.missing == ["tt seed 2"]
    assert summary.typical == 120.0


def test_summary_lists_a_missing_supply():
    row = {"name": "hbt_vce", "unit": "V", "at": {"vdd": [3.0, 3.6]}, "corners": ["tt"]}
    summary = datasheet.summarise(row, values("hbt_vce", [("tt", "vdd=3.0", 1.13)], unit="V"))
    assert summary.missing == ["tt vdd 3.6"]


def test_summary_without_values_is_none():
    assert datasheet.summarise(ROW, values("phase_margin", [("tt", "", 74.0)])) is None


def test_summary_unit_mismatch_fails():
    with pytest.raises(datasheet.DataError, match="unit"):
        datasheet.summarise(ROW, values("offset_after_cal", [("tt", "sample 1", 0.12)], unit="mV"))


# tables

def rows():
    return [
        {"name": "phase_margin", "figure": "stability.pm_deg", "min": 55, "unit": "deg", "_run": "sign-off"},
        {"name": "model_agreement", "figure": "model.bw24_error_pct", "max": 15, "unit": "%", "_run": "sign-off"},
        {"name": "slew_rise", "figure": "slew.slew_rise_v_per_us", "stretch": True, "unit": "V/us",
         "_run": "datasheet"},
    ]


def runs():
    signoff = values("phase_margin", [("tt", "", 74.3), ("slow_cold", "", 76.8), ("fast_hot", "", 70.9)], "deg")
    bench = values("slew_rise", [("tt", "", 5.2), ("slow_cold", "", 4.1), ("fast_hot", "", 6.3)], "V/us")
    return {
        "sign-off": datasheet.Run("sign-off", (CASES,), tuple(signoff)),
        "datasheet": datasheet.Run("datasheet", (CASES,), tuple(bench)),
    }


SOURCES = {"phase_margin": "extracted op amp", "model_agreement": "model", "slew_rise": "extracted op amp"}
BUILT = {"stability", "slew"}


def test_characteristics_rows():
    lines, notes = datasheet.characteristics(rows(), runs(), SOURCES, BUILT)
    assert lines[2] == "| Loop phase margin | 0 dB | 70.90 | 74.30 | 76.80 | at least 55 | deg | extracted op amp | sign-off |"
    assert lines[3].startswith("| Model 24 dB bandwidth against the transistors | same corner | not run | not run | "
                               "not run | at most 15 | % | model | not run |")
    assert lines[4] == ("| Slew rate, rising | 0 dB, 10% to 90% of a 0.8 V step | 4.1 | 5.2 | 6.3 | none | V/us | "
                        "extracted op amp | datasheet |")
    assert notes == []


def test_characteristics_follow_the_layout_order():
    lines, _ = datasheet.characteristics(rows()[::-1], runs(), SOURCES, BUILT)
    assert [line.split(" | ")[0] for line in lines[2:]] == [
        "| Loop phase margin", "| Model 24 dB bandwidth against the transistors", "| Slew rate, rising"]


def test_characteristics_built_bench_without_values_fails():
    empty = runs()
    empty["datasheet"] = datasheet.Run("datasheet", (CASES,), ())
    with pytest.raises(datasheet.DataError, match="slew_rise"):
        datasheet.characteristics(rows(), empty, SOURCES, BUILT)


def test_characteristics_note_a_missing_corner():
    partial = runs()
    partial["sign-off"] = datasheet.Run("sign-off", (CASES,), partial["sign-off"].values[:2])
    _, notes = datasheet.characteristics(rows(), partial, SOURCES, BUILT)
    assert notes == ["- Loop phase margin (phase_margin): no value at fast_hot."]


def test_characteristics_incomplete_datasheet_run_fails():
    partial = runs()
    partial["datasheet"] = datasheet.Run("datasheet", (CASES,), partial["datasheet"].values[1:])
    with pytest.raises(datasheet.DataError, match="no value at tt in the datasheet run"):
        datasheet.characteristics(rows(), partial, SOURCES, BUILT)


def test_summary_names_a_corner_with_no_point():
    pairs = [("tt", "sample 1", 120.0), ("tt", "sample 2", 121.0), ("fast_hot", "sample 2", 150.0)]
    summary = datasheet.summarise(ROW, values("offset_after_cal", pairs))
    assert summary.missing == ["slow_cold (none of its 2 points)", "fast_hot seed 1"]


def range_rows_and_run(order):
    rows, found = [], []
    for side in ("input", "output"):
        for end in ("low", "high"):
            for gain in datasheet.GAINS_DB:
                name = f"{side}_{end}_{gain}db"
                rows.append({"name": name, "unit": "V", "at": {"vdd": 3.0}, "_run": "sign-off"})
                base = 0.5 if end == "low" else 2.5
                pairs = [("tt", "vdd=3.0", base), ("slow_cold", "vdd=3.0", base + 0.1),
                         ("fast_hot", "vdd=3.0", base - 0.1)]
                found += values(name, pairs[::order], "V")
    return rows, {"sign-off": datasheet.Run("sign-off", (CASES,), tuple(found))}


@pytest.mark.parametrize("order", [1, -1])
def test_range_table_takes_the_common_span(order):
    rows, run = range_rows_and_run(order)
    lines = datasheet.range_table(rows, run)
    assert lines[2] == "| 0 dB | 0.50 to 2.50 | 0.60 to 2.40 | 0.50 to 2.50 | 0.60 to 2.40 |"
    assert len(lines) == 7


def test_range_table_missing_corner_fails():
    rows, run = range_rows_and_run(1)
    run["sign-off"] = datasheet.Run("sign-off", (CASES,), run["sign-off"].values[1:])
    with pytest.raises(datasheet.DataError, match="no value at tt"):
        datasheet.range_table(rows, run)


def test_number_formats():
    assert [datasheet.number(value) for value in (15598.43, 144.5, 17.631, 6.8592, 0.044, 5.4e-6, None)] == [
        "15598", "144.5", "17.63", "6.86", "0.044", "5.4e-06", "-"]


def test_limit_texts():
    assert datasheet.limit({"max": 400}) == "at most 400"
    assert datasheet.limit({"min": 55}) == "at least 55"
    assert datasheet.limit({"max": 20, "stretch": True}) == "stretch, at most 20"
    assert datasheet.limit({"stretch": True}) == "none"


# seeds, stamps and markers

def test_per_seed_in_seed_order():
    pairs = [("tt", f"sample {seed}", float(seed)) for seed in range(datasheet.SEEDS, 0, -1)]
    assert datasheet.per_seed(values("untrimmed_offset", pairs), "untrimmed_offset", "tt") == [
        float(seed) for seed in range(1, datasheet.SEEDS + 1)]


def test_per_seed_missing_seed_fails():
    pairs = [("tt", f"sample {seed}", 1.0) for seed in range(1, datasheet.SEEDS)]
    with pytest.raises(datasheet.DataError, match="seeds"):
        datasheet.per_seed(values("untrimmed_offset", pairs), "untrimmed_offset", "tt")


def test_stamp_known_answer_and_missing(tmp_path):
    with pytest.raises(datasheet.DataError, match="did not finish"):
        datasheet.stamp(tmp_path)
    (tmp_path / "stamp.json").write_text(json.dumps({"command": "signoff sim", "revision": "abc1234", "cpu_s": 61}))
    assert datasheet.stamp(tmp_path) == {"command": "signoff sim", "revision": "abc1234", "cpu_s": 61.0}
    (tmp_path / "stamp.json").write_text('{"command": "signoff sim"')
    with pytest.raises(datasheet.DataError):
        datasheet.stamp(tmp_path)


MARKED = """# Title

<!-- table: generated by doc/datasheet.py, do not edit -->
old
<!-- end of generated table -->

after
"""


def test_replace_block():
    text = datasheet.replace_block(MARKED, "table", ["| a |", "| b |"])
    assert text == MARKED.replace("old", "| a |\n| b |")


def test_replace_block_without_markers_fails():
    with pytest.raises(datasheet.DataError):
        datasheet.replace_block(MARKED, "ranges", ["x"])
    with pytest.raises(datasheet.DataError):
        datasheet.replace_block(MARKED + MARKED, "table", ["x"])


# sign-off run

def ready_row():
    return next(row for row in datasheet.spec_rows(datasheet.SIGNOFF_CONFIG) if row["name"] == "ready_time")


def test_signoff_values_reads_the_logs_of_a_row_with_a_failed_run():
    run = datasheet.signoff_values(CASES / "signoff_run")
    assert run.logged == ("ready_time",)
    ready = sorted((value.corner, value.detail, value.value) for value in run.values if value.row == "ready_time")
    assert ready == [("fast_hot", "sample 1", 143.9), ("fast_hot", "sample 2", 146.0),
                     ("slow_cold", "sample 1", 145.1), ("slow_cold", "sample 2", 144.2),
                     ("tt", "sample 1", 144.504)]
    summary = datasheet.summarise(ready_row(), run.values)
    assert summary.missing == ["tt seed 2"]
    assert (summary.least, summary.typical, summary.greatest) == (143.9, 144.504, 146.0)


def test_logged_values_garbled_figure_fails(tmp_path):
    shutil.copytree(CASES / "signoff_run", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "powerup" / "slow_cold_sample_1" / "run.log"
    log.write_text(log.read_text().replace("ready_us = 145.1", "ready_us = 14x5"))
    with pytest.raises(datasheet.DataError, match="14x5"):
        datasheet.logged_values(tmp_path / "run", ready_row())


def test_signoff_values_without_report_fails(tmp_path):
    shutil.copytree(CASES / "signoff_run", tmp_path / "run")
    (tmp_path / "run" / "report.json").unlink()
    with pytest.raises(datasheet.DataError, match="report.json"):
        datasheet.signoff_values(tmp_path / "run")


def test_logged_row_without_a_failed_run_fails(tmp_path):
    shutil.copytree(CASES / "signoff_run", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "powerup" / "tt_sample_2" / "run.log"
    log.write_text((tmp_path / "run" / "spec" / "powerup" / "tt_sample_1" / "run.log").read_text())
    run = datasheet.signoff_values(tmp_path / "run")
    row = {**ready_row(), "_run": "sign-off"}
    with pytest.raises(datasheet.DataError, match="logs do not show"):
        datasheet.characteristics([row], {"sign-off": run}, {"ready_time": "extracted op amp"}, {"powerup"})


def test_agreement_in_either_order():
    first = datasheet.Run("sign-off", (CASES,), tuple(
        values("offset_after_cal", [("tt", "sample 1", 120.0), ("tt", "sample 2", 130.0)])
        + values("phase_margin", [("tt", "", 74.0)], "deg")))
    second = datasheet.Run("datasheet", (CASES,), tuple(
        values("offset_after_cal", [("tt", "sample 2", 130.5), ("tt", "sample 1", 120.0)])
        + values("slew_rise", [("tt", "", 5.2)], "V/us")))
    assert datasheet.agreement(first, second) == {"offset_after_cal": (2, 0.5)}
    assert datasheet.agreement(second, first) == {"offset_after_cal": (2, 0.5)}
    assert datasheet.agreement_line(first, second) == (
        "- The sign-off and datasheet runs share 2 points (offset_after_cal), and differ at most in "
        "offset_after_cal by 0.5.")
    assert datasheet.agreement_line(first, first).endswith("and agree at every one.")


# supply monitor

MONITOR = {("rise", "tt"): (2.800, 0.0699), ("fall", "tt"): (2.700, 0.0674),
           ("rise", "slow_cold"): (2.786, 0.0591), ("fall", "slow_cold"): (2.686, 0.0569),
           ("rise", "fast_hot"): (2.812, 0.0826), ("fall", "fast_hot"): (2.713, 0.0797)}


def monitor_case(order=1, drop=None):
    rows, found = [], []
    for (edge, corner), (mean, sigma) in list(MONITOR.items())[::order]:
        for statistic, value in (("mean", mean), ("sigma", sigma)):
            name = f"monitor_{edge}_{statistic}_{corner}"
            rows.append({"name": name, "unit": "V", "_run": "sign-off"})
            if name != drop:
                found.append(Value(name, corner, f"{statistic} of 20 samples", value, "V"))
    return rows, {"sign-off": datasheet.Run("sign-off", (), tuple(found))}


@pytest.mark.parametrize("order", [1, -1])
def test_monitor_table_known_answer_in_either_order(order):
    rows, run = monitor_case(order)
    lines = datasheet.monitor_table(rows, run)
    assert lines[2] == "| tt | 2.800 | 69.9 | 3.219 | 2.700 | 67.4 | 2.296 | 100 |"
    assert lines[3] == "| slow_cold | 2.786 | 59.1 | 3.141 | 2.686 | 56.9 | 2.345 | 100 |"
    assert lines[4].startswith("| fast_hot | 2.812 | 82.6 | 3.308 | 2.713 | 79.7 | 2.235 |")


def test_monitor_table_missing_figure_fails():
    rows, run = monitor_case(drop="monitor_fall_sigma_slow_cold")
    with pytest.raises(datasheet.DataError):
        datasheet.monitor_table(rows, run)


def test_monitor_rows_stay_out_of_the_characteristics():
    rows, run = monitor_case()
    lines, notes = datasheet.characteristics(rows, run, {row["name"]: "schematic" for row in rows}, set())
    assert len(lines) == 2 and notes == []
