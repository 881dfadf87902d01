#!/usr/bin/env python3
"""Offset drift after a 27 C calibration: block DC runs at three temperatures, the model calibrated and swept."""

import os
import re
import subprocess
import sys
from pathlib import Path

import gain_error
import settled

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

TNOM = 27.0
# block runs, and the model's sweep, which is finer than its fit
RUN_TEMPERATURES = (27.0, -40.0, 100.0)
MODEL_TEMPERATURES = tuple(float(t) for t in range(-40, 101, 10)) + (TNOM,)
FINE_RUN_TEMPERATURES = (27.0, -40.0, -20.0, 0.0, 50.0, 75.0, 100.0)
FINE_MODEL_TEMPERATURES = tuple(float(t) for t in range(-40, 101, 5)) + (TNOM,)
TOP = len(fit.GAINS_DB) - 1
ENDS = (0, fit.MID_CODE, (1 << fit.BITS) - 1)
VALUE = re.compile(r"^value (\S+) (\S+)$")
OFFSET = ["let d = v(vout) - v(vcm)", 'echo "value d $&d"']
GAIN = ["ac lin 1 10 10", "let gain = mag(v(vout) / v(sig, vcms))", 'echo "value gain $&gain"']


def at_24db(code):
    taps = {f"tap{index}": int(index == TOP) for index in range(len(fit.GAINS_DB))}
    bits = {f"t{bit}": (code >> bit) & 1 for bit in range(fit.BITS)}
    return {"cal": 0, "fb": 0, "cmn": 0, **taps, **bits}


def printed(session, settings, commands, names):
    found = {}
    for line in session.solve(settings, commands):
        match = VALUE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if set(names) - set(found):
        raise RuntimeError(f"{sorted(set(names) - set(found))} not printed at {settings}")
    return found


def offsets_at(session, temperature):
    """Input-referred offsets at codes 0, 64 and 127, in normal operation at 24 dB.

    The first point at another temperature than the settled state's is solved
    alone and the others start from it. Seeded from 27 C, the point at -40 C
    needs gmin stepping, which an AC analysis in the same point would repeat.
    """
    session.after_reset = [f"option temp={temperature:g}"]
    if temperature != TNOM:
        session.solve(at_24db(fit.MID_CODE))
        session.solved = session.solved[-1:]
    mid = printed(session, at_24db(fit.MID_CODE), OFFSET + GAIN, ["d", "gain"])
    offsets = {fit.MID_CODE: mid["d"] / mid["gain"]}
    for code in (ENDS[0], ENDS[-1]):
        try:
            found = printed(session, at_24db(code), OFFSET, ["d"])
        except RuntimeError:
            # Seed 8 at slow_cold did not converge in one step from mid-code to
            # code 0. It goes through the code halfway, whose solution then
            # seeds the end again.
            printed(session, at_24db((code + fit.MID_CODE) // 2), OFFSET, ["d"])
            found = printed(session, at_24db(code), OFFSET, ["d"])
        offsets[code] = found["d"] / mid["gain"]
    return offsets


def temperature_card(runs):
    """Model parameters of offset and trim step, with their temperature terms, from runs {T: offsets}."""
    temperatures = sorted(runs)
    top = ENDS[-1]
    vos = fit.temperature_terms(temperatures, [runs[t][fit.MID_CODE] for t in temperatures], TNOM)
    steps = [(runs[t][top] - runs[t][0]) / top for t in temperatures]
    lsb = fit.temperature_terms(temperatures, steps, TNOM)
    if not lsb[0] > 0:
        raise RuntimeError(f"trim step {lsb[0]:.3g} V at {TNOM:g} C")
    return {"vos": vos[0], "vos_tc1": vos[1], "vos_tc2": vos[2],
            "lsb": lsb[0], "lsb_tc1": lsb[1] / lsb[0], "lsb_tc2": lsb[2] / lsb[0]}


def main(mode):
    """`mode` is "drift", "fine" (more block temperatures) or "blocks" (the corner's own temperature only)."""
    workdir, header, netlist = settled.environment()
    osdi = fit.compile_model(workdir)

    session = settled.open_points(header, netlist, ROOT, gain_error.BENCH, workdir)
    if mode == "blocks":
        temperatures = (float(os.environ["SIGNOFF_TEMP"]),)
    else:
        temperatures = FINE_RUN_TEMPERATURES if mode == "fine" else RUN_TEMPERATURES
    model_temperatures = FINE_MODEL_TEMPERATURES if mode == "fine" else MODEL_TEMPERATURES
    try:
        runs = {temperature: offsets_at(session, temperature) for temperature in temperatures}
    finally:
        session.close()

    if mode == "blocks":
        offsets = runs[temperatures[0]]
        print(f"untrimmed_uv = {offsets[fit.MID_CODE] * 1e6:.2f}")
        print(f"trim_lsb_uv = {(offsets[ENDS[-1]] - offsets[0]) / ENDS[-1] * 1e6:.3f}")
        return

    card = temperature_card(runs)
    code, offsets = fit.calibrate_and_drift(card, model_temperatures, workdir, osdi, header, TNOM)
    residual = offsets[model_temperatures.index(TNOM)]

    for temperature in temperatures:
        label = f"{temperature:g}".replace("-", "m")
        print(f"untrimmed_{label}c_uv = {runs[temperature][fit.MID_CODE] * 1e6:.2f}")
    print(f"trim_lsb_uv = {card['lsb'] * 1e6:.3f}")
    print(f"final_code = {code}")
    print(f"residual_uv = {residual * 1e6:.2f}")
    print(f"drift_uv_per_c = {fit.drift(model_temperatures, offsets, TNOM) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "drift")
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"drift failed: {failure}", file=sys.stderr)
        sys.exit(1)
