"""Tests of the cmfb bench post script."""

import numpy as np
import pytest

NAMES = ["time", "out_p", "out_m", "pcs_g", "s_cmfb_1", "cmfb_1_b", "cmfb_2_b", "charge_1", "charge_2",
         "diff_current", "step_current"]
LEAD = 0.5e-9
ARGUMENTS = ["--lead", LEAD]
WINDOW = 25e-9
FIRST_EDGE = 131.7e-9
EDGES = 45
STEP_WINDOW = 8
HIGH = 1.8
RAMP = 100e-12
VCM = 0.8
BASELINE = 0.795
GATE_BASELINE = 0.592
GATE_SETTLED = 0.602
DIFF_CURRENT = 2e-6
HANDOVER = 0.3e-9


class CmfbRecord:
    """Window-end common mode and pcs_g of the loop, with its phases and refresh charges."""

    def __init__(self, settled=0.81, recovery=0.05, ratio=0.9, gate_ratio=0.9, charges=(0.4e-15, 0.4e-15),
                 edges=EDGES, step_current=8e-6):
        self.edges = FIRST_EDGE + WINDOW * np.arange(edges)
        self.step_time = self.edges[STEP_WINDOW - 1] + 0.55e-9
        self.stop = self.edges[-1] + 3e-9
        after = np.arange(edges - STEP_WINDOW)

        # Window-end samples: flat before the step, then a geometric recovery
        self.common = np.concatenate([np.full(STEP_WINDOW, BASELINE), settled + recovery * ratio ** after])
        gate_move = GATE_SETTLED - GATE_BASELINE
        self.gate = np.concatenate([np.full(STEP_WINDOW, GATE_BASELINE),
                                    GATE_SETTLED - gate_move * gate_ratio ** (after + 1)])
        self.charges = charges
        self.step_current = step_current

    def write(self, path):
        knots = [0.0, 0.3e-9, 0.3e-9 + RAMP]
        knots += [time for edge in self.edges for time in (edge - RAMP / 2, edge + RAMP / 2)] + [self.stop]
        time = np.unique(np.concatenate([np.arange(0, self.stop, 0.1e-9), knots, self.edges - LEAD,
                                         self.edges + HANDOVER, [self.step_time, self.stop]]))
        time = time[time <= self.stop]

        # Set 1 is in the loop from reset to the first edge and in every second window after it
        in_loop_1 = np.ones_like(time, dtype=bool)
        for number, edge in enumerate(self.edges):
            in_loop_1[time >= edge] = number % 2 == 1
        phase_time, phase_value = [0.0, 0.3e-9, 0.3e-9 + RAMP], [0.0, 0.0, HIGH]
        for number, edge in enumerate(self.edges):
            phase_time += [edge - RAMP / 2, edge + RAMP / 2]
            phase_value += [HIGH, 0.0] if number % 2 == 0 else [0.0, HIGH]
        phase = np.interp(time, phase_time, phase_value)

        # Each set's complement falls as it joins, a little after the edge
        complement_1 = np.where(in_loop_1, 0.0, HIGH)
        complement_2 = np.where(in_loop_1, HIGH, 0.0)
        for edge in self.edges:
            joining = (time >= edge) & (time < edge + HANDOVER)
            complement_1[joining] = HIGH
            complement_2[joining] = HIGH

        # The set in the loop gathers its charge over the window and holds it until the hand-over
        charge_1, charge_2 = np.zeros_like(time), np.zeros_like(time)
        for number, (join, leave) in enumerate(zip(self.edges[:-1], self.edges[1:])):
            span = (time > join) & (time <= leave + HANDOVER + 0.05e-9)
            fraction = np.clip((time[span] - join) / (leave - join), 0, 1)
            target = charge_2 if number % 2 == 0 else charge_1
            target[span] = self.charges[number % 2] * fraction

        # The output common mode ramps from vcm across each window to its sample
        knot_time, knot_value = [0.0], [VCM]
        for edge, value in zip(self.edges, self.common):
            knot_time += [edge - WINDOW + 0.2e-9, edge - LEAD]
            knot_value += [VCM, value]
        common = np.interp(time, knot_time, knot_value)
        gate = np.interp(time, self.edges - LEAD, self.gate)
        step = np.where(time >= self.step_time, self.step_current, 0.0)
        current = np.full_like(time, DIFF_CURRENT)
        columns = [time, common + 6e-3, common - 6e-3, gate, phase, complement_1, complement_2, charge_1, charge_2,
                   current, step]
        return columns

    def save(self, helpers, folder):
        return helpers.wrdata(folder / "cmfb.dat", NAMES, self.write(folder))


def share(charge):
    return 100 * charge / (DIFF_CURRENT * WINDOW - charge)


