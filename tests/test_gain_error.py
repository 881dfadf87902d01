"""Gain-error bench (benches/gain_error.py): parsing and one ngspice run."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import gain_error  # noqa: E402


def test_parse_gain_known_answer():
    assert gain_error.parse_gain("noise\ngain_db = 23.9652\n") == pytest.approx(23.9652)


def test_parse_gain_empty_figure_fails():
    assert gain_error.parse_gain("gain_db = \n") is None


def test_parse_gain_garbled_figure_fails():
    assert gain_error.parse_gain("gain_db = 23.9x\n") is None


def test_parse_gain_with_an_error_fails():
    output = "Error: The operating point could not be simulated successfully.\ngain_db = 23.9\n"
    assert gain_error.parse_gain(output) is None


def test_gain_error_both_signs():
    assert gain_error.gain_error(23.9, 24) == pytest.approx(0.1)
    assert gain_error.gain_error(24.1, 24) == pytest.approx(0.1)
    assert gain_error.gain_error(6.05, 6) == pytest.approx(0.05)


def test_ngspice_known_answer(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text((CASES / "gain_divider.sp").read_text())
    output = gain_error.settled.run_batch(deck, tmp_path)
    assert gain_error.parse_gain(output) == pytest.approx(-6.0206, abs=1e-3)


def test_setting_closes_one_tap_in_normal_operation():
    assert gain_error.setting(12) == {"cal": 0, "fb": 0, "cmn": 0, "tap0": 0, "tap1": 0, "tap2": 1, "tap3": 0, "tap4": 0}


def test_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "gain_error.py")], env=environment,
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert "error_db" not in run.stdout
