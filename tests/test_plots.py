"""Helpers of the datasheet plot generator (doc/plots.py)."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_columns_known_answer():
    time, (first, second) = plots.columns(CASES / "wrdata_two.txt", 2)
    assert list(time) == [0, 1, 2]
    assert list(first) == [1.0, 1.5, 3.0]
    assert list(second) == [2.0, 2.5, 4.0]


def test_columns_wrong_count_fails():
    with pytest.raises(SystemExit):
        plots.columns(CASES / "wrdata_two.txt", 3)


def test_columns_garbled_fails():
    with pytest.raises(ValueError):
        plots.columns(CASES / "wrdata_garbled.txt", 2)


def test_first_rise_takes_the_rising_edge():
    time = np.arange(10.0)
    signal = np.array([1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    assert plots.first_rise(time, signal) == 4.0
    assert plots.first_rise(time, signal, after=5.0) == 8.0


def test_first_rise_without_an_edge_fails():
    time = np.arange(4.0)
    with pytest.raises(SystemExit):
        plots.first_rise(time, np.array([1.2, 1.2, 0.0, 0.0]))
