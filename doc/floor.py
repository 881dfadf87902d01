#!/usr/bin/env python3
"""Writes doc/floor.md from the runs of `make floor` (build/floor), whether the floor is met or not."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import floor  # noqa: E402

RUNS = ROOT / "build" / "floor"
OUTPUT = ROOT / "doc" / "floor.md"
REVISION = ROOT / "build" / "floor-revision.txt"
CORNER = "slow_cold"
TARGET = 2.6
COMMAND = "signoff sim benches/floor.toml floor --corner slow_cold --samples 20 -j 3 --out build/floor"

INTRO = """# Headroom floor

This file is written by doc/floor.py from the runs of `make floor`; edit the
generator, not this file. The run was `{command}` on revision {revision}, with the
op amp extracted from its drawn core and the other blocks from their schematics.

Each mismatch sample is settled at 3.0 V and then calibrated at VDDA falling in
50 mV steps, with VCM held at 1.5 V. At each supply the trim search of
benches/trim_search.py runs on DC operating points of the unity reset, with the
comparator's trip referred back through the open window, and the offset after
calibration (worst of the five gains) is read at that supply and, with the same
code, at 3.0 V. A step passes when both readings stay under {limit:.0f} uV; a code
one or more away from the 3.0 V code is listed but not judged by itself. The floor
is the lowest supply at which every sample passes and every supply above it
passes too. A sample stops one step below its first failure.

**Floor: {floor}** (target {target:.2f} V or below: {verdict}).
"""


def sample_logs(runs=None, corner=CORNER):
    """Each sample's log text by its number; a sample without a log is None."""
    runs = RUNS if runs is None else runs
    folder = runs / "spec" / "floor"
    if not folder.is_dir():
        raise SystemExit(f"no floor runs in {folder}: run make floor first")
    logs = {}
    for path in folder.iterdir():
        prefix = f"{corner}_sample_"
        if path.is_dir() and path.name.startswith(prefix):
            log = path / "command.log"
            logs[int(path.name[len(prefix):])] = log.read_text(errors="replace") if log.exists() else None
    if not logs:
        raise SystemExit(f"no {corner} samples in {folder}")
    return dict(sorted(logs.items()))


def reason(text):
    if text is None:
        return "no log"
    for line in text.splitlines():
        if "failed" in line.lower() or "error" in line.lower():
            return line.strip()[:160].replace("|", "/")
    return "no failure printed"


def summary(logs):
    """Per sample: (steps, stop, floor or None, note), and the run's floor or None."""
    results = {}
    floors = []
    for seed, text in logs.items():
        steps, stop = floor.parse_steps(text or "")
        if not steps:
            results[seed] = ([], stop, None, f"failed: {reason(text)}")
            floors.append(None)
            continue
        sample = floor.sample_floor([(supply, passed) for supply, *_, passed in steps])
        # A sample that ended before any failure passed every step it ran, so its
        # floor is only an upper bound; the run's floor is then one too.
        note = ""
        if all(step[-1] for step in steps):
            note = f"ended at {steps[-1][0]:.2f} V before any failure: {reason(text)}"
        results[seed] = (steps, stop, sample, note)
        floors.append(sample)
    return results, floor.run_floor(floors)


def revision(path=REVISION):
    """The revision that `make floor` noted before its run, which can outlast a commit."""
    return path.read_text().strip() if path.exists() else "unknown"


def render(logs, revision_text):
    results, run = summary(logs)
    floor_text = f"{run:.2f} V" if run is not None else "not found"
    verdict = "met" if run is not None and run <= TARGET + 1e-6 else "not met"
    lines = [INTRO.format(command=COMMAND, revision=revision_text, limit=floor.LIMIT * 1e6, floor=floor_text,
                          target=TARGET, verdict=verdict)]
    lines += ["## Samples", "", "| Sample | 3.0 V code | Floor | First failure | Note |", "|---|---|---|---|---|"]
    for seed, (steps, stop, sample, note) in results.items():
        code = str(steps[0][1]) if steps else ""
        first = next((f"{step[0]:.2f} V" for step in steps if not step[-1]), "none")
        sample_text = f"{sample:.2f} V" if sample is not None else "none"
        if stop is not None:
            note = (note + ", " if note else "") + f"stopped at {stop[0]:.2f} V: {stop[1][:100]}".replace("|", "/")
        lines.append(f"| {seed} | {code} | {sample_text} | {first} | {note} |")
    lines += ["", "## Steps", "",
              "Offsets in uV, worst of the five gains with its sign; the code moved against the 3.0 V code.", ""]
    for seed, (steps, *_rest) in results.items():
        lines += [f"### Sample {seed}", "", "| VDDA | Code | Moved | Offset there | Offset at 3.0 V | Step |",
                  "|---|---|---|---|---|---|"]
        for supply, code, moved, here, full, passed in steps:
            lines.append(f"| {supply:.2f} V | {code} | {moved:+d} | {here * 1e6:.1f} | {full * 1e6:.1f} | "
                         f"{'pass' if passed else 'fail'} |")
        lines.append("")
    return "\n".join(lines)


def main():
    OUTPUT.write_text(render(sample_logs(), revision()))
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    sys.exit(main())
