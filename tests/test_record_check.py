"""Tests of the recorded-run check."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "record_check.py"


def write_runs(folder, values, name="post.log"):
    for run, figures in values.items():
        place = folder / run
        place.mkdir(parents=True)
        text = "some_script: progress line\n" + "".join(f"{key} = {value}\n" for key, value in figures.items())
        (place / name).write_text(text)


def check(folder, *conditions, log="post.log"):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), log, *conditions],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("first, second", [(0.4, 1.3), (1.3, 0.4)])
def test_one_missed_run_fails(tmp_path, first, second):
    write_runs(tmp_path, {"ss_cold_sample_1": {"reset_error_mv": first}, "ff_hot_sample_1": {"reset_error_mv": second}})
    result = check(tmp_path, "reset_error_mv <= 1")
    assert result.returncode == 1
    assert "1.3 (<= 1) MISSED" in result.stdout


def test_every_run_met(tmp_path):
    write_runs(tmp_path, {"tt": {"known_error_db": -0.4, "coarse_shift_db": -2.5}}, name="command.log")
    result = check(tmp_path, "known_error_db <= 1", "known_error_db >= -1", "abs coarse_shift_db >= 1", log="command.log")
    assert result.returncode == 0, result.stderr
    assert "abs coarse_shift_db = 2.5 (>= 1) met" in result.stdout


def test_magnitude_below_its_bound_fails(tmp_path):
    write_runs(tmp_path, {"tt": {"coarse_shift_db": -0.5}})
    assert check(tmp_path, "abs coarse_shift_db >= 1").returncode == 1


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, {"tt": {"other_db": 0.1}})
    result = check(tmp_path, "known_error_db <= 1")
    assert result.returncode == 1
    assert "prints no known_error_db" in result.stderr


def test_no_logs_fail(tmp_path):
    result = check(tmp_path, "known_error_db <= 1")
    assert result.returncode == 1
    assert "no run logs" in result.stderr


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, {"tt": {"known_error_db": "0.x3"}})
    assert "not a number" in check(tmp_path, "known_error_db <= 1").stderr


def test_garbled_condition_fails(tmp_path):
    write_runs(tmp_path, {"tt": {"known_error_db": 0.3}})
    assert "cannot read the condition" in check(tmp_path, "known_error_db < 1").stderr
