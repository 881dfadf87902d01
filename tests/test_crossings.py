"""Generator of the crossing record (doc/crossings.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_figures_known_answer_keeps_every_value_in_order():
    text = "start_us = 4.07\nnoise\nstart_us = 12.5\npm_deg = 66.9\n"
    assert crossings.figures(text) == {"start_us": [4.07, 12.5], "pm_deg": [66.9]}


def test_figures_skip_garbled_and_empty_values():
    text = "pm_deg = 6x.9\nbw24_khz = \nrzgm_n = nan\nugf_mhz = 8.55\n"
    assert crossings.figures(text) == {"ugf_mhz": [8.55]}


def test_table_marks_missing_runs_and_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    run = tmp_path / "stability" / "sf"
    run.mkdir(parents=True)
    (run / "run.log").write_text("pm_deg = 66.9\nugf_mhz = 8.5\n")
    failed = tmp_path / "stability" / "fs"
    failed.mkdir()
    (failed / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.4e-05\n")
    lines = crossings.table("stability", ["pm_deg", "ugf_mhz"])
    assert "| sf | 66.9 | 8.5 |" in lines
    assert any(line.startswith("| fs | failed: doAnalyses: TRAN:  Timestep too small") for line in lines)
    assert "| ss_3v6_cold | not run | not run |" in lines


def test_supply_runs_are_listed_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    for supply, value in (("3.0", "1.27"), ("3.6", "1.33")):
        run = tmp_path / "stress" / f"sf_vdd_{supply}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"vce_max_v = {value}\n")
    lines = crossings.table("stress", ["vce_max_v"])
    assert "| sf, 3.0 V | 1.27 |" in lines
    assert "| sf, 3.6 V | 1.33 |" in lines


def test_without_runs_it_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path / "absent")
    with pytest.raises(SystemExit):
        crossings.main()


def test_a_stopped_run_fails_whatever_it_printed(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    run = tmp_path / "stress" / "ff_3v6_cold_vdd_3.6"
    run.mkdir(parents=True)
    (run / "run.log").write_text((ROOT / "tests" / "cases" / "stress_stopped.log").read_text())
    whole = tmp_path / "stress" / "ff_3v6_cold_vdd_3.0"
    whole.mkdir(parents=True)
    (whole / "run.log").write_text("vce_max_v = 1.27\nvbe_reverse_v = 1.18\npolarity_v = 0.8\n")
    lines = crossings.table("stress", ["vce_max_v", "vbe_reverse_v", "polarity_v"])
    row = next(line for line in lines if line.startswith("| ff_3v6_cold, 3.6 V |"))
    assert row.startswith("| ff_3v6_cold, 3.6 V | failed: doAnalyses: TRAN:  Timestep too small")
    assert "0.4193" not in row and "1.081" not in row
    assert "| ff_3v6_cold, 3.0 V | 1.27 | 1.18 | 0.8 |" in lines


def test_stopped_finds_the_stop_and_passes_a_whole_run():
    assert crossings.stopped("pm_deg = 66.9\ntran simulation(s) aborted\n") == "tran simulation(s) aborted"
    assert crossings.stopped("start_us = 2.7\nstart_us = 0\n") is None


def test_temperature_and_supply_runs_are_listed_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    for name, value in (("sf_temp_-40_vdd_3.6", "4.11"), ("sf_temp_100_vdd_3.0", "1.66"), ("fs_temp_-40_vdd_3.0", "9")):
        run = tmp_path / "startup" / name
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"start_us = {value}\n")
    lines = crossings.table("startup", ["start_us"])
    assert "| sf, -40 C, 3.6 V | 4.11 |" in lines
    assert "| sf, 100 C, 3.0 V | 1.66 |" in lines
    assert "| fs, -40 C, 3.0 V | 9 |" in lines and "| ss_3v6_cold | not run |" in lines


def test_record_names_its_revision_and_fails_without_one(tmp_path, monkeypatch):
    runs = tmp_path / "crossings" / "spec"
    (runs / "stability" / "sf").mkdir(parents=True)
    (runs / "stability" / "sf" / "run.log").write_text("pm_deg = 66.9\n")
    monkeypatch.setattr(crossings, "RUNS", runs)
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path / "crossings.md")
    with pytest.raises(SystemExit):
        crossings.main()
    (tmp_path / "crossings" / "revision.txt").write_text("abc1234\n")
    crossings.main()
    assert "on revision abc1234" in (tmp_path / "crossings.md").read_text()