def test_monotonic_recovery_reads_zero(tmp_path, helpers):
    CmfbRecord().save(helpers, tmp_path)
    found = helpers.figures(helpers.run("cmfb_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["overshoot_pct"] == 0
    assert found["decay_ratio"] == pytest.approx(0.9, abs=1e-4)
    assert found["pcs_g_overshoot_pct"] == 0
    assert found["refresh_charge_pct"] == pytest.approx(share(0.4e-15), rel=1e-3)


@pytest.mark.parametrize("ratio, recovery", [(-0.5, 0.05), (-0.25, 0.05), (-0.5, -0.05)])
def test_ringing_recovery(tmp_path, helpers, ratio, recovery):
    CmfbRecord(recovery=recovery, ratio=ratio).save(helpers, tmp_path)
    found = helpers.figures(helpers.run("cmfb_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["overshoot_pct"] == pytest.approx(100 * abs(ratio), abs=0.05)
    assert found["decay_ratio"] == pytest.approx(ratio, abs=1e-4)


def test_pcs_g_overshoot(tmp_path, helpers):
    CmfbRecord(gate_ratio=-0.4).save(helpers, tmp_path)
    found = helpers.figures(helpers.run("cmfb_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["overshoot_pct"] == 0
    assert found["pcs_g_overshoot_pct"] == pytest.approx(40, abs=0.05)


@pytest.mark.parametrize("charges", [(0.4e-15, 0.5e-15), (0.5e-15, 0.4e-15)])
def test_larger_refresh_charge_is_taken(tmp_path, helpers, charges):
    CmfbRecord(charges=charges).save(helpers, tmp_path)
    found = helpers.figures(helpers.run("cmfb_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["refresh_charge_pct"] == pytest.approx(share(0.5e-15), rel=1e-3)


def test_negative_refresh_charge_keeps_its_sign(tmp_path, helpers):
    CmfbRecord(charges=(-0.4e-15, -0.2e-15)).save(helpers, tmp_path)
    found = helpers.figures(helpers.run("cmfb_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["refresh_charge_pct"] == pytest.approx(share(-0.4e-15), rel=1e-3)


def test_slow_recovery_reads_its_asymptote(tmp_path, helpers):
    CmfbRecord(ratio=0.97).save(helpers, tmp_path)
    found = helpers.figures(helpers.run("cmfb_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["overshoot_pct"] == 0
    assert found["decay_ratio"] == pytest.approx(0.97, abs=1e-4)


def test_common_mode_that_keeps_moving_away_reads_a_failing_figure(tmp_path, helpers):
    # First effect 25 mV, furthest 75 mV: 200% past the first window
    CmfbRecord(settled=0.87, recovery=-0.05, ratio=0.9).save(helpers, tmp_path)
    found = helpers.figures(helpers.run("cmfb_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["overshoot_pct"] == pytest.approx(200 * (1 - 0.9 ** (EDGES - STEP_WINDOW - 1)), rel=1e-3)
    assert found["overshoot_pct"] > 15
    assert found["decay_ratio"] == pytest.approx(0.9, abs=1e-3)


def test_loop_that_corrects_inside_the_window_reads_zero(tmp_path, helpers):
    # The window-end common mode moves once at the step and stays there
    CmfbRecord(settled=0.81, recovery=0.0).save(helpers, tmp_path)
    found = helpers.figures(helpers.run("cmfb_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["overshoot_pct"] == 0
    assert found["decay_ratio"] == 0
    assert found["refresh_charge_pct"] == pytest.approx(share(0.4e-15), rel=1e-3)


def test_large_refresh_charge_is_read_whatever_the_loop_does(tmp_path, helpers):
    CmfbRecord(settled=0.81, recovery=0.0, charges=(25e-15, 25e-15)).save(helpers, tmp_path)
    found = helpers.figures(helpers.run("cmfb_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["refresh_charge_pct"] == pytest.approx(share(25e-15), rel=1e-3)
    assert found["refresh_charge_pct"] > 50


def test_missing_step_fails(tmp_path, helpers):
    CmfbRecord(step_current=0.0).save(helpers, tmp_path)
    helpers.fails(helpers.run("cmfb_post.py", *ARGUMENTS, folder=tmp_path), "no common-mode step")


def test_missing_file_fails(tmp_path, helpers):
    helpers.fails(helpers.run("cmfb_post.py", *ARGUMENTS, folder=tmp_path), "cmfb.dat")


def test_garbled_line_fails(tmp_path, helpers):
    CmfbRecord().save(helpers, tmp_path)
    helpers.garble(tmp_path / "cmfb.dat", text="1.2e-07  0.8  0.8  0.5x9  1.8  0  1.8  0  0  2e-06  0")
    helpers.fails(helpers.run("cmfb_post.py", *ARGUMENTS, folder=tmp_path), "line 41")


def test_runs_as_a_command(tmp_path, helpers):
    CmfbRecord().save(helpers, tmp_path)
    result = helpers.process("cmfb_post.py", *ARGUMENTS, folder=tmp_path)
    assert list(helpers.figures(result)) == ["refresh_charge_pct", "overshoot_pct", "decay_ratio",
                                              "pcs_g_overshoot_pct"]
    assert "integrate edges" in result.stderr


def test_unset_run_folder_fails(helpers):
    helpers.fails(helpers.process("cmfb_post.py", *ARGUMENTS), "SIGNOFF_DIR")
