#!/usr/bin/env python3
"""Figures of the datasheet benches, from the data that their decks write with wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np

# points of the rejection and noise figures, Hz
REJECTION_POINTS = (1e3, 1e4, 1e5)
NOISE_POINTS = (1e3, 1e4, 1e5)
UNITY_TOLERANCE_DB = 0.1
PLATEAU_DB = 0.1
LEAST_STEP_V = 1e-3


def table(path, width):
    """Numeric rows of a wrdata file, `width` columns each."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise ValueError(f"{path}: unreadable data: {failure}") from failure
    if data.shape[0] < 2 or data.shape[1] != width:
        raise ValueError(f"{path}: expected rows of {width} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data that is not a number")
    return data


def real_columns(path, count):
    """The scale and `count` real vectors, from wrdata's x, y pairs."""
    data = table(path, 2 * count)
    scale = data[:, 0]
    for index in range(1, count):
        if not np.array_equal(data[:, 2 * index], scale):
            raise ValueError(f"{path}: vectors on different scales")
    return scale, [data[:, 2 * index + 1] for index in range(count)]


def complex_columns(path, count):
    """The frequency and `count` complex vectors, from wrdata's x, real, imaginary triples."""
    data = table(path, 3 * count)
    scale = data[:, 0]
    for index in range(1, count):
        if not np.array_equal(data[:, 3 * index], scale):
            raise ValueError(f"{path}: vectors on different scales")
    return scale, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def point_index(frequency, target):
    matches = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6, atol=0))
    if matches.size != 1:
        raise ValueError(f"no single point at {target:g} Hz")
    return int(matches[0])


def rejection_db(frequency, signal, supply, points=REJECTION_POINTS):
    """Supply rejection referred to the input, dB: the signal gain over the gain from the supply.

    The signal gain must be 0 dB within UNITY_TOLERANCE_DB at every point,
    since the bench runs at 0 dB and a wrong setting would scale every figure.
    """
    result = {}
    for target in points:
        index = point_index(frequency, target)
        gain = abs(signal[index])
        leak = abs(supply[index])
        if leak == 0:
            raise ValueError(f"no response to the supply at {target:g} Hz")
        if abs(20 * math.log10(gain)) > UNITY_TOLERANCE_DB:
            raise ValueError(f"signal gain {20 * math.log10(gain):.3f} dB at {target:g} Hz, not 0 dB")
        result[target] = 20 * math.log10(gain / leak)
    return result


def crossing(time, voltage, level, after):
    """Time at which `voltage` first crosses `level` after `after`, interpolated."""
    for index in np.flatnonzero(time >= after):
        if index == 0:
            continue
        before, now = voltage[index - 1] - level, voltage[index] - level
        if before == 0:
            return time[index - 1]
        if before * now <= 0 and before != now:
            share = before / (before - now)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise ValueError(f"no crossing of {level:.4g} V after {after:.4g} s")


def edge_slew(time, voltage, start, stop):
    """Slew of the edge that starts at `start`, V/s, from the 10% and 90% points of the step.

    The step runs from the level at `start` to the level at `stop`. The sign
    is the edge's: positive for a rising edge, negative for a falling one.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"edge window {start:g} to {stop:g} s outside the record")
    first = float(np.interp(start, time, voltage))
    last = float(np.interp(stop, time, voltage))
    step = last - first
    if abs(step) < LEAST_STEP_V:
        raise ValueError(f"no step between {start:g} and {stop:g} s")
    low = crossing(time, voltage, first + 0.1 * step, start)
    high = crossing(time, voltage, first + 0.9 * step, low)
    if high <= low:
        raise ValueError("the 90% point does not follow the 10% point")
    return 0.8 * step / (high - low)


def open_loop(frequency, loop):
    """DC gain in dB and unity-gain frequency in Hz of a loop gain swept from below its first pole.

    The first decade of the sweep must be flat within PLATEAU_DB, otherwise the
    first point is no DC gain.
    """
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies not rising")
    magnitude_db = 20 * np.log10(np.abs(loop))
    decade = frequency <= 10 * frequency[0]
    if np.ptp(magnitude_db[decade]) > PLATEAU_DB or decade.sum() < 2:
        raise ValueError("the sweep does not start on the gain's DC plateau")
    if magnitude_db[0] <= 0:
        raise ValueError("loop gain below 0 dB at DC")
    below = np.flatnonzero(magnitude_db <= 0)
    if below.size == 0:
        raise ValueError("the loop gain never falls to 0 dB")
    index = int(below[0])
    upper, lower = magnitude_db[index - 1], magnitude_db[index]
    share = upper / (upper - lower)
    log_f = math.log10(frequency[index - 1]) + share * (math.log10(frequency[index]) - math.log10(frequency[index - 1]))
    return float(magnitude_db[0]), 10 ** log_f


def psrr_figures(folder):
    """The psrr deck's figures from its two sweeps in `folder`."""
    frequency, (signal,) = complex_columns(folder / "signal.txt", 1)
    supply_frequency, (supply,) = complex_columns(folder / "supply.txt", 1)
    if not np.array_equal(frequency, supply_frequency):
        raise ValueError("signal and supply sweeps on different frequencies")
    rejection = rejection_db(frequency, signal, supply)
    return {f"psrr_{target / 1e3:g}k_db": value for target, value in rejection.items()}


def noise_figures(folder):
    """Input noise density in nV/rtHz at the points of NOISE_POINTS, from the noise deck's spectrum."""
    frequency, (density,) = real_columns(folder / "spectrum.txt", 1)
    if np.any(density <= 0):
        raise ValueError("a noise density that is not positive")
    return {f"en_{target / 1e3:g}k_nv": density[point_index(frequency, target)] * 1e9 for target in NOISE_POINTS}


FIGURES = {"psrr": psrr_figures, "noise": noise_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        raise ValueError(f"usage: measure.py {'|'.join(FIGURES)}")
    for name, value in FIGURES[argv[1]](Path(os.environ["SIGNOFF_DIR"])).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, KeyError) as failure:
        print(f"measure failed: {failure}", file=sys.stderr)
        sys.exit(1)
