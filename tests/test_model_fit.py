import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

CASES = ROOT / "tests" / "cases"


def two_pole(a0, gbw, fp2, frequency):
    s = 1j * frequency
    response = a0 / ((1 + s * a0 / gbw) * (1 + s / fp2))
    return np.abs(response), np.degrees(np.unwrap(np.angle(response)))


# open loop

def test_open_loop_recovers_a_two_pole_amplifier():
    frequency = np.logspace(0, 9, 181)
    magnitude, phase = two_pole(3e4, 7e6, 25e6, frequency)
    found = fit.open_loop(frequency, magnitude, phase)
    assert found["a0"] == pytest.approx(3e4, rel=1e-3)
    assert found["gbw"] == pytest.approx(7e6, rel=0.02)
    assert found["fp2"] == pytest.approx(25e6, rel=0.05)


def test_open_loop_tells_a_late_output_pole_from_an_early_one():
    frequency = np.logspace(0, 9, 181)
    early = fit.open_loop(frequency, *two_pole(3e4, 7e6, 12e6, frequency))
    late = fit.open_loop(frequency, *two_pole(3e4, 7e6, 50e6, frequency))
    assert early["fp2"] == pytest.approx(12e6, rel=0.05)
    assert late["fp2"] == pytest.approx(50e6, rel=0.05)


def test_open_loop_refuses_a_sweep_that_stays_above_unity():
    frequency = np.logspace(0, 5, 101)
    with pytest.raises(ValueError):
        fit.open_loop(frequency, *two_pole(3e4, 7e6, 25e6, frequency))


def test_bandwidth_of_a_single_pole():
    frequency = np.logspace(3, 8, 401)
    gain_db = 20 * np.log10(15.85 / np.abs(1 + 1j * frequency / 450e3))
    assert fit.bandwidth(frequency, gain_db) == pytest.approx(450e3, rel=0.01)


def test_bandwidth_needs_a_fall():
    with pytest.raises(ValueError):
        fit.bandwidth([1e3, 1e4, 1e5], [24.0, 24.0, 23.5])


# trim DAC

def dac(lsb, weights=None, vos=-20e-6):
    weights = weights or [1 << bit for bit in range(fit.BITS)]
    def offset(code):
        return vos + lsb * (sum(w for bit, w in enumerate(weights) if code >> bit & 1) - fit.MID_CODE)
    return {code: offset(code) for code in fit.CARRY_CODES}


def test_trim_transfer_of_an_ideal_dac():
    found = fit.trim_transfer(dac(295e-6))
    assert found["lsb"] == pytest.approx(295e-6, rel=1e-9)
    assert found["vos"] == pytest.approx(-20e-6)
    assert found["dnl"] == pytest.approx(0, abs=1e-9)
    # the upper half-range is one step shorter than the lower
    assert found["range"] == pytest.approx(63 * 295e-6, rel=1e-6)


def test_trim_transfer_finds_a_light_bit_at_its_carry():
    # bit 5 with 16 units in place of 32: the carry 31 to 32 steps back by 15
    # units and the carry 63 to 64 jumps by 17, the larger error
    weights = [1, 2, 4, 8, 16, 16, 64]
    found = fit.trim_transfer(dac(295e-6, weights))
    span = sum(weights)
    assert found["lsb"] == pytest.approx(295e-6 * span / 127, rel=1e-9)
    assert found["dnl"] == pytest.approx(17 * 127 / span - 1, rel=1e-6)


def test_trim_transfer_keeps_the_sign_of_a_heavy_msb():
    weights = [1, 2, 4, 8, 16, 32, 70]
    found = fit.trim_transfer(dac(295e-6, weights))
    assert found["dnl"] == pytest.approx((70 - 63) * 127 / sum(weights) - 1, rel=1e-6)


def test_trim_transfer_refuses_a_falling_dac():
    offsets = {code: -value for code, value in dac(295e-6).items()}
    with pytest.raises(ValueError):
        fit.trim_transfer(offsets)


def test_trim_transfer_needs_every_carry():
    offsets = dac(295e-6)
    del offsets[31]
    with pytest.raises(ValueError):
        fit.trim_transfer(offsets)


# temperature

def test_temperature_terms_of_a_quadratic():
    temperatures = [27, -40, 100]
    values = [1e-3 + 2e-6 * (t - 27) + 3e-9 * (t - 27) ** 2 for t in temperatures]
    assert fit.temperature_terms(temperatures, values) == pytest.approx((1e-3, 2e-6, 3e-9), rel=1e-6)


def test_temperature_terms_need_three_temperatures():
    with pytest.raises(ValueError):
        fit.temperature_terms([27, 100, 100], [1, 2, 2])


