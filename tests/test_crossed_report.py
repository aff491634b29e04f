"""Tests of the crossed-corner report."""

import pytest

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "boost_ncas_p"
figure = "boost.pm_ncas_p"
min = 55

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 10
stretch = true
"""

CASES = {"tt": "tt", "ss_hot": "ss_cold temp=85.0"}
COMMIT = "920af3cf69f4675e7b34d698c216931ddc12025f"
BOOST = {"pm_ncas_p": 78.2, "ugf_ncas_p_mhz": 30.1, "pm_ncas_m": 78.2, "pm_pcas_p": 70.6, "pm_pcas_m": 70.6}
DRIVERS = {"overlap_min_ps": 199, "overlap_max_ps": 206, "cmfb_gap_ps": 247, "phase_errors": 0, "reset_errors": 0}


def write_run(folder, bench, case, figures, rows=(), status=0, seconds=(4.5, 0.25), schematic="bias, core"):
    lines = []
    if figures is not None:
        pairs = ", ".join(f"{name}={value}" for name, value in figures.items())
        lines.append(f"{bench} {CASES[case]}: vsup=1.62, t_on=1.2e-07..5.0e-07, {pairs}")
        lines += [f"row {name}, {verdict} on the schematic: 1 deg (at least 55) at {CASES[case]}"
                  for name, verdict in rows]
        lines.append(f"Not a sign-off. Schematic of {schematic}; runs in build/signoff/crossed.sim.x/spec")
    (folder / f"{bench}.{case}.log").write_text("\n".join(lines) + "\n")
    (folder / f"{bench}.{case}.time").write_text(
        f"user_seconds = {seconds[0]}\nsystem_seconds = {seconds[1]}\nexit_status = {status}\n")


def sweep(tmp_path, boost_verdicts=("met", "met"), noise=12.0, overlap=(199, 206), crashed=False,
          schematic="bias, core"):
    folder = tmp_path / "crossed"
    folder.mkdir()
    tree = f"{COMMIT}\nM spice/bank_array.spice 42a176cc1299\n"
    (folder / "tree_before.txt").write_text(tree)
    (folder / "tree_after.txt").write_text(tree)
    for case, verdict in zip(CASES, boost_verdicts):
        write_run(folder, "boost", case, BOOST, [("boost_ncas_p", verdict)], schematic=schematic)
        write_run(folder, "noise", case, {"vn_nv": noise}, [("noise", "missed" if noise > 10 else "met")])
        drivers = dict(DRIVERS, overlap_min_ps=overlap[0], overlap_max_ps=overlap[1]) if case == "ss_hot" else DRIVERS
        write_run(folder, "drivers_timing", case, None if crashed and case == "ss_hot" else drivers,
                  status=1 if crashed and case == "ss_hot" else 0)
    (tmp_path / "crossed.toml").write_text(CONFIG)
    return folder


def report(tmp_path, helpers, folder):
    return helpers.run("crossed_report.py", "--config", tmp_path / "crossed.toml", "--folder", folder,
                       "--benches", "boost", "noise", "drivers_timing", "--cases", *CASES,
                       "--out", tmp_path / "crossed.rst")


def test_every_case_met(tmp_path, helpers):
    result = report(tmp_path, helpers, sweep(tmp_path))
    assert helpers.figures(result) == {"runs": 6, "misses": 0}
    text = (tmp_path / "crossed.rst").read_text()
    cases = [line.split(None, 4) for line in text.splitlines() if line.startswith("ss_hot ")]
    assert cases[0] == ["ss_hot", "ss", "1.62", "85", "res high, cap high  ss_cold temp=85.0"]
    assert "stretch missed" in text
    assert "920af3cf69f4" in text and "spice/bank_array.spice" in text
    assert "Every case met every row and budget." in text
    assert "4.8" in text
    assert "Every run simulated the schematic netlists" in text


def test_extracted_core_is_named(tmp_path, helpers):
    report(tmp_path, helpers, sweep(tmp_path, schematic="bias"))
    text = (tmp_path / "crossed.rst").read_text()
    assert "The runs simulated these netlists: extracted core, schematic." in text


@pytest.mark.parametrize("overlap, figure", [((90, 206), "overlap_min_ps = 90 ps, budget >= 100"),
                                             ((199, 420), "overlap_max_ps = 420 ps, budget <= 400")])
def test_overlap_outside_its_budget_is_listed(tmp_path, helpers, overlap, figure):
    result = report(tmp_path, helpers, sweep(tmp_path, overlap=overlap))
    assert result.returncode == 1
    assert "misses = 1" in result.stdout
    assert f"- drivers_timing at ss_hot: {figure}" in (tmp_path / "crossed.rst").read_text()


@pytest.mark.parametrize("verdicts, case", [(("missed", "met"), "tt"), (("met", "missed"), "ss_hot")])
def test_missed_row_is_listed(tmp_path, helpers, verdicts, case):
    result = report(tmp_path, helpers, sweep(tmp_path, boost_verdicts=verdicts))
    assert result.returncode == 1
    text = (tmp_path / "crossed.rst").read_text()
    assert f"- boost at {case}: pm_ncas_p = 78.2 deg, row boost_ncas_p missed (at least 55)" in text
    assert "noise at" not in text


def test_crashed_run_is_listed(tmp_path, helpers):
    result = report(tmp_path, helpers, sweep(tmp_path, crashed=True))
    assert result.returncode == 1
    assert "- drivers_timing at ss_hot: did not run (exit status 1)" in (tmp_path / "crossed.rst").read_text()


def test_missing_log_fails(tmp_path, helpers):
    folder = sweep(tmp_path)
    (folder / "noise.tt.log").unlink()
    helpers.fails(report(tmp_path, helpers, folder), "noise.tt.log")
    assert not (tmp_path / "crossed.rst").exists()


def test_garbled_figure_fails(tmp_path, helpers):
    folder = sweep(tmp_path)
    path = folder / "boost.ss_hot.log"
    path.write_text(path.read_text().replace("pm_pcas_p=70.6", "pm_pcas_p=7O.6"))
    helpers.fails(report(tmp_path, helpers, folder), "line 1")


def test_missing_verdict_fails(tmp_path, helpers):
    folder = sweep(tmp_path)
    path = folder / "boost.tt.log"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("row")))
    helpers.fails(report(tmp_path, helpers, folder), "no verdict")


def test_tree_changed_during_the_sweep_fails(tmp_path, helpers):
    folder = sweep(tmp_path)
    (folder / "tree_after.txt").write_text(f"{COMMIT}\nM spice/bank_array.spice 0f0f0f0f0f0f\n")
    helpers.fails(report(tmp_path, helpers, folder), "changed during the sweep")


def test_refresh_share_budget_reads_its_magnitude(tmp_path, helpers):
    folder = sweep(tmp_path)
    cmfb = {"overshoot_pct": 0, "decay_ratio": 0.9, "pcs_g_overshoot_pct": 0}
    write_run(folder, "cmfb", "tt", dict(cmfb, refresh_charge_pct=0.7))
    write_run(folder, "cmfb", "ss_hot", dict(cmfb, refresh_charge_pct=-1.4))
    result = helpers.run("crossed_report.py", "--config", tmp_path / "crossed.toml", "--folder", folder,
                         "--benches", "cmfb", "--cases", *CASES, "--out", tmp_path / "crossed.rst")
    assert result.returncode == 1
    assert "misses = 1" in result.stdout
    text = (tmp_path / "crossed.rst").read_text()
    assert "cmfb at ss_hot: refresh_charge_pct = -1.4 %, budget magnitude < 1" in text
    assert "cmfb at tt" not in text
