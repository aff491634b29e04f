"""Tests of the routed sequencer report."""

import csv
import os
import re
import shutil
from pathlib import Path

import pytest

import flow_report
from measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
STAGE = flow_report.STAGE

CONFIG = """\
LIBERTY_DIR = $(PDK_ROOT)/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/slow.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/fast.lib
"""


def case(name):
    return (CASES / name).read_text()


def corner_report(corner, setup, hold, antennas=0):
    lines = [f"corner {corner}", f"setup_slack_ns {setup}", f"hold_slack_ns {hold}", f"antenna_violations {antennas}"]
    lines += [f"arrival {output} {edge} {1 + index / 100}" for index, output in enumerate(flow_report.OUTPUTS)
              for edge in ("rise", "fall")]
    return flow_report.read_corner("\n".join(lines) + "\n", corner)


def flow_folder(tmp_path, drc="flow_drc.rpt"):
    """A work folder with the flow's outputs, a configuration and a stand-in for OpenROAD."""
    work = tmp_path / "work"
    results = work / "results" / STAGE
    reports = work / "reports" / STAGE
    results.mkdir(parents=True)
    reports.mkdir(parents=True)
    (results / "6_final.odb").write_text("odb\n")
    (results / "6_final.spef").write_text("spef\n")
    if drc is not None:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    (tmp_path / "config.mk").write_text(CONFIG)
    (tmp_path / "pdk" / "lib").mkdir(parents=True)
    for corner in ("slow", "fast"):
        (tmp_path / "pdk" / "lib" / f"{corner}.lib").write_text("library (cells) {}\n")
    (tmp_path / "constraint.sdc").write_text("create_clock -period 6.25 [get_ports clk]\n")

    # Copy the case report of the corner being timed
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "openroad"
    fake.write_text(f'#!/bin/sh\ncp "{CASES}/flow_$FLOW_CORNER.rpt" "$FLOW_REPORT"\n')
    fake.chmod(0o755)
    return work


def run_bench(helpers, monkeypatch, tmp_path, work):
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return helpers.process("flow_report.py", work, "--config", tmp_path / "config.mk",
                           "--sdc", tmp_path / "constraint.sdc")


# Known answer

def test_known_answer_from_cases():
    reports = {corner: flow_report.read_corner(case(f"flow_{corner}.rpt"), corner) for corner in ("slow", "fast")}
    violations = flow_report.count_route_violations(case("flow_drc.rpt"))
    figures = flow_report.summarise(reports, violations)
    assert figures == {"setup_slack_ns": 0.8726, "hold_slack_ns": 0.2421, "route_violations": 2}
    assert reports["slow"]["arrivals"][("integrate[0]", "rise")] == 2.0230
    assert reports["fast"]["arrivals"][("integrate[7]", "fall")] == 0.5259


def test_bench_prints_figures_and_arrivals(helpers, monkeypatch, tmp_path):
    work = flow_folder(tmp_path)
    result = run_bench(helpers, monkeypatch, tmp_path, work)
    assert helpers.figures(result) == {"setup_slack_ns": 0.8726, "hold_slack_ns": 0.2421, "route_violations": 2}
    assert "slow integrate[0]: rise 2.0230 ns, fall 1.5002 ns" in result.stderr

    with open(work / "integrate_arrivals.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 20
    assert rows[0] == {"corner": "slow", "output": "integrate[0]", "rise_ns": "2.0230", "fall_ns": "1.5002"}
    assert rows[17] == {"corner": "fast", "output": "integrate[7]", "rise_ns": "0.4983", "fall_ns": "0.5259"}
    assert rows[19] == {"corner": "fast", "output": "cmfb_2", "rise_ns": "0.4951", "fall_ns": "0.5226"}


def test_clean_route_report_counts_zero(tmp_path):
    assert flow_report.count_route_violations("") == 0


# Worst of the corners, either corner worse

@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((0.30, 0.90), (1.20, 0.10), 0.30, 0.10),
    ((1.20, 0.10), (0.30, 0.90), 0.30, 0.10),
    ((-0.25, 0.40), (0.50, -0.05), -0.25, -0.05),
    ((0.50, -0.05), (-0.25, 0.40), -0.25, -0.05),
])
def test_worst_slack_of_either_corner(slow, fast, setup, hold):
    reports = {"slow": corner_report("slow", *slow), "fast": corner_report("fast", *fast)}
    figures = flow_report.summarise(reports, 0)
    assert figures["setup_slack_ns"] == setup
    assert figures["hold_slack_ns"] == hold


