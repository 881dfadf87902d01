"""Headroom floor bench (benches/floor.py) and its record (doc/floor.py)."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import floor  # noqa: E402

spec = importlib.util.spec_from_file_location("floor_record", ROOT / "doc" / "floor.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)

CASES = ROOT / "tests" / "cases"


def test_supplies_fall_from_full_supply_in_50_mv_steps():
    steps = floor.supplies(lowest=2.8)
    assert steps == [3.0, 2.95, 2.9, 2.85, 2.8]
    assert len(floor.supplies()) == 21


def test_judged_takes_both_readings_and_either_sign():
    assert floor.judged(399e-6, -399e-6)
    assert not floor.judged(401e-6, 0.0)
    assert not floor.judged(0.0, -401e-6)
    assert not floor.judged(-401e-6, 10e-6)


def test_sample_floor_is_the_last_pass_before_the_first_failure():
    steps = [(3.0, True), (2.95, True), (2.9, False), (2.85, True), (2.8, False)]
    assert floor.sample_floor(steps) == 2.95


def test_sample_floor_without_a_pass_at_full_supply_is_none():
    assert floor.sample_floor([(3.0, False), (2.95, True)]) is None


@pytest.mark.parametrize("steps", [
    [],
    [(2.95, True), (2.9, True)],
    [(3.0, True), (2.9, True), (2.95, True)],
    [(3.0, True), (2.95, True), (2.95, True)],
])
def test_sample_floor_refuses_steps_out_of_order(steps):
    with pytest.raises(ValueError):
        floor.sample_floor(steps)


def test_run_floor_is_the_highest_sample_floor_in_either_order():
    assert floor.run_floor([2.55, 2.7, 2.6]) == 2.7
    assert floor.run_floor([2.7, 2.6, 2.55]) == 2.7
    assert floor.run_floor([2.6, None]) is None
    with pytest.raises(ValueError):
        floor.run_floor([])


def test_offsets_at_divides_by_each_gain():
    seen = []

    def point(settings):
        seen.append(settings)
        gain = next(gain for (db, gain), index in zip(floor.trim_search.GAINS.items(), range(5))
                    if settings[f"tap{index}"])
        return gain * (1e-4 if settings["t0"] else 2e-4)

    offsets = floor.offsets_at(point, 65)
    assert offsets == pytest.approx({0: 1e-4, 6: 1e-4, 12: 1e-4, 18: 1e-4, 24: 1e-4})
    assert all(settings["t6"] == 1 and settings["cal"] == 0 for settings in seen)


def test_step_line_reads_back():
    line = floor.step_line(2.85, 72, 73, -399e-6, 300e-6)
    assert line == "step 2.850 code 72 moved -1 here_uv -399.00 full_uv 300.00 pass"
    steps, stop = floor.parse_steps(line)
    assert steps == [(2.85, 72, -1, pytest.approx(-399e-6), pytest.approx(300e-6), True)]
    assert stop is None


def test_parse_steps_fails_on_garbled_lines():
    with pytest.raises(ValueError):
        floor.parse_steps((CASES / "floor_garbled.log").read_text())
    with pytest.raises(ValueError):
        floor.parse_steps("step 2.900 code 62 moved +1 here_uv nan full_uv 1.0 pass")
    with pytest.raises(ValueError):
        floor.parse_steps("step 2.900 code 62 here_uv 1.0 full_uv 1.0 pass")


def test_parse_steps_fails_on_a_verdict_the_offsets_do_not_give():
    with pytest.raises(ValueError):
        floor.parse_steps("step 2.900 code 62 moved +1 here_uv 1.0 full_uv 450.0 pass")


class FakeSession:
    """Calibration results by supply: (code, offset at that supply); offsets at 3.0 V by code."""

    def __init__(self, results, full_offsets):
        self.results = results
        self.full_offsets = full_offsets


def fake_measure(monkeypatch, results, full_offsets):
    def calibrate(sample):
        supply = sample.session.supply
        if supply not in results:
            raise RuntimeError("no operating point")
        code, offset = results[supply]
        return {"code": code, "offsets": {0: offset / 2, 24: offset}}

    def offsets_at(point, code):
        return {0: 0.0, 24: full_offsets[code]}

    monkeypatch.setattr(floor.trim_search, "calibrate", calibrate)
    monkeypatch.setattr(floor, "offsets_at", offsets_at)
    lines = []
    found = floor.measure(object(), object(), lines.append)
    return found, lines


def test_measure_stops_one_step_below_the_first_failure(monkeypatch):
    results = {3.0: (61, 80e-6), 2.95: (61, 70e-6), 2.9: (62, 100e-6), 2.85: (70, 90e-6),
               2.8: (74, 50e-6), 2.75: (75, 50e-6)}
    full_offsets = {61: 80e-6, 62: 210e-6, 70: 2.4e-3, 74: 3.6e-3, 75: 3.9e-3}
    (sample_floor, full_code), lines = fake_measure(monkeypatch, results, full_offsets)
    assert (sample_floor, full_code) == (2.9, 61)
    steps, stop = floor.parse_steps("\n".join(lines))
    assert [step[0] for step in steps] == [3.0, 2.95, 2.9, 2.85, 2.8]
    assert [step[2] for step in steps] == [0, 0, 1, 9, 13]
    assert stop is None


def test_measure_records_a_stop_below_a_failure(monkeypatch):
    results = {3.0: (61, 80e-6), 2.95: (61, 500e-6)}
    (sample_floor, _), lines = fake_measure(monkeypatch, results, {61: 80e-6})
    assert sample_floor == 3.0
    assert lines[-1] == "step 2.900 stopped: no operating point"


def test_measure_fails_when_a_step_above_every_failure_stops(monkeypatch):
    results = {3.0: (61, 80e-6), 2.95: (61, 90e-6)}
    with pytest.raises(RuntimeError):
        fake_measure(monkeypatch, results, {61: 80e-6})


def test_record_of_two_samples():
    logs = record.sample_logs(CASES / "floor_run")
    results, run = record.summary(logs)
    assert results[1][2] == 2.9
    assert results[2][2] == 2.85
    assert run == 2.9
    text = record.render(logs, "abc1234")
    assert "**Floor: 2.90 V** (target 2.60 V or below: not met)" in text
    assert "| 2.85 V | 72 | -1 | -399.0 | 300.0 | pass |" in text
    assert "| 2 | 73 | 2.85 V | 2.80 V | stopped at 2.75 V" in text
    assert "abc1234" in text


def test_record_marks_a_sample_without_steps(tmp_path):
    folder = tmp_path / "spec" / "floor" / "slow_cold_sample_3"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("floor failed: ngspice ended early\n")
    results, run = record.summary(record.sample_logs(tmp_path))
    assert run is None
    assert results[3][3] == "failed: floor failed: ngspice ended early"


def test_record_fails_on_a_garbled_log(tmp_path):
    folder = tmp_path / "spec" / "floor" / "slow_cold_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((CASES / "floor_garbled.log").read_text())
    with pytest.raises(ValueError):
        record.summary(record.sample_logs(tmp_path))


def test_record_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        record.sample_logs(tmp_path / "absent")


class ScriptedPoints:
    """Solves a point unless its supply is listed as failing once; prints VDDA as the bench asks."""

    def __init__(self, failing, printed=None):
        self.failing = set(failing)
        self.printed = printed
        self.supplies = []

    def solve(self, settings, commands=()):
        supply = settings["vdd"]
        self.supplies.append(supply)
        if supply in self.failing:
            self.failing.discard(supply)
            raise RuntimeError("no operating point")
        value = self.printed if self.printed is not None else float(supply)
        return [f"supply {value}", "value d 1e-6"]


def test_a_failed_point_is_bridged_from_its_neighbours_supply():
    points = ScriptedPoints({"2.7500"})
    floor.AtSupply(points, 2.75, 2.8).solve({"cal": 1})
    assert points.supplies == ["2.7500", "2.7875", "2.7750", "2.7625", "2.7500"]


def test_a_failed_point_without_a_bridge_fails():
    points = ScriptedPoints({"2.7500"})
    with pytest.raises(RuntimeError):
        floor.AtSupply(points, 2.75).solve({"cal": 1})


def test_a_point_at_the_wrong_supply_fails():
    with pytest.raises(RuntimeError):
        floor.AtSupply(ScriptedPoints(set(), printed=3.0), 2.75).solve({"cal": 1})
