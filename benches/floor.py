#!/usr/bin/env python3
"""Headroom floor of one mismatch sample: calibrated as VDDA falls, read there and at full supply."""

import re
import subprocess
import sys
from pathlib import Path

import settled
import trim_search

FULL_SUPPLY = 3.0
STEP = 0.05
LOWEST = 2.0
LIMIT = 400e-6

# how many supplies are still run below the first one that fails
PAST_FAILURE = 1

# supplies between a point that failed and its neighbours' supply
BRIDGE_POINTS = 3

# Read before any analysis that the caller adds, which changes the current plot.
# Every plot is dropped after its point, since one process solves some 400 points.
SUPPLY_COMMANDS = ["let supply = v(vdda)", 'echo "supply $&supply"']
SUPPLY_VALUE = re.compile(r"^supply (\S+)$")
STEP_LINE = re.compile(r"^step (\d+\.\d{3}) code (\d+) moved ([+-]?\d+) here_uv (\S+) full_uv (\S+) (pass|fail)$")
STOP_LINE = re.compile(r"^step (\d+\.\d{3}) stopped: (.*)$")


class AtSupply:
    """A Points session seen at one VDDA: every point it solves carries that supply.

    A point that does not converge is solved again after the same controls at
    supplies between `bridge` (where the neighbouring points were solved) and
    this one, each seeding the next.
    """

    def __init__(self, session, supply, bridge=None):
        self.session = session
        self.supply = supply
        self.bridge = bridge

    def solve(self, settings, commands=()):
        try:
            return self.solve_at(self.supply, settings, commands)
        except RuntimeError:
            if self.bridge is None:
                raise
        for part in range(BRIDGE_POINTS, 0, -1):
            supply = self.supply + (self.bridge - self.supply) * part / (BRIDGE_POINTS + 1)
            try:
                self.solve_at(supply, settings, ())
            except RuntimeError:
                continue
        return self.solve_at(self.supply, settings, commands)

    def solve_at(self, supply, settings, commands):
        lines = self.session.solve({**settings, "vdd": f"{supply:.4f}"},
                                   [*SUPPLY_COMMANDS, *commands, "destroy all"])
        printed = [SUPPLY_VALUE.match(line.strip()) for line in lines]
        printed = [float(match.group(1)) for match in printed if match]
        if len(printed) != 1 or abs(printed[0] - supply) > 1e-4:
            raise RuntimeError(f"VDDA read {printed} at a point meant for {supply} V")
        return lines


def supplies(full=FULL_SUPPLY, step=STEP, lowest=LOWEST):
    """Supplies from `full` down to `lowest` in `step`, rounded to the millivolt."""
    count = int(round((full - lowest) / step))
    return [round(full - index * step, 3) for index in range(count + 1)]


def offsets_at(point, code):
    """Input offset at each gain in normal operation at trim code `code`."""
    normal = {"cal": 0, "fb": 0, "cmn": 0}
    found = {}
    for db, gain in trim_search.GAINS.items():
        settings = {**normal, **trim_search.gain_settings(db), **trim_search.code_settings(code)}
        found[db] = point(settings) / gain
    return found


def judged(here, full, limit=LIMIT):
    """True when both readings are inside the limit; a code away from the full-supply one is not judged."""
    return abs(here) < limit and abs(full) < limit


def sample_floor(steps):
    """Lowest supply of a sample above which every step passed, from (supply, passed) pairs.

    The steps must start at full supply and come down in order; None when the
    full-supply step fails.
    """
    if not steps:
        raise ValueError("no steps")
    ordered = [supply for supply, _ in steps]
    if ordered != sorted(ordered, reverse=True) or len(set(ordered)) != len(ordered):
        raise ValueError(f"steps not in falling order: {ordered}")
    if abs(ordered[0] - FULL_SUPPLY) > 1e-6:
        raise ValueError(f"steps start at {ordered[0]} V, not at full supply")
    floor = None
    for supply, passed in steps:
        if not passed:
            break
        floor = supply
    return floor


def run_floor(floors):
    """Floor of a run from each sample's floor: the highest of them, or None if any sample has none."""
    if not floors:
        raise ValueError("no samples")
    if any(floor is None for floor in floors):
        return None
    return max(floors)