@pytest.mark.parametrize("slow, fast", [(3, 0), (0, 3)])
def test_antenna_violations_add_to_route(slow, fast):
    reports = {"slow": corner_report("slow", 1, 1, slow), "fast": corner_report("fast", 1, 1, fast)}
    assert flow_report.summarise(reports, 2)["route_violations"] == 5


def test_liberty_of_each_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    (tmp_path / "config.mk").write_text(CONFIG)
    assert flow_report.liberty_files(tmp_path / "config.mk") == {"slow": "/kit/lib/slow.lib", "fast": "/kit/lib/fast.lib"}


def test_project_configuration_names_both_corners(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    files = flow_report.liberty_files(flow_report.TOOLS.parent / "flow" / "sequencer" / "config.mk")
    assert files["slow"].endswith("__ss_n40C_1v60.lib")
    assert files["fast"].endswith("__ff_n40C_1v95.lib")


# Missing and garbled inputs

def test_missing_flow_outputs_fail(helpers, monkeypatch, tmp_path):
    work = flow_folder(tmp_path, drc=None)
    helpers.fails(run_bench(helpers, monkeypatch, tmp_path, work), "5_route_drc.rpt is missing", "make sequencer-flow")


def test_empty_work_folder_fails(helpers, monkeypatch, tmp_path):
    flow_folder(tmp_path)
    helpers.fails(run_bench(helpers, monkeypatch, tmp_path, tmp_path / "nothing"), "6_final.odb is missing")


def test_missing_liberty_fails(helpers, monkeypatch, tmp_path):
    work = flow_folder(tmp_path)
    (tmp_path / "pdk" / "lib" / "fast.lib").unlink()
    helpers.fails(run_bench(helpers, monkeypatch, tmp_path, work), "fast.lib is missing")


def test_openroad_failure_fails(helpers, monkeypatch, tmp_path):
    work = flow_folder(tmp_path)
    (tmp_path / "bin" / "openroad").write_text("#!/bin/sh\nexit 3\n")
    helpers.fails(run_bench(helpers, monkeypatch, tmp_path, work), "status 3 at the slow corner")


def test_garbled_corner_report_fails(helpers, monkeypatch, tmp_path):
    work = flow_folder(tmp_path)
    garbled = tmp_path / "cases"
    shutil.copytree(CASES, garbled)
    text = (garbled / "flow_fast.rpt").read_text().replace("hold_slack_ns 0.2421", "hold_slack_ns 0.24x1")
    (garbled / "flow_fast.rpt").write_text(text)
    fake = tmp_path / "bin" / "openroad"
    fake.write_text(fake.read_text().replace(str(CASES), str(garbled)))
    helpers.fails(run_bench(helpers, monkeypatch, tmp_path, work), "hold_slack_ns", "not a number")


@pytest.mark.parametrize("old, new, words", [
    ("setup_slack_ns 0.8726", "setup_slack_ns 1e+30", "no path for setup_slack_ns"),
    ("hold_slack_ns 0.8179\n", "", "no hold_slack_ns"),
    ("arrival integrate[5] fall 1.5921\n", "", "integrate[5] fall"),
    ("corner slow", "corner fast", "for the corner 'fast'"),
    ("arrival integrate[3] rise", "arrival integrate[3] up", "not understood"),
    ("antenna_violations 0", "antenna_violations", "not understood"),
    ("antenna_violations 0", "antenna_violations 0.5", "0.5 antenna violations"),
])
def test_incomplete_corner_report_fails(old, new, words):
    text = case("flow_slow.rpt")
    assert old in text
    with pytest.raises(MeasurementError, match=re.escape(words)):
        flow_report.read_corner(text.replace(old, new), "slow")


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:clk\n",
    "violation type: Short\n\tsrcs: net:clk\n\tbbox = (1, 2) - (3, 4) on Layer met1\nSegmentation fault\n",
])
def test_garbled_route_report_fails(text):
    with pytest.raises(MeasurementError):
        flow_report.count_route_violations(text)


def test_configuration_without_fast_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    (tmp_path / "config.mk").write_text(CONFIG.replace("export FAST_LIB_FILES", "# FAST_LIB_FILES"))
    with pytest.raises(MeasurementError, match="FAST_LIB_FILES"):
        flow_report.liberty_files(tmp_path / "config.mk")
