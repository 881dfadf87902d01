#!/usr/bin/env python3
"""Gain curves and power-up waveforms from the tt runs of benches/plots.toml, drawn for doc/datasheet.py."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
GAINS_DB = [0, 6, 12, 18, 24]


def columns(path, count):
    # wrdata writes x, y pairs; keep the first x and every y
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        sys.exit(f"{path}: expected {count} columns of data, found {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def first_rise(time, signal, after=0.0):
    above = signal > 0.6
    rises = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    rises = rises[time[rises] > after]
    if rises.size == 0:
        sys.exit("no rising edge where one is expected")
    return time[rises[0]]


def gain_curves(folder, source):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for setting, gain in enumerate(GAINS_DB):
        frequency, (gain_db,) = columns(folder / f"curve{setting}.txt", 1)
        ax.semilogx(frequency, gain_db, label=f"{gain} dB")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("VOUT / VIN (dB)")
    ax.set_ylim(-20, 30)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title(f"Closed-loop response, tt, {source}, 5 pF load", fontsize=10)
    fig.tight_layout()
    fig.savefig(DOC / "gain_curves.png", dpi=90)


def waveforms(folder, source):
    time, traces = columns(folder / "waves.txt", 14)
    vout, vcm, ready, inn, fb, cmn, sig = traces[:7]
    bits = traces[7:]
    us = time * 1e6

    # power-up and the step
    code = sum((bit > 0.6) * (1 << (6 - k)) for k, bit in enumerate(bits))
    fig, axes = plt.subplots(3, 1, figsize=(6, 5.4), sharex=True)
    axes[0].plot(us, vout - vcm)
    axes[0].set_ylabel("VOUT - VCM (V)")
    axes[1].plot(us, code)
    axes[1].set_ylabel("trim code")
    axes[2].plot(us, ready)
    axes[2].set_ylabel("READY (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"Power-up, calibration and a 50 mV step at 24 dB, tt, {source}", fontsize=10)
    for ax in axes:
        ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "powerup.png", dpi=90)

    # make before break on INN in the first decision
    t_cmn = first_rise(time, cmn, after=20e-6)
    window = (time > t_cmn - 1.5e-6) & (time < t_cmn + 2.5e-6)
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    axes[0].plot(us[window], (inn[window] - vcm[window]) * 1e3, label="INN - VCM")
    axes[0].plot(us[window], (vout[window] - vcm[window]) * 1e3, label="VOUT - VCM")
    axes[0].set_ylabel("mV")
    axes[0].legend(fontsize=8)
    axes[1].plot(us[window], fb[window], label="FB")
    axes[1].plot(us[window], cmn[window], label="CMN")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=8)
    axes[0].set_title(f"First decision: CMN closes before FB opens, tt, {source}", fontsize=10)
    for ax in axes:
        ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "r1_transition.png", dpi=90)

