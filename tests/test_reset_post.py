"""Tests of the reset bench post script."""

import numpy as np
import pytest

ARGUMENTS = ["--release", 0.2e-6, "--settled", 1.0e-6, "--delay", 5e-9]


RELEASE = 0.2e-6
TAU = 80e-9


def settling(first_error, group_offset=0.3e-3):
    """Samples that start `first_error` away at the release and settle with TAU."""
    def value(times, groups):
        level = 1.1e-3 + np.where(groups == "a", group_offset, -group_offset)
        return level + first_error * np.exp(-np.clip(times - RELEASE, 0, None) / TAU)
    return value


@pytest.mark.parametrize("first_error", [2e-3, -0.5e-3])
def test_first_sample_error(tmp_path, helpers, first_error):
    record = helpers.record(settling(first_error), duration=1.6e-6)
    record.write(tmp_path / "quiet.dat")
    first = record.after(RELEASE)[0][0]
    expected = abs(first_error) * np.exp(-(first - RELEASE) / TAU)
    found = helpers.figures(helpers.run("reset_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["reset_error_mv"] == pytest.approx(expected * 1e3, rel=1e-3)
    assert found["output_offset_mv"] == pytest.approx(1.1, abs=1e-3)


def test_group_offset_is_no_reset_error(tmp_path, helpers):
    helpers.record(settling(0.0, group_offset=5e-3), duration=1.6e-6).write(tmp_path / "quiet.dat")
    found = helpers.figures(helpers.run("reset_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["reset_error_mv"] == pytest.approx(0, abs=1e-6)


def test_short_record_fails(tmp_path, helpers):
    helpers.record(settling(1e-3), duration=1.05e-6).write(tmp_path / "quiet.dat")
    helpers.fails(helpers.run("reset_post.py", *ARGUMENTS, folder=tmp_path), "settled samples")


def test_missing_record_fails(tmp_path, helpers):
    helpers.fails(helpers.run("reset_post.py", *ARGUMENTS, folder=tmp_path), "quiet.dat")


def test_garbled_record_fails(tmp_path, helpers):
    helpers.record(settling(1e-3), duration=1.6e-6).write(tmp_path / "quiet.dat")
    helpers.garble(tmp_path / "quiet.dat")
    helpers.fails(helpers.run("reset_post.py", *ARGUMENTS, folder=tmp_path), "line 41")
