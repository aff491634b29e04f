"""Tests of the chain bench runner and its log check."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import chain  # noqa: E402
import decimation_null  # noqa: E402

CLEAN = """Circuit: * run at tt, 1.8 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 15132
Note: Simulation executed from .control section
"""


def test_clean_log_passes():
    assert chain.log_faults(CLEAN) == []


def test_option_error_fails():
    text = CLEAN + "Error: bad type given for option reltol --\n"
    assert chain.log_faults(text) == ["Error: bad type given for option reltol --"]


def test_stopped_cosimulation_fails():
    line = "Instance: a.xdut.xseq.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0."
    assert chain.log_faults(CLEAN + line + "\n") == [line]


def test_node_named_error_passes():
    assert chain.log_faults(CLEAN + "xdut.error_amp_out              0.81\n") == []


class FakeRun:
    """A transient that ends after a number of polls, counting how many run at once."""

    def __init__(self, place, run, polls, code, counter):
        self.place, self.run, self.polls, self.code, self.counter = place, run, polls, code, counter
        self.killed = False
        counter["running"] += 1
        counter["most"] = max(counter["most"], counter["running"])

    def poll(self):
        if self.polls > 0:
            self.polls -= 1
            return None
        if self.counter is not None:
            # Write the records once, as ngspice does at the end of its run
            (self.place / f"{self.run}.dat").write_text("time outd\n0 0\n")
            (self.place / f"{self.run}.log").write_text(CLEAN)
            self.counter["running"] -= 1
            self.counter = None
        return self.code

    def wait(self):
        while self.poll() is None:
            pass
        return self.code

    def kill(self):
        self.killed = True


def fake_simulation(monkeypatch, tmp_path, failing=None):
    counter, started = {"running": 0, "most": 0}, {}

    def start(folder, deck, run, amp, freq, tone_start, stop, settings, nodes):
        (folder / run).mkdir(exist_ok=True)
        polls = 2 + round(stop * 1e7)
        started[run] = FakeRun(folder / run, run, polls, 1 if run == failing else 0, counter)
        return started[run]

    monkeypatch.setattr(chain, "start", start)
    monkeypatch.setattr(chain, "POLL_SECONDS", 0)
    return counter, started


@pytest.mark.parametrize("jobs, most", [(3, 3), (2, 2), (None, 6)])
def test_runs_at_most_jobs_at_once(monkeypatch, tmp_path, jobs, most):
    counter, started = fake_simulation(monkeypatch, tmp_path)
    chain.simulate(tmp_path, "", decimation_null.runs(), {}, jobs)
    assert counter["most"] == most
    assert sorted(path.name for path in tmp_path.glob("*.dat")) == sorted(f"{run}.dat" for run in started)
    assert len(started) == 6


def test_failed_run_stops_the_set(monkeypatch, tmp_path):
    counter, started = fake_simulation(monkeypatch, tmp_path, failing="null_10m_0")
    with pytest.raises(SystemExit, match="null_10m_0 run failed"):
        chain.simulate(tmp_path, "", decimation_null.runs(), {}, 3)
    assert any(run.killed for run in started.values())
    assert "null_90" not in started


def test_chain_runs_stay_as_they_were():
    runs = chain.tone_runs({chain.FIRST_NULL_TONE: chain.TONE_START})
    assert runs == {
        "quiet": (0, "1e6", "240n", 1.47e-6, chain.COARSE),
        "null_0": (0.02, "40e6", "240n", 1.47e-6, chain.COARSE),
        "null_90": (0.02, "40e6", "246.25n", 1.47e-6, chain.COARSE),
        "tone_1m": (0.02, "1e6", "240n", 2.47e-6, chain.COARSE),
    }


def test_decimation_runs():
    runs = decimation_null.runs()
    assert list(runs) == ["quiet", "null_10m_0", "null_10m_90", "null_0", "null_90", "tone_1m"]
    assert runs["null_10m_0"][1:3] == ("10e6", "240n")
    assert runs["null_10m_90"][1:3] == ("10e6", "265n")
