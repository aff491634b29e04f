"""Tests of the decimation null post script."""

import math

import numpy as np
import pytest

from chain_post import null_name
from measure import MeasurementError

AMP = 0.02
TONE = 0.156
START = 0.2e-6
QUIET = 0.9e-3
ARGUMENTS = ["--amp", AMP, "--freq", 1e6, "--start", START, "--delay", 5e-9, "--null", 10e6]
FIGURES = ["decimation_null_db", "decimation_null_any_phase_db", "decimation_residue_0_uv",
           "decimation_residue_90_uv", "null_depth_db", "null_depth_any_phase_db"]


def level(value):
    return lambda times, groups: np.full(times.shape, value)


def tone(times, groups):
    return QUIET + TONE * np.cos(2 * np.pi * 1e6 * (times - 0.11e-6))


def write_runs(folder, helpers, decimation, first):
    """Records whose residues against the tone-free run are `decimation` at 10 MHz and `first` at 40 MHz."""
    helpers.record(tone, duration=3.2e-6).write(folder / "tone_1m.dat")
    helpers.record(level(QUIET)).write(folder / "quiet.dat")
    for phase in ("0", "90"):
        helpers.record(level(QUIET + decimation[phase])).write(folder / f"null_10m_{phase}.dat")
        helpers.record(level(QUIET + first[phase])).write(folder / f"null_{phase}.dat")


def depth(residue):
    return 20 * math.log10(TONE / abs(residue))


FIRST = {"0": 20e-6, "90": -35e-6}


@pytest.mark.parametrize("residue_0, residue_90", [(30e-6, -80e-6), (-80e-6, 30e-6)])
def test_figures_of_both_nulls(tmp_path, helpers, residue_0, residue_90):
    write_runs(tmp_path, helpers, {"0": residue_0, "90": residue_90}, FIRST)
    found = helpers.figures(helpers.run("decimation_null_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["decimation_null_db"] == pytest.approx(depth(80e-6), abs=1e-3)
    assert found["decimation_null_any_phase_db"] == pytest.approx(depth(math.hypot(30e-6, 80e-6)), abs=1e-3)
    assert found["decimation_residue_0_uv"] == pytest.approx(residue_0 * 1e6, abs=1e-3)
    assert found["decimation_residue_90_uv"] == pytest.approx(residue_90 * 1e6, abs=1e-3)
    assert found["null_depth_db"] == pytest.approx(depth(35e-6), abs=1e-3)
    assert found["null_depth_any_phase_db"] == pytest.approx(depth(math.hypot(20e-6, 35e-6)), abs=1e-3)


def test_residue_at_thirty_degrees_gives_the_worst_phase(tmp_path, helpers):
    residue = 100e-6
    angle = math.radians(30)
    write_runs(tmp_path, helpers, {"0": residue * math.cos(angle), "90": -residue * math.sin(angle)}, FIRST)
    found = helpers.figures(helpers.run("decimation_null_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["decimation_null_any_phase_db"] == pytest.approx(depth(residue), abs=1e-3)
    assert found["decimation_null_db"] == pytest.approx(depth(residue * math.cos(angle)), abs=1e-3)


def test_doubled_tone_lowers_the_depth_by_six_db(tmp_path, helpers):
    write_runs(tmp_path, helpers, {"0": 30e-6, "90": -80e-6}, FIRST)
    found = helpers.figures(helpers.run("decimation_null_post.py", *ARGUMENTS, folder=tmp_path))
    write_runs(tmp_path, helpers, {"0": 60e-6, "90": -160e-6}, FIRST)
    doubled = helpers.figures(helpers.run("decimation_null_post.py", *ARGUMENTS, folder=tmp_path))
    for name in ("decimation_null_db", "decimation_null_any_phase_db"):
        assert found[name] - doubled[name] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert doubled["null_depth_db"] == pytest.approx(found["null_depth_db"], abs=1e-6)


def test_null_equal_to_quiet_fails(tmp_path, helpers):
    write_runs(tmp_path, helpers, {"0": 30e-6, "90": 0.0}, FIRST)
    helpers.fails(helpers.run("decimation_null_post.py", *ARGUMENTS, folder=tmp_path), "null depth at 90 degrees")


@pytest.mark.parametrize("name", ["quiet", "tone_1m", "null_10m_0", "null_10m_90", "null_0", "null_90"])
def test_missing_record_fails(tmp_path, helpers, name):
    write_runs(tmp_path, helpers, {"0": 30e-6, "90": -80e-6}, FIRST)
    (tmp_path / f"{name}.dat").unlink()
    helpers.fails(helpers.run("decimation_null_post.py", *ARGUMENTS, folder=tmp_path), f"{name}.dat")


def test_garbled_line_fails(tmp_path, helpers):
    write_runs(tmp_path, helpers, {"0": 30e-6, "90": -80e-6}, FIRST)
    helpers.garble(tmp_path / "null_10m_90.dat")
    helpers.fails(helpers.run("decimation_null_post.py", *ARGUMENTS, folder=tmp_path), "null_10m_90.dat line 41")


def test_shifted_sample_times_fail(tmp_path, helpers):
    write_runs(tmp_path, helpers, {"0": 30e-6, "90": -80e-6}, FIRST)
    record = helpers.record(level(QUIET + 30e-6))
    record.time = record.time + 2e-9
    record.write(tmp_path / "null_10m_0.dat")
    helpers.fails(helpers.run("decimation_null_post.py", *ARGUMENTS, folder=tmp_path), "null_10m_0.dat", "ns away")


@pytest.mark.parametrize("frequency, words", [(15e6, "no multiple"), (40e6, "no decimation null"),
                                              (80e6, "no decimation null")])
def test_frequency_off_a_decimation_null_fails(tmp_path, helpers, frequency, words):
    write_runs(tmp_path, helpers, {"0": 30e-6, "90": -80e-6}, FIRST)
    arguments = ARGUMENTS[:-1] + [frequency]
    helpers.fails(helpers.run("decimation_null_post.py", *arguments, folder=tmp_path), words)


def test_unset_run_folder_fails(helpers):
    helpers.fails(helpers.process("decimation_null_post.py", *ARGUMENTS), "SIGNOFF_DIR")


def test_runs_as_a_command(tmp_path, helpers):
    write_runs(tmp_path, helpers, {"0": 30e-6, "90": -80e-6}, FIRST)
    result = helpers.process("decimation_null_post.py", *ARGUMENTS, folder=tmp_path)
    assert list(helpers.figures(result)) == FIGURES
    assert "10 MHz: residue" in result.stderr


@pytest.mark.parametrize("frequency, phase, name", [
    (40e6, "0", "null_0"), (40e6, "90", "null_90"), (10e6, "90", "null_10m_90"), (30e6, "0", "null_30m_0")])
def test_record_names(frequency, phase, name):
    assert null_name(frequency, phase) == name


@pytest.mark.parametrize("frequency, phase", [(25e6, "0"), (0.0, "0"), (10e6, "45")])
def test_record_name_of_no_null_fails(frequency, phase):
    with pytest.raises(MeasurementError):
        null_name(frequency, phase)
