"""Figures of the datasheet benches (benches/measure.py, benches/slew.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import slew  # noqa: E402


# supply rejection

def test_rejection_known_answer():
    frequency = np.array([1e3, 1e4, 1e5])
    signal = np.array([1.0, 1j, -1.0])
    supply = np.array([1e-4, 2e-3j, 1e-2])
    result = measure.rejection_db(frequency, signal, supply)
    assert result[1e3] == pytest.approx(80.0, abs=1e-9)
    assert result[1e4] == pytest.approx(20 * math.log10(500), abs=1e-9)
    assert result[1e5] == pytest.approx(40.0, abs=1e-9)


def test_rejection_needs_unity_gain():
    frequency = np.array([1e3, 1e4, 1e5])
    with pytest.raises(ValueError, match="not 0 dB"):
        measure.rejection_db(frequency, np.full(3, 2.0), np.full(3, 1e-3))


def test_rejection_needs_each_point():
    frequency = np.array([1e3, 2e4, 1e5])
    with pytest.raises(ValueError, match="10000 Hz"):
        measure.rejection_db(frequency, np.ones(3), np.full(3, 1e-3))


def test_rejection_without_supply_response_fails():
    frequency = np.array([1e3, 1e4, 1e5])
    with pytest.raises(ValueError, match="no response"):
        measure.rejection_db(frequency, np.ones(3), np.zeros(3))


def test_psrr_figures_from_files():
    figures = measure.psrr_figures(CASES / "psrr_good")
    assert figures == {
        "psrr_1k_db": pytest.approx(80.0, abs=1e-6),
        "psrr_10k_db": pytest.approx(60.0, abs=1e-6),
        "psrr_100k_db": pytest.approx(40.0, abs=1e-6),
    }


def test_psrr_figures_garbled_fails():
    with pytest.raises(ValueError):
        measure.psrr_figures(CASES / "psrr_garbled")


def test_psrr_figures_missing_fails():
    with pytest.raises(ValueError):
        measure.psrr_figures(CASES / "no_such_run")


# wrdata files

def test_complex_columns_known_answer():
    frequency, (signal,) = measure.complex_columns(CASES / "psrr_good" / "signal.txt", 1)
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert list(signal) == [1, 1j, -1]


def test_real_columns_known_answer():
    time, (first, second) = measure.real_columns(CASES / "wrdata_two.txt", 2)
    assert list(time) == [0, 1, 2]
    assert list(first) == [1.0, 1.5, 3.0]
    assert list(second) == [2.0, 2.5, 4.0]


def test_columns_wrong_count_fails():
    with pytest.raises(ValueError):
        measure.real_columns(CASES / "wrdata_two.txt", 3)
    with pytest.raises(ValueError):
        measure.complex_columns(CASES / "wrdata_two.txt", 1)


def test_columns_garbled_fails():
    with pytest.raises(ValueError):
        measure.real_columns(CASES / "wrdata_garbled.txt", 2)


# noise

def test_noise_figures_known_answer():
    figures = measure.noise_figures(CASES / "noise_good")
    assert figures == {
        "en_1k_nv": pytest.approx(30.0),
        "en_10k_nv": pytest.approx(20.0),
        "en_100k_nv": pytest.approx(10.0),
    }


def test_noise_figures_without_the_point_fails(tmp_path):
    (tmp_path / "spectrum.txt").write_text("1e2 4e-8\n1e3 3e-8\n2e4 2e-8\n1e5 1e-8\n")
    with pytest.raises(ValueError, match="10000 Hz"):
        measure.noise_figures(tmp_path)


# slew

def ramp(start, duration, low, high, end=10e-6, step=1e-9):
    time = np.arange(0, end + step / 2, step)
    share = np.clip((time - start) / duration, 0, 1)
    return time, low + (high - low) * share


def test_edge_slew_linear_ramp():
    time, voltage = ramp(2e-6, 1e-6, 1.1, 1.9)
    assert measure.edge_slew(time, voltage, 1e-6, 5e-6) == pytest.approx(0.8e6, rel=1e-3)


def test_edge_slew_falling_is_negative():
    time, voltage = ramp(2e-6, 0.5e-6, 1.9, 1.1)
    assert measure.edge_slew(time, voltage, 1e-6, 5e-6) == pytest.approx(-1.6e6, rel=1e-3)


def test_edge_slew_exponential_edge():
    # 10% to 90% of a first-order edge takes tau ln 9
    tau = 100e-9
    time = np.arange(0, 5e-6, 1e-9)
    voltage = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / tau))
    expected = 0.8 / (tau * math.log(9))
    assert measure.edge_slew(time, voltage, 1e-6, 4e-6) == pytest.approx(expected, rel=1e-2)


def test_edge_slew_takes_the_edge_after_start():
    time, voltage = ramp(1e-6, 1e-6, 0.0, 1.0)
    later = np.where(time >= 5e-6, 1.0 - 0.5 * np.clip((time - 5e-6) / 0.25e-6, 0, 1), voltage)
    assert measure.edge_slew(time, later, 4e-6, 8e-6) == pytest.approx(-2e6, rel=1e-3)
    assert measure.edge_slew(time, later, 0.5e-6, 4e-6) == pytest.approx(1e6, rel=1e-3)


def test_edge_slew_without_a_step_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError, match="no step"):
        measure.edge_slew(time, np.full(100, 1.5), 0.1e-6, 0.9e-6)


def test_edge_slew_outside_the_record_fails():
    time, voltage = ramp(2e-6, 1e-6, 1.1, 1.9)
    with pytest.raises(ValueError, match="outside"):
        measure.edge_slew(time, voltage, 1e-6, 20e-6)


def bench_record(rise_s=0.2e-6, fall_s=0.4e-6, current=80e-6):
    time = np.arange(0, 40e-6 + 0.5e-9, 1e-9)
    vout = np.full(time.size, 1.5)
    vout = np.where(time >= 11e-6, 1.1, vout)
    vout = np.where(time >= 20e-6, 1.1 + 0.8 * np.clip((time - 20e-6) / rise_s, 0, 1), vout)
    vout = np.where(time >= 30e-6, 1.9 - 0.8 * np.clip((time - 30e-6) / fall_s, 0, 1), vout)
    return time, vout, np.full(time.size, -current)


def test_slew_bench_figures():
    figures = slew.figures(*bench_record())
    assert figures["slew_rise_v_per_us"] == pytest.approx(4.0, rel=1e-3)
    assert figures["slew_fall_v_per_us"] == pytest.approx(2.0, rel=1e-3)
    assert figures["idda_ua"] == pytest.approx(80.0, rel=1e-9)


def test_slew_bench_unequal_edges_both_ways():
    figures = slew.figures(*bench_record(rise_s=0.4e-6, fall_s=0.2e-6))
    assert figures["slew_rise_v_per_us"] == pytest.approx(2.0, rel=1e-3)
    assert figures["slew_fall_v_per_us"] == pytest.approx(4.0, rel=1e-3)


def test_slew_bench_swapped_edges_fail():
    time, vout, supply = bench_record()
    with pytest.raises(ValueError, match="wrong direction"):
        slew.figures(time, 3.0 - vout, supply)


def test_slew_bench_current_into_the_supply_fails():
    time, vout, supply = bench_record()
    with pytest.raises(ValueError, match="not drawn"):
        slew.figures(time, vout, -supply)


# open loop

def single_pole(dc_gain=1e5, pole_hz=70.0, start=0.01):
    frequency = np.logspace(math.log10(start), 9, int(20 * (9 - math.log10(start))) + 1)
    return frequency, dc_gain / (1 + 1j * frequency / pole_hz)


def test_open_loop_single_pole():
    frequency, loop = single_pole()
    a0_db, unity_hz = measure.open_loop(frequency, loop)
    assert a0_db == pytest.approx(100.0, abs=1e-3)
    assert unity_hz == pytest.approx(70.0 * math.sqrt(1e10 - 1), rel=0.01)


def test_open_loop_other_gain_and_pole():
    frequency, loop = single_pole(dc_gain=3e4, pole_hz=300.0)
    a0_db, unity_hz = measure.open_loop(frequency, loop)
    assert a0_db == pytest.approx(20 * math.log10(3e4), abs=1e-3)
    assert unity_hz == pytest.approx(9e6, rel=0.01)


def test_open_loop_needs_the_plateau():
    frequency, loop = single_pole(start=10.0)
    with pytest.raises(ValueError, match="plateau"):
        measure.open_loop(frequency, loop)


def test_open_loop_without_a_crossing_fails():
    frequency = np.logspace(-2, 3, 101)
    with pytest.raises(ValueError, match="never falls"):
        measure.open_loop(frequency, np.full(101, 100.0 + 0j))
