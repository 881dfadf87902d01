#!/usr/bin/env python3
"""Trim search replayed on DC operating points, one mismatch sample a run."""

import os
import re
import subprocess
import sys
from pathlib import Path

BITS = 7
MID_CODE = 1 << (BITS - 1)
FULL_CODE = (1 << BITS) - 1
GAINS = {0: 1.0, 6: 1.99526, 12: 3.98107, 18: 7.94328, 24: 15.8489}
RESULT = re.compile(r"^point (\S+) (\S+)$")

# Each point is the end of a 20 us transient from zero with the supplies
# ramped in 1 us. Newton, gmin and source stepping all stall at slow_cold on
# the shifters' latches; at tt the end of the transient equals the operating
# point to 1 nV. The bias starts by 4 us at every corner, and a point whose
# VOUT - VCM still moves by more than SETTLED_V over the last 5 us fails.
# The bias core's npn model stops some transients with "timestep too small"
# when the start-up kick sets in, near VDDA = 1.75 V (6 of 60 runs of the
# first sign-off run; the same point fails again in a fresh process). A point
# that fails is run again on a slower ramp, then with trapezoidal integration,
# and fails for good if those fail too.
SETTLES = (
    ("tran 50n 20u uic", "1u", "gear"),
    ("tran 50n 20u uic", "3u", "gear"),
    ("tran 50n 20u uic", "1u", "trap"),
    ("tran 50n 20u uic", "3u", "trap"),
)
SETTLED_V = 1e-6
END_MARK = "end of point"


def search(above):
    """Seven decisions MSB first; above(code) is True when VOUT ends above VCM."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if not above(trial):
            code = trial
    return code


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def trim_figures(low, mid, high):
    """Half-ranges and margin from the input offsets at codes 0, 64 and 127."""
    if not low < mid < high:
        raise ValueError(f"trim transfer not monotonic: {low} {mid} {high}")
    return {
        "range": min(mid - low, high - mid),
        "inside": min(-low, high),
    }


def gain_settings(db):
    return {f"tap{index}": int(setting == db) for index, setting in enumerate(GAINS)}


def code_settings(code):
    return {f"t{bit}": (code >> bit) & 1 for bit in range(BITS)}


def deck_text(header, netlist, root):
    controls = [f"t{bit}" for bit in range(BITS)] + [f"tap{index}" for index in range(len(GAINS))]
    controls += ["cal", "fb", "cmn", "latch"]
    lines = [
        "* trim search replay",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/pga_analog.spice",
        ".param " + " ".join(f"{name}=0" for name in controls) + " tramp=1u",
        "VDDA VDDA 0 pwl(0 0 {tramp} {vdd})",
        "VDDD VDDD 0 pwl(0 0 {tramp} {vddd})",
        "VCMS VCMS 0 1.5",
        "RCM VCMS VCM 10",
        "RIN VCMS VIN 1k",
        "CL VOUT 0 5p",
        "XDUT VIN VCM VOUT VDDA VDDD 0 T0 T1 T2 T3 T4 T5 T6 TAP0 TAP1 TAP2 TAP3 TAP4",
        "+ CAL FB CMN LATCH CMP BIAS_OK pga_analog",
    ]
    lines += [f"V{name.upper()} {name.upper()} 0 {{{name}*vddd}}" for name in controls]
    lines += [".option method=gear reltol=1e-4 vntol=1e-9 abstol=1e-15", ".end", ""]
    return "\n".join(lines)


class Replay:
    """One ngspice process in pipe mode, so the mismatch draw is the same for every point."""

    def __init__(self, deck, workdir, settles=SETTLES):
        self.settles = settles
        self.log = []
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)],
            cwd=workdir,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )

    def point(self, settings):
        failures = []
        for settle in self.settles:
            value, failure = self.settle(settings, settle)
            if failure is None:
                return value
            failures.append("{} with a {} ramp, {}: {}".format(*settle, failure))
        raise RuntimeError("ngspice failed: " + "; ".join(failures))

    def settle(self, settings, settle):
        """One run of the point; returns (value, None) or (None, the first failure line)."""
        command, ramp, method = settle
        commands = [f"alterparam {name}={value}" for name, value in settings.items()]
        commands += [
            f"alterparam tramp={ramp}",
            "reset",
            f"option method={method}",
            "destroy all",
            command,
            "let d = v(vout) - v(vcm)",
            "meas tran early find d at=15u",
            "let last = length(d) - 1",
            "let difference = d[last]",
            "let drift = d[last] - early",
            'echo "point $&difference $&drift"',
            f'echo "{END_MARK}"',
        ]
        self.process.stdin.write("\n".join(commands) + "\n")
        self.process.stdin.flush()

        # read to the end mark, so a failed run leaves nothing for the next one
        failure = None
        result = None
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError("ngspice ended early:\n" + "".join(self.log[-30:]))
            self.log.append(line)
            stripped = line.strip()
            if stripped == END_MARK:
                break
            lowered = stripped.lower()
            if failure is None and ("error" in lowered or "aborted" in lowered or "no convergence" in lowered):
                failure = stripped
            match = RESULT.match(stripped)
            if match:
                result = float(match.group(1)), float(match.group(2))
        if failure is not None:
            return None, failure
        if result is None:
            return None, "no result printed"
        value, drift = result
        if abs(drift) > SETTLED_V:
            raise RuntimeError(f"point not settled: VOUT - VCM moved {drift:.3g} V in the last 5 us")
        return value, None

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)


def replay(point):
    """Runs the search and the normal-operation checks; point(settings) gives VOUT - VCM.

    A decision is taken as the sign of VOUT - VCM in the unity reset that opens
    each decision (CAL and FB on): the open window only integrates that offset
    away from VCM, and an open-loop operating point of the whole amplifier
    does not converge reliably with VOUT on a rail.
    """
    search_state = {"cal": 1, "fb": 1, "cmn": 0, **gain_settings(None)}

    def above(code):
        return point({**search_state, **code_settings(code)}) > 0

    final = search(above)

    normal = {"cal": 0, "fb": 0, "cmn": 0}
    offsets = {}
    for db, gain in GAINS.items():
        offsets[db] = point({**normal, **gain_settings(db), **code_settings(final)}) / gain

    top = GAINS[24]
    at24 = {**normal, **gain_settings(24)}
    transfer = [point({**at24, **code_settings(code)}) / top for code in (0, MID_CODE, FULL_CODE)]
    trim = trim_figures(*transfer)
    return {
        "code": final,
        "offsets": offsets,
        "untrimmed": transfer[1],
        "range": trim["range"],
        "inside": trim["inside"],
    }


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    root = Path(__file__).resolve().parent.parent
    (workdir / ".spiceinit").write_text(spiceinit())
    deck = workdir / "trim_search.sp"
    deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root))

    session = Replay(deck, workdir)
    try:
        result = replay(session.point)
    finally:
        session.close()
        (workdir / "ngspice.log").write_text("".join(session.log))

    print(f"final_code = {result['code']}")
    for db, offset in result["offsets"].items():
        print(f"offset_{db}db_uv = {offset * 1e6:.2f}")
    print(f"offset_uv = {abs(worst(list(result['offsets'].values()))) * 1e6:.2f}")
    print(f"untrimmed_uv = {result['untrimmed'] * 1e6:.2f}")
    print(f"range_mv = {result['range'] * 1e3:.4f}")
    print(f"inside_uv = {result['inside'] * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"trim_search failed: {failure}", file=sys.stderr)
        sys.exit(1)
