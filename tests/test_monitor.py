"""Monitor bench (benches/monitor.sp) on stand-ins with known edges."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(tmp_path, **params):
    standin = (CASES / "monitor_standin.sp").read_text()
    for name, value in params.items():
        standin, count = re.subn(rf"\b{name}=[\d.]+", f"{name}={value}", standin, count=1)
        assert count == 1
    bench = (ROOT / "benches" / "monitor.sp").read_text().split("\n", 1)[1]
    deck = tmp_path / "monitor.sp"
    deck.write_text("* monitor on stand-ins\n" + standin + bench)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_known_edges(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["rise_v"] == pytest.approx(2.8, abs=1e-3)
    assert figures["fall_v"] == pytest.approx(2.7, abs=1e-3)
    assert figures["hysteresis_mv"] == pytest.approx(100, abs=2)


def test_edges_in_the_other_order(tmp_path):
    code, figures = run(tmp_path, rise=2.75, fall=2.9)
    assert code == 0
    assert figures["rise_v"] == pytest.approx(2.75, abs=1e-3)
    assert figures["fall_v"] == pytest.approx(2.9, abs=1e-3)
    assert figures["hysteresis_mv"] == pytest.approx(-150, abs=2)


def test_monitor_that_never_rises_fails(tmp_path):
    code, figures = run(tmp_path, rise=3.5)
    assert code != 0
    assert "rise_v" not in figures


def test_core_that_does_not_conduct_fails(tmp_path):
    code, figures = run(tmp_path, core=0)
    assert code != 0
    assert "rise_v" not in figures