@pytest.mark.parametrize("order", [1, -1])
def test_drift_takes_the_worst_side_in_either_order(order):
    temperatures = [-40, 27, 100][::order]
    offsets = {-40: 10e-6 - 67 * 0.5e-6, 27: 10e-6, 100: 10e-6 + 73 * 2e-6}
    assert fit.drift(temperatures, [offsets[t] for t in temperatures]) == pytest.approx(2e-6)


def test_drift_needs_the_calibration_temperature():
    with pytest.raises(ValueError):
        fit.drift([-40, 100], [0.0, 1e-6])


# linear range

def test_linear_range_of_a_soft_limiter():
    time = np.linspace(0, 1e-3, 20001)
    vin = np.where(time < 0.5e-3, -time * 4e3, (time - 0.5e-3) * 4e3)
    vout = 0.5 * np.tanh(2 * vin)
    # tanh' falls to 0.99 of its slope where tanh^2(2x) = 0.01, x = atanh(0.1) / 2
    edge = math.atanh(0.1) / 2
    (low_in, low_out), (high_in, high_out) = fit.linear_range(time, vin, vout, [(1e-6, 0.49e-3), (0.51e-3, 1e-3)])
    assert low_in == pytest.approx(-edge, abs=2e-3)
    assert high_in == pytest.approx(edge, abs=2e-3)
    assert low_out < 0 < high_out


def test_linear_range_fails_when_the_gain_never_leaves_its_band():
    time = np.linspace(0, 1e-3, 1001)
    vin = time * 1e3
    with pytest.raises(ValueError):
        fit.linear_range(time, vin, 2 * vin, [(1e-6, 1e-3)])


# files

def test_columns_refuse_a_garbled_file():
    with pytest.raises(RuntimeError):
        fit.columns(CASES / "wrdata_garbled.txt", 1)


def test_columns_refuse_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError):
        fit.columns(tmp_path / "none.txt", 1)


# the compiled model in ngspice

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    folder = tmp_path_factory.mktemp("model")
    return folder, fit.compile_model(folder)


def header(folder):
    path = folder / "header.spice"
    path.write_text(".temp 27\n.param vdd=3.3\n")
    return path


def test_model_bandwidth_of_a_known_loop(osdi):
    folder, compiled = osdi
    # a single-pole loop at 24 dB: GBW times the feedback factor, 441.6 kHz
    card = {"a0": 1e5, "gbw": 7e6, "fp2": 10e9, "beta4": 0.063096}
    bandwidth, flat = fit.model_bandwidth(card, folder, compiled, header(folder))
    assert flat == pytest.approx(24.0, abs=0.01)
    assert bandwidth == pytest.approx(7e6 * 0.063096, rel=0.02)


def test_model_search_and_drift(osdi):
    folder, compiled = osdi
    # offset(code) = 1 mV + 0.3 mV (code - 64); with the half-LSB shift the
    # search keeps codes up to 61, which leaves +0.1 mV, and 1 uV/C moves it
    card = {"vos": 1e-3, "vos_tc1": 1e-6, "lsb": 0.3e-3}
    temperatures = [27.0, -40.0, 100.0]
    code, offsets = fit.calibrate_and_drift(card, temperatures, folder, compiled, header(folder))
    assert code == 61
    assert offsets[0] == pytest.approx(0.1e-3, abs=2e-6)
    assert fit.drift(temperatures, offsets) == pytest.approx(1e-6, rel=0.02)


def test_model_run_fails_on_a_missing_vector(osdi):
    folder, compiled = osdi
    with pytest.raises(RuntimeError):
        fit.run_deck(["R1 1 0 1k", ".control", "op", "print v(nowhere)", ".endc"], folder, "vector", compiled)


def test_model_run_fails_on_an_unknown_device(osdi):
    folder, compiled = osdi
    with pytest.raises(RuntimeError):
        fit.run_deck(["X1 1 0 nosuch", ".control", "op", ".endc"], folder, "device", compiled)


def test_model_record_of_two_samples(osdi):
    folder, compiled = osdi
    # +1 mV at 0.3 mV a step ends on code 61 (+0.1 mV); -2 mV at 0.29 mV on 71 (+0.03 mV)
    found = fit.calibrate_many([(1e-3, 0.3e-3), (-2e-3, 0.29e-3)], folder, compiled, header(folder))
    assert [code for code, _ in found] == [61, 71]
    assert found[0][1] == pytest.approx(0.1e-3, abs=2e-6)
    assert found[1][1] == pytest.approx(0.03e-3, abs=2e-6)
