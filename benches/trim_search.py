#!/usr/bin/env python3
"""Trim search replayed on DC operating points, one mismatch sample a run."""

import math
import re
import subprocess
import sys
from pathlib import Path

import settled

BITS = 7
MID_CODE = 1 << (BITS - 1)
FULL_CODE = (1 << BITS) - 1
GAINS = {0: 1.0, 6: 1.99526, 12: 3.98107, 18: 7.94328, 24: 15.8489}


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


# FB opens on cycle 7 of a decision and the latch is strobed on cycle 13, at 1 MHz
WINDOW_S = 7e-6
PHASE_HZ = 20e3
TRIP_POINTS = 4
VALUE = re.compile(r"^value (\S+) (\S+)$")


def gain_settings(db):
    return {f"tap{index}": int(setting == db) for index, setting in enumerate(GAINS)}


def code_settings(code):
    return {f"t{bit}": (code >> bit) & 1 for bit in range(BITS)}


def comparator_trip(points, latch_offset):
    """Input trip of the comparator, from (VOUT - VCM, PRE1 - PRE2) pairs of its preamplifier.

    VOUT above VCM pulls PRE1 below PRE2, and the latch calls "above" once
    PRE1 - PRE2 falls below the threshold difference of its input pair.
    """
    if len({round(v, 12) for v, _ in points}) < 2:
        raise ValueError("the comparator trip needs two distinct input levels")
    count = len(points)
    mean_v = sum(v for v, _ in points) / count
    mean_p = sum(p for _, p in points) / count
    spread = sum((v - mean_v) ** 2 for v, _ in points)
    slope = sum((v - mean_v) * (p - mean_p) for v, p in points) / spread
    if slope >= 0:
        raise ValueError(f"preamplifier gain {slope:.3g} has the wrong sign")
    intercept = mean_p - slope * mean_v
    return (latch_offset - intercept) / slope


def bandwidth_product(gain, phase_rad, frequency):
    """Gain-bandwidth from the closed loop's phase lag well inside its bandwidth."""
    if not -math.pi / 4 < phase_rad < 0:
        raise ValueError(f"closed-loop phase {phase_rad:.4g} rad is not a small lag")
    return gain * frequency / math.tan(-phase_rad)


def window_gain(bandwidth):
    """VOUT - VCM at the strobe over the offset: the reset level plus its integral over the window."""
    return 1 + 2 * math.pi * bandwidth * WINDOW_S


def replay(point, share=0.0):
    """Runs the search and the normal-operation checks; point(settings) gives VOUT - VCM.

    A decision is the sign of VOUT - VCM in the unity reset that opens it, less
    the comparator's trip referred back through the open window (`share`): the
    window only integrates that offset away from VCM.
    """
    search_state = {"cal": 1, "fb": 1, "cmn": 0, **gain_settings(None)}

    def above(code):
        return point({**search_state, **code_settings(code)}) > share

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


class Sample:
    """The points of one mismatch sample, each solved once.

    Every point also prints the comparator's preamplifier output and the
    threshold difference of its latch inputs, which the trip estimate reads
    at the search's own points.
    """

    def __init__(self, session):
        self.session = session
        self.known = {}
        self.readings = []
        self.extra = {}
        self.extras = {}

    def values(self, settings):
        key = self.key(settings)
        lines = ["let d = v(vout) - v(vcm)", 'echo "value d $&d"', *COMPARATOR_COMMANDS, *self.extra.get(key, ())]
        values = {}
        for line in self.session.solve(settings, lines):
            match = VALUE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
        missing = {"d", "pre", "vth"} - set(values)
        if missing:
            raise RuntimeError(f"{sorted(missing)} not printed at {settings}")
        self.known[key] = values["d"]
        self.extras[key] = values
        if settings.get("cal") and settings.get("fb") and not settings.get("cmn"):
            self.readings.append(values)
        return values

    def point(self, settings):
        key = self.key(settings)
        if key not in self.known:
            self.values(settings)
        return self.known[key]

    @staticmethod
    def key(settings):
        return tuple(sorted({**settled.RESET_STATE, **settings}.items()))


COMPARATOR_COMMANDS = [
    "let pre = v(xdut.xcomparator.pre1) - v(xdut.xcomparator.pre2)",
    "let vth = @n.xdut.xcomparator.xma1.nsg13_hv_nmos[vth] - @n.xdut.xcomparator.xma2.nsg13_hv_nmos[vth]",
    'echo "value pre $&pre"',
    'echo "value vth $&vth"',
]
PHASE_COMMANDS = [
    f"ac lin 1 {PHASE_HZ:g} {PHASE_HZ:g}",
    "let response = v(vout) / v(sig, vcms)",
    "let magnitude = mag(response)",
    "let phase = cph(response)",
    'echo "value magnitude $&magnitude"',
    'echo "value phase $&phase"',
]


def calibrate(sample):
    """The search with the comparator's trip referred back through the open window.

    The first pass decides on VOUT - VCM alone and collects the preamplifier
    readings, and its 24 dB point at mid-code also gives the gain-bandwidth
    that sets the window's gain. The second pass takes the trip into account
    and solves only the points where a decision changed.
    """
    at24 = sample.key({"cal": 0, "fb": 0, "cmn": 0, **gain_settings(24), **code_settings(MID_CODE)})
    sample.extra[at24] = PHASE_COMMANDS
    replay(sample.point)
    response = sample.extras[at24]
    if "phase" not in response or "magnitude" not in response:
        raise RuntimeError("the closed-loop phase at 24 dB was not printed")
    bandwidth = bandwidth_product(response["magnitude"], response["phase"], PHASE_HZ)

    # the decisions nearest the crossing, where the preamplifier is linear
    nearest = sorted(sample.readings, key=lambda reading: abs(reading["d"]))[:TRIP_POINTS]
    trip = comparator_trip([(r["d"], r["pre"]) for r in nearest], nearest[0]["vth"])
    share = trip / window_gain(bandwidth)
    result = replay(sample.point, share)
    return {**result, "trip": trip, "bandwidth": bandwidth, "share": share}


def main():
    workdir, header, netlist = settled.environment()
    root = Path(__file__).resolve().parent.parent
    bench = ["VSIG SIG VCMS dc 0 ac 1", "RIN SIG VIN 1k"]

    session = settled.open_points(header, netlist, root, bench, workdir)
    try:
        result = calibrate(Sample(session))
    finally:
        session.close()

    print(f"final_code = {result['code']}")
    print(f"cmp_trip_mv = {result['trip'] * 1e3:.3f}")
    print(f"gbw_mhz = {result['bandwidth'] * 1e-6:.3f}")
    print(f"cmp_share_uv = {result['share'] * 1e6:.2f}")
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
