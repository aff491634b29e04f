"""Tests of the model records' null depths."""

import argparse
import math

import pytest

from measure import MeasurementError
from model_records import corner_argument, depths_db


@pytest.mark.parametrize("residues", [(3e-6, -4e-6), (-4e-6, 3e-6), (4e-6, 3e-6)])
def test_depths_of_two_phases(residues):
    # 0.1 V against 4 uV at the worse phase and 5 uV at the worst phase of all
    worse, worst = depths_db(list(residues), 0.1)
    assert worse == pytest.approx(20 * math.log10(0.1 / 4e-6), abs=1e-9)
    assert worst == pytest.approx(20 * math.log10(0.1 / 5e-6), abs=1e-9)


def test_one_phase_at_zero_leaves_the_other():
    worse, worst = depths_db([0.0, -2e-6], 0.2)
    assert worse == worst == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("residues, words", [
    ([1e-6], "two finite residues"),
    ([1e-6, float("nan")], "two finite residues"),
    ([0.0, 0.0], "cannot take the ratio"),
])
def test_bad_residues_fail(residues, words):
    with pytest.raises(MeasurementError, match=words):
        depths_db(residues, 0.1)


def test_corner_argument():
    assert corner_argument("ss_cold=build/model/ss_cold/model_parameters.json") == (
        "ss_cold", "build/model/ss_cold/model_parameters.json")
    for text in ("ss_cold", "=a.json", "tt="):
        with pytest.raises(argparse.ArgumentTypeError):
            corner_argument(text)
