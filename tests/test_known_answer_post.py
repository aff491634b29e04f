"""Tests of the known-answer post script."""

import math

import numpy as np
import pytest

AMP = 0.02
TONE = 0.156
START = 0.2e-6
LEAK_OHM = 1e6
NODE_CAP = 2.25e-12


def arguments(leak_ohm=LEAK_OHM, node_cap=NODE_CAP):
    return ["--amp", AMP, "--freq", 1e6, "--start", START, "--delay", 5e-9,
            "--leak-ohm", leak_ohm, "--node-cap", node_cap]


def level(value):
    return lambda times, groups: np.full(times.shape, value)


def write_runs(folder, helpers, own, leak, coarse_leak, coarse_own=None):
    """Null records whose residues are `own` without the leak and own + leak with it, per phase."""
    helpers.record(lambda times, groups: TONE * np.cos(2 * np.pi * 1e6 * times)).write(folder / "tone_1m.dat")
    for prefix, added, own in (("", leak, own), ("coarse_", coarse_leak, coarse_own or own)):
        helpers.record(level(1e-3)).write(folder / f"{prefix}quiet.dat")
        helpers.record(level(1.2e-3)).write(folder / f"{prefix}leak_quiet.dat")
        for phase in ("0", "90"):
            helpers.record(level(1e-3 + own[phase])).write(folder / f"{prefix}null_{phase}.dat")
            helpers.record(level(1.2e-3 + own[phase] + added[phase])).write(folder / f"{prefix}leak_null_{phase}.dat")


OWN = {"0": 30e-6, "90": -40e-6}


def expected():
    return 20 * math.log10(2 * math.pi * 40e6 * LEAK_OHM * NODE_CAP)


def residue_for(depth):
    return TONE / 10 ** (depth / 20)


@pytest.mark.parametrize("angle", [30, 120])
def test_known_leak_reads_its_depth(tmp_path, helpers, angle):
    size = residue_for(expected())
    leak = {"0": size * math.cos(math.radians(angle)), "90": -size * math.sin(math.radians(angle))}
    own = {"0": 40e-6, "90": -25e-6}
    write_runs(tmp_path, helpers, own, leak, {phase: 2 * value for phase, value in leak.items()})
    found = helpers.figures(helpers.run("known_answer_post.py", *arguments(), folder=tmp_path))
    assert found["expected_depth_db"] == pytest.approx(55.05, abs=0.01)
    assert found["known_depth_db"] == pytest.approx(expected(), abs=1e-3)
    assert found["known_error_db"] == pytest.approx(0, abs=1e-3)
    assert found["coarse_shift_db"] == pytest.approx(-20 * math.log10(2), abs=1e-3)


def test_doubled_capacitance_moves_the_expected_depth(tmp_path, helpers):
    size = residue_for(expected())
    leak = {"0": size, "90": 0.0}
    write_runs(tmp_path, helpers, OWN, leak, leak)
    found = helpers.figures(helpers.run("known_answer_post.py", *arguments(node_cap=2 * NODE_CAP), folder=tmp_path))
    assert found["known_error_db"] == pytest.approx(-20 * math.log10(2), abs=1e-3)


def test_own_residue_is_subtracted(tmp_path, helpers):
    size = residue_for(expected())
    leak = {"0": 0.0, "90": size}
    write_runs(tmp_path, helpers, {"0": 5 * size, "90": -3 * size}, leak, leak)
    found = helpers.figures(helpers.run("known_answer_post.py", *arguments(), folder=tmp_path))
    assert found["known_depth_db"] == pytest.approx(expected(), abs=1e-3)


def test_missing_leak_record_fails(tmp_path, helpers):
    leak = {"0": 1e-4, "90": 1e-4}
    write_runs(tmp_path, helpers, OWN, leak, leak)
    (tmp_path / "leak_null_90.dat").unlink()
    helpers.fails(helpers.run("known_answer_post.py", *arguments(), folder=tmp_path), "leak_null_90.dat")


def test_garbled_record_fails(tmp_path, helpers):
    leak = {"0": 1e-4, "90": 1e-4}
    write_runs(tmp_path, helpers, OWN, leak, leak)
    helpers.garble(tmp_path / "coarse_leak_quiet.dat")
    helpers.fails(helpers.run("known_answer_post.py", *arguments(), folder=tmp_path), "line 41")


def test_zero_capacitance_fails(tmp_path, helpers):
    leak = {"0": 1e-4, "90": 1e-4}
    write_runs(tmp_path, helpers, OWN, leak, leak)
    helpers.fails(helpers.run("known_answer_post.py", *arguments(node_cap=0), folder=tmp_path), "must be positive")


def test_coarse_step_moves_the_own_depth(tmp_path, helpers):
    size = residue_for(expected())
    leak = {"0": size, "90": 0.0}
    own = {"0": 3e-6, "90": -4e-6}
    write_runs(tmp_path, helpers, own, leak, leak, coarse_own={"0": 6e-6, "90": -8e-6})
    found = helpers.figures(helpers.run("known_answer_post.py", *arguments(), folder=tmp_path))
    assert found["own_depth_db"] == pytest.approx(20 * math.log10(TONE / 5e-6), abs=1e-3)
    assert found["coarse_own_shift_db"] == pytest.approx(-20 * math.log10(2), abs=1e-3)
    assert found["coarse_shift_db"] == pytest.approx(0, abs=1e-3)
