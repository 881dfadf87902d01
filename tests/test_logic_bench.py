"""Logic bench and reset test of the calibration logic: parsing, and runs on changed RTL."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "calctl.sv"
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402
import reset_test  # noqa: E402


# Logic bench output

def test_logic_bench_known_answer():
    assert logic_bench.parse((CASES / "logic_bench_two_failures.txt").read_text()) == 2


def test_logic_bench_clean_summary():
    assert logic_bench.parse("logic bench: 354 cases, 1126190 checks, 0 failures\n") == 0


def test_logic_bench_miscounted_failures_fail():
    with pytest.raises(ValueError):
        logic_bench.parse((CASES / "logic_bench_miscounted.txt").read_text())


def test_logic_bench_missing_summary_fails():
    text = (CASES / "logic_bench_two_failures.txt").read_text()
    with pytest.raises(ValueError):
        logic_bench.parse(text.replace("logic bench:", "logic bench stopped:"))


def test_logic_bench_truncated_summary_fails():
    with pytest.raises(ValueError):
        logic_bench.parse("logic bench: 354 cases, 1126190 checks, 0 fail")


def test_logic_bench_two_summaries_fail():
    line = "logic bench: 354 cases, 1126190 checks, 0 failures\n"
    with pytest.raises(ValueError):
        logic_bench.parse(line + line)


def test_logic_bench_without_cases_fails():
    with pytest.raises(ValueError):
        logic_bench.parse("logic bench: 0 cases, 0 checks, 0 failures\n")


def test_logic_bench_empty_output_fails():
    with pytest.raises(ValueError):
        logic_bench.parse("")


# Reset test output

def test_reset_test_known_answer():
    assert reset_test.parse((CASES / "reset_test_three_unknown.txt").read_text()) == 3


def test_reset_test_one_release_fails():
    with pytest.raises(ValueError):
        reset_test.parse((CASES / "reset_test_one_ready.txt").read_text())


def test_reset_test_known_start_fails():
    line = "reset test: 0 unknown output bits, 4121 samples, 0 unknown before reset, READY rose 2 times\n"
    with pytest.raises(ValueError):
        reset_test.parse(line)


def test_reset_test_miscounted_bits_fail():
    text = (CASES / "reset_test_three_unknown.txt").read_text()
    with pytest.raises(ValueError):
        reset_test.parse(text.replace("UNKNOWN cmn is x at 1.001 us\n", ""))


def test_reset_test_missing_summary_fails():
    with pytest.raises(ValueError):
        reset_test.parse("UNKNOWN tap[0] is x at 1.001 us\n")


# Runs

def changed_rtl(folder, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    copy = folder / "calctl.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_reset_test_clean_rtl(tmp_path):
    assert reset_test.parse(reset_test.run(RTL, tmp_path)) == 0


def test_reset_test_counts_a_tap_left_out_of_reset(tmp_path):
    # every bit of tap stays unknown through the reset
    rtl = changed_rtl(tmp_path, "            tap      <= '0;\n", "")
    assert reset_test.parse(reset_test.run(rtl, tmp_path)) == 5


def test_logic_bench_catches_the_planted_fault(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch not found on PATH")
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl" / "calctl.sv")
    subprocess.run(
        ["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "cmn_opens_before_fb.patch")],
        cwd=copy,
        check=True,
        capture_output=True,
    )
    output = logic_bench.run(copy / "rtl" / "calctl.sv", tmp_path)
    assert logic_bench.parse(output) > 0
    assert "INN floats" in output
