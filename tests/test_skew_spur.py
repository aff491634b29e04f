"""Tests of the sequencer skew spur."""

import json
from dataclasses import replace

import pytest

import skew_spur
from measure import MeasurementError
from model_run import ModelParameters


def arrivals_file(path, late_rise=0.0, corners=skew_spur.CORNERS, skip=None, extra=""):
    lines = ["corner,output,rise_ns,fall_ns"]
    for corner in corners:
        for output in skew_spur.OUTPUTS:
            if output == skip:
                continue
            rise = 1.5 + (late_rise if output == "integrate[0]" else 0.0)
            lines.append(f"{corner},{output},{rise:.4f},1.6000")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_boundary_shifts_take_the_fall_against_the_next_rise(tmp_path):
    arrivals = skew_spur.read_arrivals(arrivals_file(tmp_path / "a.csv", late_rise=0.5))
    shifts = skew_spur.boundary_shifts(arrivals, "slow")
    assert shifts[3] == pytest.approx(0.1e-9)
    assert shifts[7] == pytest.approx(-0.4e-9)
    assert shifts[0] == pytest.approx(0.1e-9)


def test_select_margin_counts_from_the_latest_edge(tmp_path):
    arrivals = skew_spur.read_arrivals(arrivals_file(tmp_path / "a.csv", late_rise=0.5))
    assert skew_spur.select_margin(arrivals, "fast") == pytest.approx(12.5e-9 - 2.0e-9)


def test_missing_duplicate_or_garbled_arrivals_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no arrival for cmfb_2"):
        skew_spur.read_arrivals(arrivals_file(tmp_path / "a.csv", skip="cmfb_2"))
    with pytest.raises(MeasurementError, match="twice"):
        skew_spur.read_arrivals(arrivals_file(tmp_path / "b.csv", extra="fast,cmfb_1,0.5,0.5\n"))
    with pytest.raises(MeasurementError, match="not understood"):
        skew_spur.read_arrivals(arrivals_file(tmp_path / "c.csv", extra="fast,cmfb_1,0.5x,0.5\n"))
    with pytest.raises(MeasurementError, match="no arrival"):
        skew_spur.read_arrivals(arrivals_file(tmp_path / "d.csv", corners=("slow",)))
    with pytest.raises(MeasurementError, match="cannot read"):
        skew_spur.read_arrivals(tmp_path / "none.csv")


def test_late_opening_of_window_zero_raises_the_spur(tmp_path, helpers):
    parameters = ModelParameters(R_SWITCH=400.0, C_NODE=250e-15, OVERLAP=200e-12, OVERLAP_AB=200e-12,
                                 OVERLAP_BA=200e-12)
    for corner in skew_spur.CORNERS:
        (tmp_path / f"{corner}.json").write_text(json.dumps(parameters.table()))
    arguments = ["--slow", tmp_path / "slow.json", "--fast", tmp_path / "fast.json", "--out", tmp_path / "runs"]
    skewed = helpers.figures(helpers.process("skew_spur.py", "--arrivals",
                                             arrivals_file(tmp_path / "a.csv", late_rise=0.03), *arguments))
    assert skewed["slow_direct_difference_ps"] == pytest.approx(30.0, abs=0.01)
    assert skewed["slow_direct_spur_dbc"] > -60
    assert skewed.get("slow_built_spur_dbc", -400.0) < -120
    assert skewed["slow_built_difference_ps"] == 0
    assert skewed["slow_built_even_end_ps"] == pytest.approx(100.0, abs=0.01)


def test_unreadable_parameters_fail(tmp_path, helpers):
    (tmp_path / "slow.json").write_text(json.dumps(replace(ModelParameters()).table())[:-3])
    (tmp_path / "fast.json").write_text(json.dumps(ModelParameters().table()))
    result = helpers.process("skew_spur.py", "--arrivals", arrivals_file(tmp_path / "a.csv"), "--slow",
                             tmp_path / "slow.json", "--fast", tmp_path / "fast.json", "--out", tmp_path / "runs")
    helpers.fails(result, "cannot read the model parameters")
