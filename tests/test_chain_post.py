"""Tests of the chain bench post script."""

import math

import numpy as np
import pytest

AMP = 0.02
FREQ = 1e6
START = 0.2e-6
TONE = 0.156
HARMONIC = 1.56e-3
MISMATCH = 2e-3
GROUP_OFFSET = 0.2e-3
ARGUMENTS = ["--amp", AMP, "--freq", FREQ, "--start", START, "--delay", 5e-9]


def quiet(times, groups):
    return 0.9e-3 + np.where(groups == "a", GROUP_OFFSET, -GROUP_OFFSET)


def tone(times, groups):
    angle = 2 * np.pi * FREQ * (times - 0.11e-6)
    gain = 1 + np.where(groups == "a", MISMATCH, -MISMATCH)
    return quiet(times, groups) + TONE * gain * np.cos(angle) + HARMONIC * np.cos(3 * angle + 0.3)


def null(shift, decay=0.0):
    def value(times, groups):
        return quiet(times, groups) + shift + decay * np.exp(-(times - START) / 0.3e-6)
    return value


def write_residue(folder, helpers, clear=5e-4, reset_a=2e-4, reset_b=8e-4):
    time, clear_signal, clear_gate = helpers.phase_record(clear)
    columns = [time, clear_signal, clear_gate]
    for memory in (reset_a, reset_b):
        columns += helpers.phase_record(memory, offset=-1e-3)[1:]
    names = ["time", "adcd", "v(adc_clear)", "bank0", "v(xdut.reset_a)", "bank4", "v(xdut.reset_b)"]
    return helpers.wrdata(folder / "residue.dat", names, columns)


def write_chain(folder, helpers, shift_0, shift_90, fine_phase, fine_shift, decay=0.0):
    records = {
        "quiet": helpers.record(quiet),
        "tone_1m": helpers.record(tone),
        "null_0": helpers.record(null(shift_0, decay)),
        "null_90": helpers.record(null(shift_90)),
        f"null_{fine_phase}_fine": helpers.record(null(fine_shift, decay if fine_phase == "0" else 0.0), step=0.25e-9),
    }
    for name, record in records.items():
        record.write(folder / f"{name}.dat")
    write_residue(folder, helpers)
    return records


def depth(shift):
    return 20 * math.log10(TONE / abs(shift))


@pytest.mark.parametrize("shift_0, shift_90, fine_phase", [
    (50e-6, 120e-6, "90"),
    (-120e-6, 50e-6, "0"),
])
def test_figures_of_a_chain(tmp_path, helpers, shift_0, shift_90, fine_phase):
    worse = max(abs(shift_0), abs(shift_90))
    write_chain(tmp_path, helpers, shift_0, shift_90, fine_phase, 1.05 * worse)
    found = helpers.figures(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path))

    assert found["gain_db"] == pytest.approx(20 * math.log10(TONE / AMP), abs=1e-4)
    residual = math.sqrt(HARMONIC**2 / 2 + (MISMATCH * TONE) ** 2 / 2 + GROUP_OFFSET**2)
    assert found["sinad_db"] == pytest.approx(20 * math.log10(TONE / math.sqrt(2) / residual), abs=1e-3)
    assert found["null_depth_db"] == pytest.approx(depth(worse), abs=1e-3)
    assert found["null_depth_half_db"] == pytest.approx(depth(worse), abs=1e-3)
    assert found["null_halves_delta_db"] == pytest.approx(0, abs=1e-3)
    assert found["spur_nominal_dbc"] == pytest.approx(20 * math.log10(MISMATCH), abs=1e-3)
    assert found["null_depth_any_phase_db"] == pytest.approx(
        20 * math.log10(TONE / math.hypot(shift_0, shift_90)), abs=1e-3)


def test_residue_at_thirty_degrees_gives_the_worst_phase(tmp_path, helpers):
    residue = 100e-6
    angle = math.radians(30)
    write_chain(tmp_path, helpers, residue * math.cos(angle), -residue * math.sin(angle), "0", residue * math.cos(angle))
    found = helpers.figures(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["null_depth_any_phase_db"] == pytest.approx(depth(residue), abs=1e-3)
    assert found["null_depth_db"] == pytest.approx(depth(residue * math.cos(angle)), abs=1e-3)


@pytest.mark.parametrize("reset_a, reset_b", [(2e-4, 8e-4), (8e-4, 2e-4)])
def test_worst_reset_memory(tmp_path, helpers, reset_a, reset_b):
    write_chain(tmp_path, helpers, 50e-6, 120e-6, "90", 120e-6)
    write_residue(tmp_path, helpers, clear=5e-4, reset_a=reset_a, reset_b=reset_b)
    found = helpers.figures(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["reset_residue_pct"] == pytest.approx(0.08, rel=1e-3)
    assert found["clear_residue_pct"] == pytest.approx(0.05, rel=1e-3)


def test_fine_rerun_of_the_better_phase_when_both_agree(tmp_path, helpers):
    write_chain(tmp_path, helpers, 100e-6, 105e-6, "0", 102e-6)
    found = helpers.figures(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["null_depth_db"] == pytest.approx(depth(105e-6), abs=1e-3)


def test_fine_rerun_of_the_better_phase_fails(tmp_path, helpers):
    write_chain(tmp_path, helpers, 50e-6, 120e-6, "0", 50e-6)
    helpers.fails(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path), "90 degrees is worse")


@pytest.mark.parametrize("fine_shift", [240e-6, 60e-6])
def test_fine_rerun_that_disagrees_fails(tmp_path, helpers, fine_shift):
    write_chain(tmp_path, helpers, 50e-6, 120e-6, "90", fine_shift)
    result = helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path)
    helpers.fails(result, f"{depth(120e-6):.2f} dB", f"{depth(fine_shift):.2f} dB")


def write_short_fine(folder, helpers, duration, decay):
    """Coarse records with a decaying 90-degree null, and a fine rerun of it cut at `duration`."""
    records = write_chain(folder, helpers, 50e-6, 120e-6, "90", 120e-6)
    worse = null(120e-6, decay)
    records["null_90"] = helpers.record(worse)
    records["null_90"].write(folder / "null_90.dat")
    helpers.record(worse, duration=duration, step=0.25e-9).write(folder / "null_90_fine.dat")


def test_short_fine_rerun_is_compared_over_its_own_samples(tmp_path, helpers):
    # Five samples, whose mean residue lies 4 dB above the whole record's
    write_short_fine(tmp_path, helpers, 0.7e-6, 300e-6)
    result = helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path)
    found = helpers.figures(result)
    assert "over the first 5 samples" in result.stderr
    # The row still reads the whole record, 4 dB deeper than its first five samples
    first_five = np.mean([120e-6 + 300e-6 * math.exp(-k * 0.1e-6 / 0.3e-6) for k in range(5)])
    assert found["null_depth_db"] > depth(first_five) + 3


