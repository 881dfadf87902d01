#!/usr/bin/env python3
"""Slew rate at 0 dB into 5 pF and the analog supply current, in normal operation after calibration."""

import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import settled

# VIN stays at VCM for 10 us, in which the supply current is taken, then goes
# to VCM - 0.4 V and steps to VCM + 0.4 V at 20 us and back at 30 us, with
# 10 ns edges through the 1 kOhm source. The output stays inside the linear
# range at 0 dB at every corner.
BENCH = [
    "VSIG SIG VCMS pwl(0 0 10u 0 11u -0.4 20u -0.4 20.01u 0.4 30u 0.4 30.01u -0.4)",
    "RIN SIG VIN 1k",
]
RISE_S = 20e-6
FALL_S = 30e-6
END_S = 40e-6
CURRENT_WINDOW_S = (5e-6, 10e-6)
NORMAL_0DB = {"cal": 0, "fb": 0, "cmn": 0, "tap0": 1}

# The transient starts from the seeded operating point of normal operation.
# Its 5 ns step limit puts about twenty points on each edge.
COMMANDS = [
    "save v(vout) vdda#branch",
    f"tran 5n {END_S:g} 0 5n",
    "wrdata slew.txt v(vout) vdda#branch",
]


def figures(time, vout, supply):
    """Rising and falling slew in V/us and the supply current in uA, from the transient's record."""
    rise = measure.edge_slew(time, vout, RISE_S, FALL_S)
    fall = measure.edge_slew(time, vout, FALL_S, END_S)
    if rise <= 0 or fall >= 0:
        raise ValueError(f"edges in the wrong direction: {rise:.4g} and {fall:.4g} V/s")
    window = (time >= CURRENT_WINDOW_S[0]) & (time <= CURRENT_WINDOW_S[1])
    if window.sum() < 2:
        raise ValueError("no points in the supply current's window")
    current = -float(np.trapezoid(supply[window], time[window])) / (time[window][-1] - time[window][0])
    if current <= 0:
        raise ValueError(f"supply current {current:.4g} A is not drawn from VDDA")
    return {"slew_rise_v_per_us": rise / 1e6, "slew_fall_v_per_us": -fall / 1e6, "idda_ua": current * 1e6}


def main():
    workdir, header, netlist = settled.environment()
    root = Path(__file__).resolve().parent.parent

    session = settled.open_points(header, netlist, root, BENCH, workdir)
    try:
        output = "\n".join(session.solve(NORMAL_0DB, COMMANDS))
    finally:
        session.close()
    failure = settled.failure_in(output)
    if failure is not None:
        raise RuntimeError(f"transient: {failure}")

    time, (vout, supply) = measure.real_columns(workdir / "slew.txt", 2)
    for name, value in figures(time, vout, supply).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"slew failed: {failure}", file=sys.stderr)
        sys.exit(1)
