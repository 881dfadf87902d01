#!/usr/bin/env python3
"""Open-loop DC gain and unity-gain frequency of the op amp, on the stability bench's loop at 0 dB."""

import subprocess
import sys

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
    workdir, header, netlist = settled.environment()
    stability.loop_run(workdir, header, netlist, "openloop", SWEEP)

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