def test_fine_rerun_with_too_few_samples_fails(tmp_path, helpers):
    write_short_fine(tmp_path, helpers, 0.6e-6, 0.0)
    helpers.fails(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path), "holds 4 samples")


def test_two_fine_reruns_fail(tmp_path, helpers):
    records = write_chain(tmp_path, helpers, 50e-6, 120e-6, "90", 120e-6)
    records["null_90_fine"].write(tmp_path / "null_0_fine.dat")
    helpers.fails(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path), "exactly one")


def test_decaying_null_moves_the_half_depth(tmp_path, helpers):
    records = write_chain(tmp_path, helpers, 30e-6, 40e-6, "0", 30e-6, decay=300e-6)
    found = helpers.figures(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path))

    _, quiet_values = records["quiet"].after(START)
    _, null_values = records["null_0"].after(START)
    half = null_values.size // 2
    whole = 20 * math.log10(TONE / abs(np.mean(null_values) - np.mean(quiet_values)))
    second = 20 * math.log10(TONE / abs(np.mean(null_values[half:]) - np.mean(quiet_values[half:])))
    assert second > whole + 3
    assert found["null_depth_db"] == pytest.approx(whole, abs=1e-3)
    assert found["null_depth_half_db"] == pytest.approx(min(second, depth(40e-6)), abs=1e-3)
    assert found["null_halves_delta_db"] == pytest.approx(min(second, depth(40e-6)) - whole, abs=1e-3)


def test_null_equal_to_quiet_fails(tmp_path, helpers):
    write_chain(tmp_path, helpers, 50e-6, 0.0, "90", 0.0)
    helpers.fails(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path), "null depth at 90 degrees")


@pytest.mark.parametrize("name", ["quiet", "null_90", "tone_1m", "null_90_fine", "residue"])
def test_missing_file_fails(tmp_path, helpers, name):
    write_chain(tmp_path, helpers, 50e-6, 120e-6, "90", 120e-6)
    (tmp_path / f"{name}.dat").unlink()
    helpers.fails(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path))


def test_garbled_line_fails(tmp_path, helpers):
    write_chain(tmp_path, helpers, 50e-6, 120e-6, "90", 120e-6)
    helpers.garble(tmp_path / "null_0.dat")
    helpers.fails(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path), "null_0.dat line 41")


def test_short_record_fails(tmp_path, helpers):
    write_chain(tmp_path, helpers, 50e-6, 120e-6, "90", 120e-6)
    helpers.record(null(50e-6), duration=1.9e-6).write(tmp_path / "null_0.dat")
    helpers.fails(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path), "samples")


def test_shifted_sample_times_fail(tmp_path, helpers):
    write_chain(tmp_path, helpers, 50e-6, 120e-6, "90", 120e-6)
    record = helpers.record(quiet)
    record.time = record.time + 2e-9
    record.write(tmp_path / "quiet.dat")
    helpers.fails(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path), "ns away")


def test_longer_tone_record(tmp_path, helpers):
    write_chain(tmp_path, helpers, 50e-6, 120e-6, "90", 120e-6)
    helpers.record(tone, duration=3.2e-6).write(tmp_path / "tone_1m.dat")
    found = helpers.figures(helpers.run("chain_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["null_depth_db"] == pytest.approx(depth(120e-6), abs=1e-3)


def test_unset_run_folder_fails(helpers):
    helpers.fails(helpers.process("chain_post.py", *ARGUMENTS), "SIGNOFF_DIR")


def test_runs_as_a_command(tmp_path, helpers):
    write_chain(tmp_path, helpers, 50e-6, 120e-6, "90", 120e-6)
    result = helpers.process("chain_post.py", *ARGUMENTS, folder=tmp_path)
    assert list(helpers.figures(result)) == ["gain_db", "sinad_db", "null_depth_db", "null_depth_any_phase_db",
                                              "null_depth_half_db", "null_halves_delta_db", "spur_nominal_dbc",
                                              "clear_residue_pct", "reset_residue_pct"]
    assert "samples" in result.stderr
