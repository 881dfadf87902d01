#!/usr/bin/env python3
"""Gain error at 1 kHz for each of the five settings, one mismatch sample a run."""

import math
import re
import subprocess
import sys
from pathlib import Path

import settled

SETTINGS_DB = (0, 6, 12, 18, 24)
RESULT = re.compile(r"^gain_db = (\S+)$")
BENCH = ["VSIG SIG VCMS dc 0 ac 1", "RIN SIG VIN 1k"]
COMMANDS = [
    "ac lin 1 1k 1k",
    "let gain_db = db(v(vout)/v(sig, vcms))",
    'echo "gain_db = $&gain_db"',
]


def parse_gain(output):
    """The printed gain in dB, or None when ngspice reported an error or printed none."""
    if settled.failure_in(output) is not None:
        return None
    gain = None
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if match:
            try:
                gain = float(match.group(1))
            except ValueError:
                return None
    if gain is None or not math.isfinite(gain):
        return None
    return gain


def gain_error(gain_db, setting_db):
    return abs(gain_db - setting_db)


def setting(setting_db):
    """Normal operation with the tap of `setting_db` closed and the trim at mid-code."""
    taps = {f"tap{index}": int(db == setting_db) for index, db in enumerate(SETTINGS_DB)}
    return {"cal": 0, "fb": 0, "cmn": 0, **taps}


def main():
    workdir, header, netlist = settled.environment()
    root = Path(__file__).resolve().parent.parent

    session = settled.open_points(header, netlist, root, BENCH, workdir)
    try:
        for setting_db in SETTINGS_DB:
            output = "\n".join(session.solve(setting(setting_db), COMMANDS))
            gain = parse_gain(output)
            if gain is None:
                raise RuntimeError(f"no gain at {setting_db} dB")
            print(f"setting_db = {setting_db}")
            print(f"error_db = {gain_error(gain, setting_db):.6g}")
    finally:
        session.close()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"gain_error failed: {failure}", file=sys.stderr)
        sys.exit(1)
