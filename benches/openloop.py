#!/usr/bin/env python3
"""Open-loop DC gain and unity-gain frequency of the op amp, on the stability bench's loop at 0 dB."""

import os
import subprocess
import sys
from pathlib import Path

import measure
import settled
import stability

# Our sweep goes in the stability deck's slot after the operating point, and
# starts two decades below its own, since at slow_cold the first pole can sit
# close to 10 Hz. The deck's own sweep and figures follow and are not read.
SWEEP = "\n".join([
    "ac dec 20 0.01 1g",
    "let loop = -v(fbk) / v(inn)",
    "wrdata openloop.txt loop",
])


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    (workdir / ".spiceinit").write_text(settled.spiceinit())

    # settled from zero, then the DC solution seeded from the end state
    raw = "settle.raw"
    deck = workdir / "settle.sp"
    deck.write_text(stability.SETTLE.format(header=header, netlist=netlist, settle=settled.SETTLE, raw=raw))
    output = settled.run_batch(deck, workdir)
    failure = settled.failure_in(output)
    if failure is not None or not (workdir / raw).exists():
        raise RuntimeError(f"settling transient: {failure or 'no raw file'}")
    seeds = settled.last_point((workdir / raw).read_text())
    (workdir / raw).unlink()

    lines = [f".nodeset v({node})={value:.9g}" for node, value in sorted(seeds.items())]
    deck = workdir / "openloop.sp"
    deck.write_text(stability.DECK.format(header=header, netlist=netlist, seeds="\n".join(lines), ratios=SWEEP))
    output = settled.run_batch(deck, workdir)
    failure = settled.failure_in(output)
    if failure is not None:
        raise RuntimeError(failure)

    frequency, (loop,) = measure.complex_columns(workdir / "openloop.txt", 1)
    a0_db, unity_hz = measure.open_loop(frequency, loop)
    print(f"a0_db = {a0_db:.3f}")
    print(f"ugb_mhz = {unity_hz / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"openloop failed: {failure}", file=sys.stderr)
        sys.exit(1)
