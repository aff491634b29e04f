"""Tests of the decimation null summary."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "decimation_summary.py"
FIGURES = ["decimation_null_db", "decimation_null_any_phase_db", "decimation_residue_0_uv",
           "decimation_residue_90_uv", "null_depth_db", "null_depth_any_phase_db"]
NETLISTS = ("extracted", "schematic")
CORNERS = ("tt", "ss_cold")


def values(netlist, corner):
    """Distinct figures for every run, so that a run read in another's place shows."""
    base = {"extracted": 59.0, "schematic": 95.0}[netlist] + {"tt": 0.25, "ss_cold": -3.5}[corner]
    return {name: base + index for index, name in enumerate(FIGURES)}


def write_runs(folder, status=None, figures=None):
    for netlist in NETLISTS:
        (folder / f"{netlist}.status").write_text(
            f"user_seconds = 1500.2\nsystem_seconds = 20.1\nexit_status = {(status or {}).get(netlist, 0)}\n")
        for corner in CORNERS:
            place = folder / netlist / "spec" / "decimation_null" / corner
            place.mkdir(parents=True)
            found = (figures or {}).get((netlist, corner), values(netlist, corner))
            text = "chain: quiet: done\ndecimation_null_post: 10 MHz: residue\n"
            (place / "command.log").write_text(text + "".join(f"{name} = {value}\n" for name, value in found.items()))


def summarise(folder):
    out = folder / "summary.csv"
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--netlists", *NETLISTS,
                             "--corners", *CORNERS, "--out", str(out)], capture_output=True, text=True, timeout=60)
    return result, out


def test_summary_of_every_run(tmp_path):
    write_runs(tmp_path)
    result, out = summarise(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "netlist,corner,figure,value"
    expected = [f"{netlist},{corner},{name},{value:.6g}" for netlist in NETLISTS for corner in CORNERS
                for name, value in values(netlist, corner).items()]
    assert lines[1:] == expected
    assert "extracted,ss_cold,decimation_null_any_phase_db,56.5" in lines
    assert "wrote 24 figures" in result.stdout


@pytest.mark.parametrize("netlist", NETLISTS)
def test_failed_sim_fails(tmp_path, netlist):
    write_runs(tmp_path, status={netlist: 1})
    result, out = summarise(tmp_path)
    assert result.returncode == 1
    assert f"{netlist} netlist exited with 1" in result.stderr
    assert not out.exists()


def test_missing_figure_fails(tmp_path):
    figures = values("schematic", "ss_cold")
    del figures["decimation_residue_90_uv"]
    write_runs(tmp_path, figures={("schematic", "ss_cold"): figures})
    result, out = summarise(tmp_path)
    assert result.returncode == 1
    assert "prints no decimation_residue_90_uv" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("text", ["5x9", "nan", "59.1 dB"])
def test_garbled_figure_fails(tmp_path, text):
    figures = dict(values("extracted", "tt"), decimation_null_db=text)
    write_runs(tmp_path, figures={("extracted", "tt"): figures})
    result, _ = summarise(tmp_path)
    assert result.returncode == 1
    assert "decimation_null_db" in result.stderr


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "extracted" / "spec" / "decimation_null" / "ss_cold" / "command.log").unlink()
    result, _ = summarise(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("text", ["", "exit_status = 0\nexit_status = 0\n", "exit_status = none\n"])
def test_garbled_status_fails(tmp_path, text):
    write_runs(tmp_path)
    (tmp_path / "schematic.status").write_text(text)
    result, _ = summarise(tmp_path)
    assert result.returncode == 1
    assert "exit_status" in result.stderr


def test_failed_summary_removes_the_old_one(tmp_path):
    write_runs(tmp_path)
    assert summarise(tmp_path)[0].returncode == 0
    (tmp_path / "schematic.status").unlink()
    result, out = summarise(tmp_path)
    assert result.returncode == 1
    assert not out.exists()
