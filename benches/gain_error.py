#!/usr/bin/env python3
"""Gain error at 1 kHz for each of the five settings, one ngspice run a setting."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from trim_search import spiceinit

SETTINGS_DB = (0, 6, 12, 18, 24)
RESULT = re.compile(r"^gain_db = (\S+)$")

# Under mismatch, gmin and source stepping often fail to find the DC solution
# of the whole amplifier at slow_cold, and ngspice's transient fallback leaves
# an unsettled state. So each setting is first settled by a 20 us transient
# from zero with the supplies ramped in 1 us, as at power-up, and every node
# voltage at its end seeds the DC solution, which then converges at once. The
# fallback is off, and a failed run is repeated with other pivoting and gmin.
# A run counts only when ngspice reports no error and prints the gain.
SETTLES = ("tran 50n 20u 19.9u 50n uic", "tran 20n 20u 19.9u 20n uic")
ATTEMPTS = ("", "pivrel=0.1", "gmin=1e-14 pivrel=1e-3")
FAILURE_WORDS = ("error", "aborted", "could not be simulated")
NODESET = re.compile(r"v\(([^)]+)\)")


def common_lines(header, netlist, root, setting_db):
    taps = " ".join(f"tap{index}={int(db == setting_db)}" for index, db in enumerate(SETTINGS_DB))
    return [
        f"* gain at 1 kHz, {setting_db} dB setting",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/pga_analog.spice",
        f".include {root}/benches/fixture.spice",
        f".param {taps}",
        "VSIG SIG VCMS dc 0 ac 1",
        "RIN SIG VIN 1k",
    ]


def settle_text(header, netlist, root, setting_db, settle, raw):
    """The transient from zero; the fixture's starting guesses are zeroed, since uic would start from them."""
    fixture = (Path(root) / "benches" / "fixture.spice").read_text()
    guessed = []
    for line in fixture.splitlines():
        if line.startswith(".nodeset"):
            guessed += NODESET.findall(line)
    lines = common_lines(header, netlist, root, setting_db)
    lines += [f".ic v({node})=0" for node in guessed]
    lines += [
        ".option method=gear",
        ".control",
        settle,
        "set filetype=ascii",
        f"write {raw}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def last_point(text):
    """Node voltages at the last point of an ascii raw file, device-internal nodes left out."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as failure:
        raise RuntimeError(f"unreadable raw file: {failure}") from failure
    if points < 1 or len(values) != count * points:
        raise RuntimeError(f"raw file holds {len(values)} values, not {count} x {points}")
    last = values[-count:]
    return {name[2:-1]: value for name, value in zip(names, last)
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def seed_text(voltages):
    return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in voltages.items())


def deck_text(header, netlist, root, setting_db, options, seed=None):
    lines = common_lines(header, netlist, root, setting_db)
    if seed:
        lines.append(f".include {seed}")
    if options:
        lines.append(f".option {options}")
    lines += [
        ".control",
        "optran 1 1 1 0 10u 0",
        "ac lin 1 1k 1k",
        "let gain_db = db(v(vout)/v(sig, vcms))",
        'echo "gain_db = $&gain_db"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse_gain(output):
    """The printed gain in dB, or None when ngspice reported an error or printed none."""
    gain = None
    for line in output.splitlines():
        stripped = line.strip()
        if any(word in stripped.lower() for word in FAILURE_WORDS):
            return None
        match = RESULT.match(stripped)
        if match:
            try:
                gain = float(match.group(1))
            except ValueError:
                return None
    if gain is None or not math.isfinite(gain):
        return None
    return gain


def measure(run, setting_db):
    """Gain of one setting; run(setting_db, options) returns ngspice's output."""
    for options in ATTEMPTS:
        gain = parse_gain(run(setting_db, options))
        if gain is not None:
            return gain
    raise RuntimeError(f"no operating point at {setting_db} dB after {len(ATTEMPTS)} attempts")


def gain_error(gain_db, setting_db):
    return abs(gain_db - setting_db)


def run_ngspice(deck, workdir):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True,
                            text=True, timeout=900)
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    if result.returncode != 0:
        return output + "\nerror: ngspice exited with a failure\n"
    return output


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = Path(__file__).resolve().parent.parent
    (workdir / ".spiceinit").write_text(spiceinit())

    def settle(setting_db):
        raw = workdir / f"settle_{setting_db}db.raw"
        for index, command in enumerate(SETTLES):
            deck = workdir / f"settle_{setting_db}db_{index}.sp"
            deck.write_text(settle_text(header, netlist, root, setting_db, command, raw.name))
            output = run_ngspice(deck, workdir)
            if not any(word in output.lower() for word in FAILURE_WORDS) and raw.exists():
                seed = workdir / f"seed_{setting_db}db.inc"
                seed.write_text(seed_text(last_point(raw.read_text())))
                raw.unlink()
                return seed
        raise RuntimeError(f"the settling transient at {setting_db} dB failed {len(SETTLES)} times")

    seeds = {}

    def run(setting_db, options):
        attempt = ATTEMPTS.index(options)
        deck = workdir / f"gain_{setting_db}db_{attempt}.sp"
        deck.write_text(deck_text(header, netlist, root, setting_db, options, seeds[setting_db]))
        return run_ngspice(deck, workdir)

    for setting_db in SETTINGS_DB:
        seeds[setting_db] = settle(setting_db)
        error = gain_error(measure(run, setting_db), setting_db)
        print(f"setting_db = {setting_db}")
        print(f"error_db = {error:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"gain_error failed: {failure}", file=sys.stderr)
        sys.exit(1)
