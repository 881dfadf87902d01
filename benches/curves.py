#!/usr/bin/env python3
"""Closed-loop response at each gain setting for the datasheet, on the gain bench's seeded DC solutions."""

import os
import sys
from pathlib import Path

import gain_error

SWEEP = "ac dec 20 1k 100meg"


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = Path(__file__).resolve().parent.parent
    (workdir / ".spiceinit").write_text(gain_error.spiceinit())

    for index, setting_db in enumerate(gain_error.SETTINGS_DB):
        raw = workdir / f"settle_{setting_db}db.raw"
        deck = workdir / f"settle_{setting_db}db.sp"
        deck.write_text(gain_error.settle_text(header, netlist, root, setting_db,
                                               gain_error.SETTLES[0], raw.name))
        output = gain_error.run_ngspice(deck, workdir)
        if any(word in output.lower() for word in gain_error.FAILURE_WORDS) or not raw.exists():
            raise RuntimeError(f"the settling transient at {setting_db} dB failed")
        seed = workdir / f"seed_{setting_db}db.inc"
        seed.write_text(gain_error.seed_text(gain_error.last_point(raw.read_text())))
        raw.unlink()

        text = gain_error.deck_text(header, netlist, root, setting_db, "", seed)
        text = text.replace("ac lin 1 1k 1k", SWEEP)
        text = text.replace('echo "gain_db = $&gain_db"', f"wrdata curve{index}.txt gain_db")
        deck = workdir / f"curve_{setting_db}db.sp"
        deck.write_text(text)
        output = gain_error.run_ngspice(deck, workdir)
        if any(word in output.lower() for word in gain_error.FAILURE_WORDS):
            raise RuntimeError(f"the sweep at {setting_db} dB failed")
        print(f"setting_db = {setting_db}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError) as failure:
        print(f"curves failed: {failure}", file=sys.stderr)
        sys.exit(1)
