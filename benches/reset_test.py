#!/usr/bin/env python3
"""Icarus reset test of rtl/calctl.sv from an unknown state."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "logic" / "reset_test.sv"

SUMMARY = re.compile(
    r"^reset test: (\d+) unknown output bits, (\d+) samples, (\d+) unknown before reset, "
    r"READY rose (\d+) times$"
)

# the test asserts RST_N twice and lets each calibration finish
READY_RISES = 2


def parse(text):
    """Unknown output bits from the test's output; garbled or incomplete output raises."""
    summaries = [match for match in map(SUMMARY.match, text.splitlines()) if match]
    if len(summaries) != 1:
        raise ValueError(f"expected one summary line, found {len(summaries)}")
    unknown, samples, before, rises = (int(group) for group in summaries[0].groups())
    if samples == 0:
        raise ValueError("the test took no sample")
    if before == 0:
        raise ValueError("every output was known before reset, so the test did not start from an unknown state")
    if rises != READY_RISES:
        raise ValueError(f"READY rose {rises} times, expected {READY_RISES}: the releases were not covered")
    listed = sum(1 for line in text.splitlines() if line.startswith("UNKNOWN "))
    if listed != unknown:
        raise ValueError(f"summary gives {unknown} unknown bits, {listed} are listed")
    return unknown


def run(rtl, workdir):
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise RuntimeError("iverilog not found on PATH")

    # a vvp image runs only on the vvp of the same Icarus release
    runtime = Path(compiler).with_name("vvp")
    if not runtime.exists():
        raise RuntimeError(f"no vvp beside {compiler}")

    image = workdir / "reset_test.vvp"
    build = subprocess.run(
        [compiler, "-g2012", "-Wall", "-o", str(image), str(TESTBENCH), str(rtl)],
        capture_output=True,
        text=True,
        timeout=120,
    )
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    result = subprocess.run([str(runtime), "-n", str(image)], capture_output=True, text=True, timeout=120)
    (workdir / "reset_test.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "calctl.sv")
    arguments = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        output = run(arguments.rtl.resolve(), Path(os.environ["SIGNOFF_DIR"]))
    else:
        with tempfile.TemporaryDirectory(prefix="reset_test_") as folder:
            output = run(arguments.rtl.resolve(), Path(folder))

    unknown = parse(output)
    for line in output.splitlines():
        if line.startswith("UNKNOWN ") or SUMMARY.match(line):
            print(line)
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"reset_test failed: {failure}", file=sys.stderr)
        sys.exit(1)
