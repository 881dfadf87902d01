#!/usr/bin/env python3
"""Closed-loop response at each gain setting for the datasheet, on the gain bench's seeded DC solutions."""

import sys
from pathlib import Path

import gain_error
import settled

SWEEP = "ac dec 20 1k 100meg"


def main():
    workdir, header, netlist = settled.environment()
    root = Path(__file__).resolve().parent.parent

    session = settled.open_points(header, netlist, root, gain_error.BENCH, workdir)
    try:
        for index, setting_db in enumerate(gain_error.SETTINGS_DB):
            commands = [SWEEP, "let gain_db = db(v(vout)/v(sig, vcms))", f"wrdata curve{index}.txt gain_db"]
            output = "\n".join(session.solve(gain_error.setting(setting_db), commands))
            if settled.failure_in(output) is not None or not (workdir / f"curve{index}.txt").exists():
                raise RuntimeError(f"the sweep at {setting_db} dB failed")
            print(f"setting_db = {setting_db}")
    finally:
        session.close()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError) as failure:
        print(f"curves failed: {failure}", file=sys.stderr)
        sys.exit(1)