def parse_steps(text):
    """The step lines of a sample's output: (supply, code, moved, here, full, passed), and a stop if any.

    A line that starts like a step but does not read as one fails.
    """
    steps = []
    stop = None
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("step "):
            continue
        match = STEP_LINE.match(line)
        if match:
            supply, code, moved, here, full, verdict = match.groups()
            try:
                here_value, full_value = float(here) * 1e-6, float(full) * 1e-6
            except ValueError as failure:
                raise ValueError(f"unreadable step line: {line}") from failure
            if here_value != here_value or full_value != full_value:
                raise ValueError(f"unreadable step line: {line}")
            steps.append((float(supply), int(code), int(moved), here_value, full_value, verdict == "pass"))
            continue
        match = STOP_LINE.match(line)
        if match and stop is None:
            stop = (float(match.group(1)), match.group(2))
            continue
        raise ValueError(f"unreadable step line: {line}")
    for supply, code, moved, here, full, passed in steps:
        if passed != judged(here, full):
            raise ValueError(f"verdict at {supply} V does not follow from its offsets")
    return steps, stop


def step_line(supply, code, full_code, here, full):
    verdict = "pass" if judged(here, full) else "fail"
    return (f"step {supply:.3f} code {code} moved {code - full_code:+d} here_uv {here * 1e6:.2f} "
            f"full_uv {full * 1e6:.2f} {verdict}")


def measure(stepping, full, print_line=print):
    """Steps the supply down, calibrating and reading at each; returns the sample's floor and full-supply code.

    The readings at full supply have a session of their own: in the stepping
    session a full-supply point with the same controls would be the latest
    seed one control away, and a 50 mV step seeded from 3.0 V did not converge.
    """
    full_sample = trim_search.Sample(AtSupply(full, FULL_SUPPLY))
    result = trim_search.calibrate(full_sample)
    full_code = result["code"]
    reading = trim_search.worst(list(result["offsets"].values()))
    passed = judged(reading, reading)
    print_line(step_line(FULL_SUPPLY, full_code, full_code, reading, reading))
    steps = [(FULL_SUPPLY, passed)]
    failed_at = None if passed else FULL_SUPPLY
    previous = FULL_SUPPLY

    for supply in supplies()[1:]:
        if failed_at is not None and failed_at - supply > PAST_FAILURE * STEP + 1e-6:
            break
        sample = trim_search.Sample(AtSupply(stepping, supply, previous))
        try:
            result = trim_search.calibrate(sample)
            code = result["code"]
            here = trim_search.worst(list(result["offsets"].values()))
            there = trim_search.worst(list(offsets_at(full_sample.point, code).values()))
        except (RuntimeError, ValueError, KeyError) as failure:
            if failed_at is None:
                raise
            # below the first failing supply a stopped solution only ends the stepping
            print_line(f"step {supply:.3f} stopped: {str(failure).splitlines()[0]}")
            break
        passed = judged(here, there)
        print_line(step_line(supply, code, full_code, here, there))
        steps.append((supply, passed))
        previous = supply
        if not passed and failed_at is None:
            failed_at = supply
    return sample_floor(steps), full_code


def main():
    workdir, header, netlist = settled.environment()
    root = Path(__file__).resolve().parent.parent
    bench = ["VSIG SIG VCMS dc 0 ac 1", "RIN SIG VIN 1k"]

    # the full-supply session works in a folder of its own, so the two never share a file
    place = workdir / "full"
    place.mkdir(exist_ok=True)
    (place / ".spiceinit").write_text((workdir / ".spiceinit").read_text())

    stepping = settled.open_points(header, netlist, root, bench, workdir)
    try:
        full = settled.open_points(header, netlist, root, bench, place)
        try:
            floor, full_code = measure(stepping, full, lambda line: print(line, flush=True))
        finally:
            full.close()
    finally:
        stepping.close()

    print(f"full_code = {full_code}")
    if floor is None:
        raise RuntimeError("the sample fails at full supply")
    print(f"floor_v = {floor:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"floor failed: {failure}", file=sys.stderr)
        sys.exit(1)
