"""Shared fixtures for the measurement script tests."""

import contextlib
import io
import os
import runpy
import subprocess
import sys
import traceback
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "tools"))

CLOCK_EDGE = 100e-12
GATE_HIGH = 1.8
FRAME = 200e-9


def pytest_ignore_collect(collection_path, config):
    # Skip every folder below tests/, since other test suites live there with their own runners
    if collection_path.is_dir() and collection_path.resolve().parent == TESTS:
        return True
    return None


def write_wrdata(path, names, columns):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    table = np.column_stack(columns)
    lines = ["".join(f"{name:<16}" for name in names).rstrip()]
    lines += ["".join(f"{value: .8e}  " for value in row).rstrip() for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def phase_record(memory, offset=0.4e-3, phases=8, step=0.1e-9):
    """A held signal cleared once a period, keeping `memory` of its value, with a gate."""
    time = np.arange(0, phases * FRAME, step)
    gate = np.zeros_like(time)
    signal = np.zeros_like(time)
    for number in range(phases):
        start = number * FRAME
        value = 0.08 * np.sin(2 * np.pi * 0.37 * number + 0.4)
        rise, fall = start + 120e-9, start + 150e-9
        holding = (time >= start) & (time < rise)
        signal[holding] = value
        clearing = (time >= rise) & (time < fall)
        signal[clearing] = value * np.exp(-(time[clearing] - rise) / 3e-9)
        after = (time >= fall) & (time < start + FRAME)
        signal[after] = memory * value + offset
        gate[(time >= rise) & (time < fall)] = GATE_HIGH
    return time, signal, gate


class AdcRecord:
    """Differential ADC output and adc_sample gate of the sampler, with held samples at 10 MS/s."""

    def __init__(self, sample_value, duration=2.2e-6, frame=200e-9, step=0.5e-9, seed=1):
        clock = frame / 32
        frames = np.arange(int(np.ceil(duration / frame)) + 1) * frame
        self.rises = np.sort(np.concatenate([frames + 2 * clock, frames + 18 * clock]))
        self.falls = self.rises + 5 * clock
        self.clears = self.falls + 8 * clock

        keep = self.falls + CLOCK_EDGE < duration
        self.rises, self.falls, self.clears = self.rises[keep], self.falls[keep], self.clears[keep]
        self.crossings = self.falls + CLOCK_EDGE / 2
        self.groups = np.where(np.isclose(np.mod(self.falls, frame), 23 * clock), "a", "b")
        self.values = np.asarray(sample_value(self.crossings, self.groups), dtype=float)

        # Build a jittered grid, refined on every gate edge
        rng = np.random.default_rng(seed)
        count = int(np.ceil(duration / step))
        base = np.arange(count) * step + rng.uniform(0, 0.4 * step, count)
        edges = np.concatenate([self.rises, self.falls])[:, None] + np.linspace(0, CLOCK_EDGE, 6)[None, :]
        time = np.unique(np.concatenate([[0.0, duration], base, edges.ravel()]))
        self.time = time[time <= duration]

        self.gate = self._gate()
        self.output = self._output()

    def _gate(self):
        knots_time = np.column_stack([self.rises, self.rises + CLOCK_EDGE, self.falls, self.falls + CLOCK_EDGE]).ravel()
        knots_value = np.tile([0.0, GATE_HIGH, GATE_HIGH, 0.0], self.rises.size)
        return np.interp(self.time, knots_time, knots_value, left=0.0, right=0.0)

    def _output(self):
        output = np.zeros_like(self.time)
        for rise, crossing, clear, value in zip(self.rises, self.crossings, self.clears, self.values):
            tracking = (self.time >= rise) & (self.time < crossing)
            output[tracking] = value * (1 - np.exp(-(self.time[tracking] - rise) / 2e-9))
            holding = (self.time >= crossing) & (self.time < clear)
            output[holding] = value + 5e-3 * np.exp(-(self.time[holding] - crossing) / 0.3e-9)
            clearing = (self.time >= clear) & (self.time < clear + 12.5e-9)
            output[clearing] = value * np.exp(-(self.time[clearing] - clear) / 0.5e-9)
        return output

    def write(self, path):
        return write_wrdata(path, ["time", "v(outd)", "v(xdut.adc_sample)"], [self.time, self.output, self.gate])

    def after(self, start):
        """Crossing times and held values of the samples from `start` on."""
        keep = self.crossings >= start
        return self.crossings[keep], self.values[keep]


def run_process(script, *arguments, folder=None):
    """Run a script as the benches do, in its own interpreter."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, str(ROOT / "tools" / script), *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def run_tool(script, *arguments, folder=None):
    """Run a script inside this interpreter, which saves the numpy import of a new process."""
    path = str(ROOT / "tools" / script)
    stdout, stderr = io.StringIO(), io.StringIO()
    saved_argv, saved_folder = sys.argv, os.environ.pop("SIGNOFF_DIR", None)
    if folder is not None:
        os.environ["SIGNOFF_DIR"] = str(folder)
    command = [path, *map(str, arguments)]
    sys.argv = command
    try:
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            try:
                runpy.run_path(path, run_name="__main__")
                code = 0
            except SystemExit as stop:
                code = stop.code if isinstance(stop.code, int) else (0 if stop.code is None else 1)
            except Exception:
                traceback.print_exc()
                code = 1
    finally:
        sys.argv = saved_argv
        os.environ.pop("SIGNOFF_DIR", None)
        if saved_folder is not None:
            os.environ["SIGNOFF_DIR"] = saved_folder
    return subprocess.CompletedProcess(command, code, stdout.getvalue(), stderr.getvalue())


def figures(result):
    """The 'name = number' lines of a finished script, which must have succeeded."""
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray output line: {line}"
        found[name] = float(value)
    return found


def assert_fails(result, *words):
    assert result.returncode != 0, result.stdout
    assert " = " not in result.stdout
    for word in words:
        assert word in result.stderr, result.stderr


def garble(path, row=40, text="1.2e-07  0.0x3  1.8"):
    lines = path.read_text().splitlines()
    lines[row] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(name="helpers")
def helpers_fixture():
    return SimpleNamespace(record=AdcRecord, phase_record=phase_record, run=run_tool, process=run_process, figures=figures, fails=assert_fails,
                           garble=garble, wrdata=write_wrdata)
