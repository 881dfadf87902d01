"""Gain-error bench (benches/gain_error.py): parsing, retries and one ngspice run."""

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


def test_measure_retries_with_other_options():
    calls = []

    def run(setting_db, options):
        calls.append(options)
        return "ac simulation(s) aborted\n" if len(calls) < 3 else "gain_db = 17.98\n"

    assert gain_error.measure(run, 18) == pytest.approx(17.98)
    assert calls == list(gain_error.ATTEMPTS)


def test_measure_fails_when_every_attempt_fails():
    with pytest.raises(RuntimeError, match="no operating point"):
        gain_error.measure(lambda setting_db, options: "gain_db = \n", 12)


def test_ngspice_known_answer(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text((CASES / "gain_divider.sp").read_text())
    output = gain_error.run_ngspice(deck, tmp_path)
    assert gain_error.parse_gain(output) == pytest.approx(-6.0206, abs=1e-3)


def test_deck_selects_one_tap():
    text = gain_error.deck_text("h.spice", "n.spice", ROOT, 12, "pivrel=0.1")
    assert ".param tap0=0 tap1=0 tap2=1 tap3=0 tap4=0" in text
    assert ".option pivrel=0.1" in text


def test_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "gain_error.py")], env=environment,
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert "error_db" not in run.stdout


def test_last_point_known_answer():
    voltages = gain_error.last_point((CASES / "settle_case.ascii").read_text())
    assert voltages == {"a": pytest.approx(1.0), "b": pytest.approx(0.9948726520)}


def test_last_point_leaves_out_device_nodes():
    voltages = gain_error.last_point((CASES / "settle_internal.ascii").read_text())
    assert set(voltages) == {"a", "b"}
    assert voltages["b"] == pytest.approx(0.9948726520)


def test_last_point_truncated_fails():
    with pytest.raises(RuntimeError):
        gain_error.last_point((CASES / "settle_truncated.ascii").read_text())


def test_last_point_garbled_fails():
    with pytest.raises(RuntimeError):
        gain_error.last_point("Title: nothing\nNo. Variables: x\n")


def test_seed_text_known_answer():
    assert gain_error.seed_text({"xdut.nb": 0.75}) == ".nodeset v(xdut.nb)=0.75\n"
