"""Icarus runs of the calibration logic (rtl/calctl.sv)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "calctl.sv"
TESTBENCH = ROOT / "tests" / "cases" / "calctl_search_tb.sv"

# threshold in LSB and the code the search must end on: the largest code not above it
CASES = [
    (-0.5, 0),
    (0.0, 0),
    (1.0, 1),
    (37.3, 37),
    (63.7, 63),
    (64.0, 64),
    (90.6, 90),
    (126.5, 126),
    (127.0, 127),
    (127.9, 127),
]


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    compiler = shutil.which("iverilog")
    if compiler is None:
        pytest.fail("iverilog not found on PATH")

    # A vvp image only runs on the vvp of the same Icarus release, so take the one
    # installed beside the compiler.
    runtime = Path(compiler).with_name("vvp")
    if not runtime.exists():
        pytest.fail(f"no vvp beside {compiler}")

    image = tmp_path_factory.mktemp("calctl") / "calctl_search.vvp"
    subprocess.run(
        [compiler, "-g2012", "-Wall", "-o", str(image), str(TESTBENCH), str(RTL)],
        check=True,
        capture_output=True,
        text=True,
    )
    return runtime, image


@pytest.mark.parametrize("threshold,expected", CASES)
def test_search_final_code(simulation, threshold, expected):
    runtime, image = simulation
    run = subprocess.run(
        [str(runtime), "-n", str(image), f"+threshold={threshold}", f"+expected={expected}"],
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    assert "RESULT PASS" in run.stdout, run.stdout

    # ready must come well inside the specification's 200 us at 1 MHz
    cycles = int(re.search(r"ready_cycles=(\d+)", run.stdout).group(1))
    assert cycles <= 135, run.stdout


DROP_TESTBENCH = ROOT / "tests" / "cases" / "calctl_drop_tb.sv"

# Cycles after reset at which bias_ok drops for one clock: the first wait, the
# first decision's reset, window and strobe, a later decision, the last
# decision's hand-over to the tap, and twice after ready.
DROP_CYCLES = [8, 20, 24, 30, 31, 75, 126, 127, 128, 140, 400]


@pytest.fixture(scope="module")
def drop_simulation(tmp_path_factory):
    compiler = shutil.which("iverilog")
    if compiler is None:
        pytest.fail("iverilog not found on PATH")
    runtime = Path(compiler).with_name("vvp")
    image = tmp_path_factory.mktemp("calctl") / "calctl_drop.vvp"
    subprocess.run(
        [compiler, "-g2012", "-Wall", "-o", str(image), str(DROP_TESTBENCH), str(RTL)],
        check=True,
        capture_output=True,
        text=True,
    )
    return runtime, image


@pytest.mark.parametrize("drop", DROP_CYCLES)
def test_bias_drop_leaves_no_tap_in_a_decision(drop_simulation, drop):
    runtime, image = drop_simulation
    run = subprocess.run(
        [str(runtime), "-n", str(image), "+threshold=37.3", "+expected=37", f"+drop={drop}"],
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    assert "RESULT PASS" in run.stdout, run.stdout
