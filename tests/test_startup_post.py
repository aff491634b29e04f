"""Tests of the startup bench post script."""

import numpy as np
import pytest

NAMES = ["time", "vdd", "rst_n", "s_cmfb_1", "out_p", "out_m", "gate_p", "gate_m", "vbias_gm", "supply"]
LEAD = 0.5e-9
ARGUMENTS = ["--lead", LEAD]
WINDOW = 25e-9
SUPPLY = 1.8
RAMP = 200e-9
EDGE = 100e-12
VCM = 0.8
BIAS = 0.7133
IDLE = 0.3e-3


class StartupRecord:
    """Supply ramp, reset, and the window-end common mode settling geometrically after release."""

    def __init__(self, release=603.1e-9, start=-0.05, ratio=0.85, final=0.8, gate_errors=(0.3e-3, -0.5e-3),
                 gate_left=None, stop=1.15e-6, early_edge=None):
        self.release = release
        self.edges = np.arange(release + 28.6e-9, stop - 1e-9, WINDOW)
        self.samples = final + start * ratio ** np.arange(self.edges.size)
        self.final = final
        self.gate_errors = gate_errors
        self.gate_left = gate_errors if gate_left is None else gate_left
        self.stop = stop
        self.early_edge = early_edge

    def columns(self):
        knots = [RAMP, self.release, self.release + EDGE, self.stop]
        for edge in self.edges:
            knots += [edge - EDGE / 2, edge + EDGE / 2, edge - LEAD]
        time = np.unique(np.concatenate([np.arange(0, self.stop, 0.1e-9), knots]))
        time = time[time <= self.stop]

        supply = SUPPLY * np.clip(time / RAMP, 0, 1)
        reset = np.interp(time, [0, self.release, self.release + EDGE], [0, 0, SUPPLY])

        # cmfb_1 rises into its reset state at once and changes only on integrate edges
        phase_time, phase_value = [0.0, 0.3e-9, 0.3e-9 + EDGE], [0.0, 0.0, SUPPLY]
        edges = sorted(list(self.edges) + ([self.early_edge, self.early_edge + WINDOW] if self.early_edge else []))
        level = SUPPLY
        for edge in edges:
            phase_time += [edge - EDGE / 2, edge + EDGE / 2]
            phase_value += [level, SUPPLY - level]
            level = SUPPLY - level
        phase = np.interp(time, phase_time, phase_value)

        # The common mode follows the ramp, holds at vcm in reset, then ramps across each window to its sample
        knot_time, knot_value = [0.0, RAMP, self.release], [0.0, VCM, VCM]
        for edge, value in zip(self.edges, self.samples):
            knot_time += [edge - WINDOW + 0.2e-9, edge - LEAD]
            knot_value += [VCM, value]
        common = np.interp(time, knot_time, knot_value)

        bias = BIAS * np.clip(time / RAMP, 0, 1)
        gates = [bias + np.interp(time, [0, self.release, self.stop], [0, error, left])
                 for error, left in zip(self.gate_errors, self.gate_left)]
        current = np.where(time > RAMP, IDLE, IDLE * time / RAMP)
        return [time, supply, reset, phase, common + 5e-3, common - 5e-3, *gates, bias, current]

    def save(self, helpers, folder):
        return helpers.wrdata(folder / "startup.dat", NAMES, self.columns())

    def settle_us(self):
        """Settling time by the rule, from the samples after release; the reset level lies in the band."""
        inside = np.abs(self.samples - self.final) <= 20e-3
        last_out = np.nonzero(~inside)[0][-1]
        return 1e6 * (self.edges[last_out + 1] - LEAD - RAMP * 0.999)


def test_figures_of_a_start_up(tmp_path, helpers):
    record = StartupRecord()
    record.save(helpers, tmp_path)
    found = helpers.figures(helpers.run("startup_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["settle_us"] == pytest.approx(record.settle_us(), abs=2e-4)
    assert found["gate_error_mv"] == pytest.approx(-0.5, abs=1e-3)
    assert found["idle_ma"] == pytest.approx(1e3 * IDLE, rel=1e-4)


def test_start_up_from_above(tmp_path, helpers):
    record = StartupRecord(start=0.08, ratio=0.8)
    record.save(helpers, tmp_path)
    found = helpers.figures(helpers.run("startup_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["settle_us"] == pytest.approx(record.settle_us(), abs=2e-4)


def test_settled_at_release_reads_the_ramp(tmp_path, helpers):
    StartupRecord(start=0.01).save(helpers, tmp_path)
    found = helpers.figures(helpers.run("startup_post.py", *ARGUMENTS, folder=tmp_path))
    assert 0 <= found["settle_us"] < 0.01


@pytest.mark.parametrize("errors", [(0.3e-3, -0.5e-3), (-0.5e-3, 0.3e-3)])
def test_larger_gate_error_is_taken(tmp_path, helpers, errors):
    StartupRecord(gate_errors=errors).save(helpers, tmp_path)
    found = helpers.figures(helpers.run("startup_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["gate_error_mv"] == pytest.approx(-0.5, abs=1e-3)


def test_positive_gate_error_keeps_its_sign(tmp_path, helpers):
    StartupRecord(gate_errors=(0.8e-3, -0.2e-3)).save(helpers, tmp_path)
    found = helpers.figures(helpers.run("startup_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["gate_error_mv"] == pytest.approx(0.8, abs=1e-3)


def test_unsettled_gate_fails(tmp_path, helpers):
    StartupRecord(gate_errors=(-20e-3, -20e-3), gate_left=(-19e-3, -19e-3)).save(helpers, tmp_path)
    helpers.fails(helpers.run("startup_post.py", *ARGUMENTS, folder=tmp_path), "from its bias")


def test_late_release_fails(tmp_path, helpers):
    StartupRecord(release=753.1e-9, stop=1.3e-6).save(helpers, tmp_path)
    helpers.fails(helpers.run("startup_post.py", *ARGUMENTS, folder=tmp_path), "released")


def test_sequencer_moving_before_release_fails(tmp_path, helpers):
    StartupRecord(early_edge=400e-9).save(helpers, tmp_path)
    helpers.fails(helpers.run("startup_post.py", *ARGUMENTS, folder=tmp_path), "before release")


def test_short_record_fails(tmp_path, helpers):
    StartupRecord(ratio=0.97).save(helpers, tmp_path)
    helpers.fails(helpers.run("startup_post.py", *ARGUMENTS, folder=tmp_path), "from the final common mode")


def test_missing_file_fails(tmp_path, helpers):
    helpers.fails(helpers.run("startup_post.py", *ARGUMENTS, folder=tmp_path), "startup.dat")


def test_garbled_line_fails(tmp_path, helpers):
    StartupRecord().save(helpers, tmp_path)
    helpers.garble(tmp_path / "startup.dat", text="1.2e-07  1.08  0  1.8  0.4x8  0.48  0.43  0.43  0.43  3e-4")
    helpers.fails(helpers.run("startup_post.py", *ARGUMENTS, folder=tmp_path), "line 41")


def test_runs_as_a_command(tmp_path, helpers):
    StartupRecord().save(helpers, tmp_path)
    result = helpers.process("startup_post.py", *ARGUMENTS, folder=tmp_path)
    assert list(helpers.figures(result)) == ["settle_us", "gate_error_mv", "idle_ma"]
    assert "rst_n released" in result.stderr


def test_unset_run_folder_fails(helpers):
    helpers.fails(helpers.process("startup_post.py", *ARGUMENTS), "SIGNOFF_DIR")
