#!/usr/bin/env python3
"""Input noise at 10 kHz and 24 dB split by block, from the noise analysis's per-device densities."""

import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import settled

RAW = "noise_parts.raw"
BLOCKS = ("opamp", "ladder", "calsw", "trimdac", "bias")
SHOWN = 5
# the parts must add up to the total within this share of its power
CLOSURE = 0.01


def read_raw(text):
    """{name: value} of an ascii raw file that holds one real point."""
    names, points, values = settled.read_raw(text)
    if points != 1:
        raise RuntimeError(f"raw file holds {points} points, not one")
    return dict(zip(names, values))


def device_totals(values):
    """Output noise density of each device: ngspice prints a device's total under its bare
    name and each of its generators under that name plus a suffix."""
    groups = defaultdict(list)
    for name in values:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        path = name[len("onoise_"):]
        device = path.rsplit(".", 1)[0] if "." in path else path.split("_")[0]
        groups[device].append(name)
    return {device: values[min(names, key=len)] for device, names in groups.items()}


def block_of(device):
    match = re.search(r"(?:^|\.)xdut\.x([a-z0-9]+)", device)
    if match is None:
        return "bench"
    return match.group(1) if match.group(1) in BLOCKS else "rest"


def split(values):
    """Input-referred density of each block and of the largest devices, in V/rtHz."""
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values or not values[name] > 0:
            raise RuntimeError(f"no {name} in the noise run")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    totals = device_totals(values)
    if not totals:
        raise RuntimeError("the noise run holds no per-device densities")
    power = sum(density ** 2 for density in totals.values())
    if abs(power / values["onoise_spectrum"] ** 2 - 1) > CLOSURE:
        raise RuntimeError(f"the devices add to {math.sqrt(power):.4g} V/rtHz against a total of "
                           f"{values['onoise_spectrum']:.4g}")
    blocks = defaultdict(float)
    for device, density in totals.items():
        blocks[block_of(device)] += density ** 2
    referred = {block: math.sqrt(blocks.get(block, 0.0)) / gain for block in (*BLOCKS, "rest", "bench")}
    largest = sorted(totals.items(), key=lambda item: item[1], reverse=True)[:SHOWN]
    return referred, [(device, density / gain) for device, density in largest]


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / RAW
    try:
        text = path.read_text()
    except OSError as failure:
        raise RuntimeError(f"no per-device noise: {failure}") from failure
    referred, largest = split(read_raw(text))
    for block, density in referred.items():
        print(f"en_{block}_nv = {density * 1e9:.4g}")
    for device, density in largest:
        print(f"largest device {device}: {density * 1e9:.3f} nV/rtHz at the input")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as failure:
        print(f"noise_parts failed: {failure}", file=sys.stderr)
        sys.exit(1)
