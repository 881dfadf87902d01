#!/usr/bin/env python3
"""calctl through the stock OpenROAD flow on ihp-sg13g2, with its slack and route figures."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "calctl"
CORNERS = ("slow", "fast")


def worst_slack(text):
    """Worst setup and hold slack (ns) over the corners from the lines that flow/slack.tcl prints."""
    errors = re.findall(r"^(?:\[ERROR.*|Error:.*)$", text, re.MULTILINE)
    if errors:
        raise RuntimeError("the timing session reported an error: " + errors[0])
    found = {}
    for corner, setup, hold in re.findall(r"^slack (\S+) setup (\S+) hold (\S+)$", text, re.MULTILINE):
        if corner in found:
            raise RuntimeError(f"corner {corner} reported twice")
        try:
            values = (float(setup), float(hold))
        except ValueError:
            raise RuntimeError(f"unreadable slack at {corner}: {setup} {hold}") from None
        # no path gives an infinite slack, which is no figure
        if not all(math.isfinite(value) for value in values):
            raise RuntimeError(f"no timed path at {corner}: {setup} {hold}")
        found[corner] = values
    if set(found) != set(CORNERS):
        raise RuntimeError(f"slack of corners {sorted(found)}, expected {sorted(CORNERS)}")
    return min(value[0] for value in found.values()), min(value[1] for value in found.values())


def read(path):
    if not path.is_file():
        raise RuntimeError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(log, report):
    """The detailed router's last violation count, which its DRC report must list entry by entry."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise RuntimeError("the router's log gives no violation count")
    count = int(counts[-1])
    entries = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if entries != count:
        raise RuntimeError(f"the router counted {count} violations and its report lists {entries}")
    return count


def main():
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    make = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"FLOW_HOME={flow_home}",
        f"NUM_CORES={len(os.sched_getaffinity(0))}",
    ]
    # Yosys's abc hangs on a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")

    # synthesis to the final report, without the GDS
    with open(work / "flow.log", "w") as record:
        done = subprocess.run(make + [str(logs / "6_report.log")], stdout=record,
                              stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        raise RuntimeError("the flow stopped, see " + str(work / "flow.log") + "\n" + "\n".join(tail))

    # own timing session on the routed block
    timing = subprocess.run(make + ["run", f"RUN_SCRIPT={ROOT / 'flow' / 'slack.tcl'}",
                                    "RUN_LOG_NAME_STEM=7_slack"],
                            capture_output=True, text=True, env=environment)
    if timing.returncode != 0:
        raise RuntimeError("the timing session failed:\n" + timing.stdout[-2000:] + timing.stderr[-2000:])
    setup, hold = worst_slack(timing.stdout)

    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as failure:
        print(f"flow failed: {failure}", file=sys.stderr)
        sys.exit(1)
