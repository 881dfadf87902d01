#!/usr/bin/env python3
"""Writes doc/crossings.md from the runs of `make crossings` (build/crossings)."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "crossings" / "spec"
OUTPUT = ROOT / "doc" / "crossings.md"

CORNERS = ["ss_3v6_cold", "ff_3v0_hot", "ss_3v0_hot", "ff_3v6_cold", "sf", "fs",
           "res_wcs_cap_bcs", "res_bcs_cap_wcs"]

# bench, the figures recorded, and the ones whose largest magnitude is kept
BENCHES = [
    ("stability", ["pm_deg", "ugf_mhz", "a0_db", "rzgm_p", "rzgm_n"]),
    ("bandwidth", ["bw24_khz"]),
    ("startup", ["start_us"]),
    ("swing", ["out_low_0db_v", "out_high_0db_v", "out_low_24db_v", "out_high_24db_v"]),
    ("trim_search", ["untrimmed_uv", "range_mv", "offset_uv", "cmp_share_uv"]),
    ("gain", ["error_db"]),
    ("stress", ["vce_max_v", "vbe_reverse_v", "polarity_v"]),
]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# ngspice's words for an analysis that ended early; a control script runs on
# after such a stop and prints figures from the truncated plot
STOPPED = ("timestep too small", "simulation(s) aborted", "simulation interrupted")

INTRO = """# Crossing corners

This file is written by doc/crossings.py from the runs of `make crossings`
on revision {revision}
(`signoff sim benches/crossings.toml`, no mismatch, the op amp extracted
from its drawn core and the other blocks from their schematics); edit the
generator, not this file. Each block's shortest bench runs once at the
crossings that the specification's ranges allow, beside the three locked
corners of the sign-off run. Where a bench prints a figure more than once
(the start-up time for the 1 us and 1 ms ramps, the gain error of each
setting), every value is listed. A bench that stopped is marked "failed"
with the first line of its reason, and so is every run whose log shows an
analysis that stopped before its end, whatever figures it printed after
the stop. The stress bench runs at 3.0 V and 3.6 V at each corner, and the
start-up bench at 3.0 V and 3.6 V and at -40 C and 100 C, as its locked row
asks, so its runs keep only the process, resistor and capacitor corners of
each crossing.

| Corner | Process | VDDA | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_3v6_cold | ss | 3.6 V | -40 C | wcs |
| ff_3v0_hot | ff | 3.0 V | 100 C | bcs |
| ss_3v0_hot | ss | 3.0 V | 100 C | wcs |
| ff_3v6_cold | ff | 3.6 V | -40 C | bcs |
| sf | sf | 3.3 V | 27 C | typical |
| fs | fs | 3.3 V | 27 C | typical |
| res_wcs_cap_bcs | tt | 3.3 V | 27 C | resistors wcs, capacitors bcs |
| res_bcs_cap_wcs | tt | 3.3 V | 27 C | resistors bcs, capacitors wcs |
"""


def figures(text):
    """Every `name = number` line of a run's log, in order, per name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found.setdefault(match.group(1), []).append(value)
    return found


def run_folders(bench, corner):
    """The run folders of a bench at a corner: one, or one a supply and temperature where its rows set them."""
    folder = RUNS / bench
    if not folder.is_dir():
        return []
    return sorted(path for path in folder.iterdir()
                  if path.is_dir() and (path.name == corner or path.name.startswith((corner + "_vdd_",
                                                                                     corner + "_temp_"))))


def label(corner, name):
    """A run's row label: the corner, with the temperature and supply that its folder name sets."""
    if name == corner:
        return corner
    settings = dict(re.findall(r"_(temp|vdd)_(-?[0-9.]+)", name[len(corner):]))
    parts = [corner]
    if "temp" in settings:
        parts.append(f"{settings['temp']} C")
    if "vdd" in settings:
        parts.append(f"{settings['vdd']} V")
    return ", ".join(parts)


def run_log(folder):
    for name in ("run.log", "command.log"):
        path = folder / name
        if path.exists():
            return path.read_text(errors="replace")
    return None


def cell(values):
    if not values:
        return "missing"
    return " / ".join(f"{value:.4g}" for value in values)


def table(bench, names):
    lines = [f"## {bench}", "", "| Corner | " + " | ".join(names) + " |",
             "|---" * (len(names) + 1) + "|"]
    for corner in CORNERS:
        folders = run_folders(bench, corner)
        if not folders:
            lines.append(f"| {corner} | " + " | ".join("not run" for _ in names) + " |")
            continue
        for folder in folders:
            text = run_log(folder)
            found = figures(text) if text is not None else {}
            cells = [cell(found.get(name)) for name in names]
            if text is None or stopped(text) or all(value == "missing" for value in cells):
                cells = [f"failed: {reason(text)}"] + [""] * (len(names) - 1)
            lines.append(f"| {label(corner, folder.name)} | " + " | ".join(cells) + " |")
    return lines + [""]


def stopped(text):
    """The first line of a run's log that shows an analysis stopped before its end, or None."""
    for line in text.splitlines():
        if any(word in line.lower() for word in STOPPED):
            return line.strip()
    return None


def reason(text):
    if text is None:
        return "no log"
    line = stopped(text)
    if line is not None:
        return line[:120].replace("|", "/")
    for line in text.splitlines():
        lowered = line.lower()
        if "error" in lowered or "failed" in lowered or "too small" in lowered:
            return line.strip()[:120].replace("|", "/")
    return "no figure printed"


def revision():
    """The revision that `make crossings` recorded beside its runs."""
    path = RUNS.parent / "revision.txt"
    try:
        text = path.read_text().strip()
    except OSError:
        raise SystemExit(f"no revision recorded in {path}: run make crossings first") from None
    if not text:
        raise SystemExit(f"{path} is empty")
    return text


def main():
    if not RUNS.is_dir():
        raise SystemExit(f"no crossing runs in {RUNS}: run make crossings first")
    lines = [INTRO.format(revision=revision())]
    for bench, names in BENCHES:
        lines += table(bench, names)
    OUTPUT.write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
