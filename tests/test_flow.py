"""Slack and route figures of the OpenROAD flow (flow/run.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_slack_known_answer():
    setup, hold = flow_run.worst_slack((CASES / "flow_slack.log").read_text())
    assert setup == pytest.approx(-0.8125)
    assert hold == pytest.approx(-0.0420)


def test_slack_worst_in_both_orders():
    lines = (CASES / "flow_slack.log").read_text().splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    assert swapped != "\n".join(lines) + "\n"
    assert flow_run.worst_slack(swapped) == pytest.approx((-0.8125, -0.0420))
    other = "slack slow setup 5.0000 hold -0.2000\nslack fast setup -3.0000 hold 0.1000\n"
    assert flow_run.worst_slack(other) == pytest.approx((-3.0, -0.2))


def test_slack_missing_corner_fails():
    with pytest.raises(RuntimeError, match="corners"):
        flow_run.worst_slack("slack slow setup 298.9230 hold 0.3853\n")
    with pytest.raises(RuntimeError):
        flow_run.worst_slack("")


def test_slack_garbled_fails():
    with pytest.raises(RuntimeError):
        flow_run.worst_slack((CASES / "flow_slack_garbled.log").read_text())


def test_slack_session_error_fails():
    text = "[ERROR STA-0562] report_worst_slack -corner is not a known keyword or flag.\n"
    with pytest.raises(RuntimeError, match="error"):
        flow_run.worst_slack(text + (CASES / "flow_slack.log").read_text())


def test_slack_without_paths_fails():
    with pytest.raises(RuntimeError, match="no timed path"):
        flow_run.worst_slack("slack slow setup INF hold 0.3853\nslack fast setup 299.4419 hold 0.1303\n")


def test_route_known_answer():
    log = (CASES / "flow_route.log").read_text()
    assert flow_run.route_violations(log, (CASES / "flow_route_drc.rpt").read_text()) == 2


def test_route_clean():
    log = "[INFO DRT-0199]   Number of violations = 80.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow_run.route_violations(log, "") == 0


def test_route_report_disagrees_fails():
    with pytest.raises(RuntimeError, match="report lists"):
        flow_run.route_violations((CASES / "flow_route.log").read_text(), "")


def test_route_missing_count_fails():
    with pytest.raises(RuntimeError, match="no violation count"):
        flow_run.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        flow_run.read(tmp_path / "5_route_drc.rpt")
