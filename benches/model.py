#!/usr/bin/env python3
"""Block runs of the corner, the Verilog-A model fitted to them, and its 24 dB bandwidth against the transistors'."""

import re
import subprocess
import sys
from pathlib import Path

import settled

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

VALUE = re.compile(r"^value (\S+) (\S+)$")

# VIN ramps from VCM to each rail and back, scaled by `reach` so that VOUT moves
# at about 10 V/ms, as in the swing bench; the down and up ramps start at 5 us
# and 445 us and last 220 us
BENCH = [
    ".param reach=1",
    "VSIG SIG VCMS dc 0 ac 1 pwl(0 0 5u 0 225u {-1.5*reach} 445u 0 665u {(vdd-1.5)*reach} 885u 0)",
    "RIN SIG VIN 1k",
]
RAMPS = [(10e-6, 225e-6), (450e-6, 665e-6)]
REACH = {0: 1.0, 24: 0.08}
SWING = ["option method=gear trtol=1", "tran 0.5u 670u 0 0.5u", "wrdata swing.txt v(vin) v(vout)"]
# the model's clip leaves 1% of its slope this many knees inside its level
KNEE = 5e-3
KNEES_TO_ONE_PERCENT = fit.math.log(99)
TAP = [
    "ac lin 1 1k 1k",
    "let beta = real((v(xdut.inn) - v(vcm)) / (v(vout) - v(vcm)))",
    "let gain = mag(v(vout) / v(sig, vcms))",
    'echo "value beta $&beta"',
    'echo "value gain $&gain"',
]
OPEN_LOOP = [
    "ac dec 20 1 1g",
    "let amag = mag(v(vout) / (v(xdut.inp) - v(xdut.inn)))",
    "let aph = 180 / pi * cph(v(vout) / (v(xdut.inp) - v(xdut.inn)))",
    "wrdata openloop.txt amag aph",
]
CLOSED_24 = [
    "ac dec 40 1k 100meg",
    "let gain_db = db(v(vout) / v(sig, vcms))",
    "wrdata closed24.txt gain_db",
]
OFFSET = ["let d = v(vout) - v(vcm)", 'echo "value d $&d"']


def normal(index, code=fit.MID_CODE, reach=1.0):
    taps = {f"tap{k}": int(k == index) for k in range(len(fit.GAINS_DB))}
    bits = {f"t{bit}": (code >> bit) & 1 for bit in range(fit.BITS)}
    return {"cal": 0, "fb": 0, "cmn": 0, **taps, **bits, "reach": reach}


def swing(session, workdir, index):
    """Ends of the linear range at gain `index`, as ((VIN, VOUT) low, (VIN, VOUT) high)."""
    session.solve(normal(index, reach=REACH[fit.GAINS_DB[index]]), SWING)
    time, (vin, vout) = fit.columns(workdir / "swing.txt", 2)
    (workdir / "swing.txt").unlink()
    return fit.linear_range(time, vin, vout, RAMPS)


def values(session, settings, commands, names):
    found = {}
    for line in session.solve(settings, commands):
        match = VALUE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as failure:
                raise RuntimeError(f"unreadable value line {line.strip()}") from failure
    missing = set(names) - set(found)
    if missing:
        raise RuntimeError(f"{sorted(missing)} not printed at {settings}")
    return found


def block_runs(session, workdir):
    """Open loop, ladder, trim DAC, swing and the transistors' 24 dB sweep of one corner."""
    betas, gains = [], []
    for index in range(len(fit.GAINS_DB)):
        extra = OPEN_LOOP if index == 0 else CLOSED_24 if index == len(fit.GAINS_DB) - 1 else []
        found = values(session, normal(index), TAP + extra, ["beta", "gain"])
        betas.append(found["beta"])
        gains.append(found["gain"])

    frequency, (magnitude, phase) = fit.columns(workdir / "openloop.txt", 2)
    amplifier = fit.open_loop(frequency, magnitude, phase)
    frequency, (gain_db,) = fit.columns(workdir / "closed24.txt", 1)
    transistor_bw = fit.bandwidth(frequency, gain_db)

    top = len(fit.GAINS_DB) - 1
    offsets = {code: values(session, normal(top, code), OFFSET, ["d"])["d"] / gains[top]
               for code in fit.CARRY_CODES}
    trim = fit.trim_transfer(offsets)

    (vil, _), (vih, _) = swing(session, workdir, 0)
    (_, vol), (_, voh) = swing(session, workdir, top)
    return {
        "amplifier": amplifier,
        "betas": betas,
        "gains": gains,
        "trim": trim,
        "swing": {"vil": vil, "vih": vih, "vol": vol, "voh": voh},
        "transistor_bw": transistor_bw,
        "transistor_flat_db": float(gain_db[0]),
    }


def parameters(blocks):
    amplifier = blocks["amplifier"]
    card = {"a0": amplifier["a0"], "gbw": amplifier["gbw"], "fp2": amplifier["fp2"]}
    card.update({f"beta{index}": beta for index, beta in enumerate(blocks["betas"])})
    card.update({"vos": blocks["trim"]["vos"], "lsb": blocks["trim"]["lsb"], "code": fit.MID_CODE})
    inset = KNEE * KNEES_TO_ONE_PERCENT
    levels = blocks["swing"]
    card.update({"vil": levels["vil"] - inset, "vih": levels["vih"] + inset,
                 "vol": levels["vol"] - inset, "voh": levels["voh"] + inset, "knee": KNEE})
    return card


def main():
    workdir, header, netlist = settled.environment()
    osdi = fit.compile_model(workdir)

    session = settled.open_points(header, netlist, ROOT, BENCH, workdir)
    try:
        blocks = block_runs(session, workdir)
    finally:
        session.close()

    card = parameters(blocks)
    model_bw, model_flat = fit.model_bandwidth(card, workdir, osdi, header)
    error = 100 * abs(model_bw - blocks["transistor_bw"]) / blocks["transistor_bw"]

    amplifier = blocks["amplifier"]
    print(f"a0_db = {20 * fit.math.log10(amplifier['a0']):.2f}")
    print(f"gbw_mhz = {amplifier['gbw'] * 1e-6:.4f}")
    print(f"fp2_mhz = {amplifier['fp2'] * 1e-6:.3f}")
    for db, gain in zip(fit.GAINS_DB, blocks["gains"]):
        print(f"gain_{db}db = {gain:.5f}")
    print(f"untrimmed_uv = {blocks['trim']['vos'] * 1e6:.2f}")
    print(f"trim_lsb_uv = {blocks['trim']['lsb'] * 1e6:.3f}")
    print(f"trim_dnl_lsb = {abs(blocks['trim']['dnl']):.4f}")
    print(f"trim_range_mv = {blocks['trim']['range'] * 1e3:.4f}")
    for name, level in blocks["swing"].items():
        print(f"{name}_v = {level:.4f}")
    print(f"bw24_transistor_khz = {blocks['transistor_bw'] * 1e-3:.2f}")
    print(f"bw24_model_khz = {model_bw * 1e-3:.2f}")
    print(f"flat24_transistor_db = {blocks['transistor_flat_db']:.4f}")
    print(f"flat24_model_db = {model_flat:.4f}")
    print(f"bw24_error_pct = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)
