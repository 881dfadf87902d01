import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim_search  # noqa: E402

CASES = ROOT / "tests" / "cases"


def linear_above(crossing, shift):
    """VOUT sign of an amplifier whose trimmed offset is zero at code `crossing` (in LSB)."""
    return lambda code: (code - crossing) + shift > 0


def test_search_lands_within_half_lsb_with_the_centring_cell():
    # crossing 0.9 LSB above code 40: the shifted search must take 41, residual +0.1 LSB
    assert trim_search.search(linear_above(40.9, -0.5)) == 41


def test_search_without_the_centring_cell_leaves_nearly_one_lsb():
    assert trim_search.search(linear_above(40.9, 0.0)) == 40


@pytest.mark.parametrize("crossing, expected", [(0.2, 0), (126.6, 127), (63.4, 63), (64.6, 65)])
def test_search_ends(crossing, expected):
    assert trim_search.search(linear_above(crossing, -0.5)) == expected


def test_search_with_inverted_sense_goes_the_wrong_way():
    # a swapped comparator sense must not land on the answer
    assert trim_search.search(lambda code: not linear_above(40.9, -0.5)(code)) != 41


def test_worst_keeps_sign_in_both_orders():
    assert trim_search.worst([120e-6, -310e-6, 45e-6]) == -310e-6
    assert trim_search.worst([-310e-6, 120e-6, 45e-6]) == -310e-6
    assert trim_search.worst([45e-6, 310e-6, -120e-6]) == 310e-6


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        trim_search.worst([])


def test_trim_figures_known_answer():
    figures = trim_search.trim_figures(-0.014, 0.001, 0.019)
    assert figures["range"] == pytest.approx(0.015)
    assert figures["inside"] == pytest.approx(0.014)


def test_trim_figures_mirrored():
    figures = trim_search.trim_figures(-0.019, -0.001, 0.014)
    assert figures["range"] == pytest.approx(0.015)
    assert figures["inside"] == pytest.approx(0.014)


def test_trim_figures_outside_range_is_negative():
    assert trim_search.trim_figures(0.002, 0.012, 0.025)["inside"] == pytest.approx(-0.002)


def test_trim_figures_reject_a_reversed_transfer():
    with pytest.raises(ValueError):
        trim_search.trim_figures(0.015, 0.0, -0.015)


def amplifier(offset, lsb):
    """VOUT - VCM of an ideal amplifier with trim, centring cell and the five gains."""

    def point(settings):
        code = sum(settings[f"t{bit}"] << bit for bit in range(7))
        trimmed = offset + lsb * (code - 64)
        if settings["cal"]:
            assert settings["fb"] == 1 and settings["cmn"] == 0
            return trimmed - 0.5 * lsb
        taps = [settings[f"tap{index}"] for index in range(5)]
        assert sum(taps) == 1
        return list(trim_search.GAINS.values())[taps.index(1)] * trimmed

    return point


def test_replay_known_answer():
    lsb = 250e-6
    # untrimmed -5.975 mV: zero crossing at code 64 + 23.9 = 87.9, so the search ends on 88
    result = trim_search.replay(amplifier(-5.975e-3, lsb))
    assert result["code"] == 88
    for offset in result["offsets"].values():
        assert offset == pytest.approx(0.1 * lsb, abs=1e-9)
    assert result["untrimmed"] == pytest.approx(-5.975e-3)
    assert result["range"] == pytest.approx(63 * lsb)
    assert result["inside"] == pytest.approx(63 * lsb - 5.975e-3)


def test_replay_positive_offset():
    lsb = 250e-6
    result = trim_search.replay(amplifier(+3.05e-3, lsb))
    # crossing at 64 - 12.2 = 51.8, so 52
    assert result["code"] == 52
    assert result["offsets"][24] == pytest.approx(0.2 * lsb, abs=1e-9)


def test_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "trim_search.py")],
        env=environment,
        cwd=tmp_path,
        capture_output=True,
        text=True,
    )
    assert run.returncode != 0
    assert "offset_uv" not in run.stdout


def test_replay_accounts_for_the_comparator_share():
    lsb = 250e-6
    # crossing at 87.9 as above; a trip 0.7 LSB above VCM moves the last decision up, below moves it down
    assert trim_search.replay(amplifier(-5.975e-3, lsb), 0.7 * lsb)["code"] == 89
    assert trim_search.replay(amplifier(-5.975e-3, lsb), -0.7 * lsb)["code"] == 87


def test_comparator_trip_known_answer():
    # PRE1 - PRE2 = -20 (VOUT - VCM) + 20 mV: the preamplifier alone trips at +1 mV
    points = [(v, -20 * v + 0.02) for v in (-0.004, 0.0005, 0.003)]
    assert trim_search.comparator_trip(points, 0.0) == pytest.approx(1e-3)
    # a latch input pair 40 mV apart moves it to -1 mV
    assert trim_search.comparator_trip(points, 0.04) == pytest.approx(-1e-3)


def test_comparator_trip_in_any_order():
    points = [(v, -20 * v + 0.02) for v in (0.003, -0.004, 0.0005)]
    assert trim_search.comparator_trip(points, 0.0) == pytest.approx(1e-3)


def test_comparator_trip_with_reversed_preamplifier_fails():
    with pytest.raises(ValueError, match="wrong sign"):
        trim_search.comparator_trip([(v, 20 * v) for v in (-0.004, 0.003)], 0.0)


def test_comparator_trip_from_one_level_fails():
    with pytest.raises(ValueError, match="two distinct"):
        trim_search.comparator_trip([(0.001, 0.0), (0.001, 0.0)], 0.0)


def test_bandwidth_product_known_answer():
    phase = -math.atan(20e3 * 15.8489 / 7e6)
    assert trim_search.bandwidth_product(15.8489, phase, 20e3) == pytest.approx(7e6)


def test_bandwidth_product_rejects_a_lead():
    with pytest.raises(ValueError):
        trim_search.bandwidth_product(15.8489, 0.045, 20e3)


def test_window_gain_known_answer():
    assert trim_search.window_gain(7e6) == pytest.approx(1 + 2 * math.pi * 7e6 * 7e-6)
    assert trim_search.window_gain(7e6) == pytest.approx(308.88, abs=0.01)
