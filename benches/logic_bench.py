#!/usr/bin/env python3
"""Self-checking Verilator bench of rtl/calctl.sv around a model of the analog."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
SOURCES = [BENCH / "analog_model.sv", BENCH / "logic_bench.sv"]

SUMMARY = re.compile(r"^logic bench: (\d+) cases, (\d+) checks, (\d+) failures$")

# The runtime library dominates the build, and -O1 on it halves the run; the
# generated model itself builds fastest at -O0.
MAKE_FLAGS = "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O1"


def parse(text):
    """Failed checks from the bench's output; garbled or incomplete output raises."""
    summaries = [match for match in map(SUMMARY.match, text.splitlines()) if match]
    if len(summaries) != 1:
        raise ValueError(f"expected one summary line, found {len(summaries)}")
    cases, checks, failures = (int(group) for group in summaries[0].groups())
    if cases == 0 or checks == 0:
        raise ValueError("the bench ran no case")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != failures:
        raise ValueError(f"summary gives {failures} failures, {listed} are listed")
    return failures


def build(rtl, workdir):
    verilator = shutil.which("verilator")
    if verilator is None:
        raise RuntimeError("verilator not found on PATH")
    objects = workdir / "logic_bench_obj"
    subprocess.run(
        [verilator, "--binary", "--timing", "--top-module", "logic_bench",
         "-Mdir", str(objects), "-MAKEFLAGS", MAKE_FLAGS,
         *map(str, SOURCES), str(rtl)],
        check=True,
        capture_output=True,
        text=True,
        timeout=600,
    )
    return objects / "Vlogic_bench"


def run(rtl, workdir):
    try:
        binary = build(rtl, workdir)
    except subprocess.CalledProcessError as failure:
        raise RuntimeError(f"verilator build failed:\n{failure.stdout}{failure.stderr}") from None
    result = subprocess.run([str(binary)], capture_output=True, text=True, timeout=300)
    (workdir / "logic_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"bench exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "calctl.sv")
    arguments = parser.parse_args()

    # Build in the sign-off run's folder, or in a temporary one, never in the tree.
    if "SIGNOFF_DIR" in os.environ:
        output = run(arguments.rtl.resolve(), Path(os.environ["SIGNOFF_DIR"]))
    else:
        with tempfile.TemporaryDirectory(prefix="logic_bench_") as folder:
            output = run(arguments.rtl.resolve(), Path(folder))

    failures = parse(output)
    for line in output.splitlines():
        if line.startswith("FAIL ") or SUMMARY.match(line):
            print(line)
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"logic_bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
