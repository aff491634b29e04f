#!/usr/bin/env python3
"""Model bench runner."""

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from adc_samples import gain_db, read_samples  # noqa: E402
from chain import (AMP, COARSE, DELAY, SPICEINIT, START, bank_nodes, deck_text, finish,  # noqa: E402
                   log_faults, start)
from chain_post import phase_memories  # noqa: E402
from measure import MeasurementError, emit, progress, run, run_folder  # noqa: E402
from model_parameters import PARTS, ROUT, TIMING, couplings, figures, highpass_corner, model_parameters  # noqa: E402
from model_run import Model, after  # noqa: E402
from sinefit import fit_sine  # noqa: E402

FREQUENCY = 1e6
STOP = 1.47e-6
BLOCKS = {"parts": "benches/model_parts.sp", "rout": "benches/rout.sp", "timing": "benches/drivers_timing.sp"}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def start_block(folder, name, text):
    """Start one block deck in its own folder, on one thread."""
    place = folder / name
    place.mkdir(exist_ok=True)
    (place / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (place / f"{name}.sp").write_text(text)
    with open(place / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)


def finish_block(folder, name, process):
    code = process.wait()
    text = (folder / name / f"{name}.log").read_text(errors="replace")
    faults = log_faults(text)
    if code != 0 or faults:
        reason = faults[0] if faults else f"exit {code}"
        raise MeasurementError(f"the {name} deck failed ({reason}); see {name}/{name}.log")
    progress(f"{name}: done")
    return text


def transistor_gain(folder):
    times, values = read_samples(folder / "tone_1m.dat", START, DELAY)
    fit = fit_sine(times, values, FREQUENCY)
    return gain_db(fit, AMP), times.size


def model_gain(parameters, folder, count):
    model = Model(parameters, folder / "model")
    times, values = after(*model.samples(AMP, FREQUENCY, start=240e-9, stop=STOP), START)
    if times.size != count:
        raise MeasurementError(f"the model gives {times.size} samples and the transistors {count}")
    return gain_db(fit_sine(times, values, FREQUENCY), AMP)


def main():
    folder = run_folder()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # Read the couplings to the gm outputs first, so that a netlist that cannot be read fails early
    coupling = couplings(netlist)

    # Run the block decks one after another beside the transistors' 1 MHz transient, which takes
    # longer than the three together
    chain_deck = deck_text(header, netlist)
    tone = start(folder, chain_deck, "tone_1m", AMP, str(FREQUENCY), "240n", STOP, COARSE, bank_nodes(netlist))
    processes, logs = {}, {}
    try:
        for name, path in BLOCKS.items():
            processes[name] = start_block(folder, name, deck_text(header, netlist, path))
            logs[name] = finish_block(folder, name, processes[name])
        try:
            finish(folder, "tone_1m", tone)
        except SystemExit as error:
            raise MeasurementError(str(error)) from None
    finally:
        for process in [tone, *processes.values()]:
            if process.poll() is None:
                process.kill()

    # Gather the model's parameters
    parts = figures(logs["parts"], PARTS, "model_parts")
    rout = figures(logs["rout"], ROUT, "rout")
    timing = figures(logs["timing"], TIMING, "drivers_timing")
    sweep = np.loadtxt(folder / "parts" / "gm_sweep.dat", ndmin=2)
    corner = highpass_corner(sweep[:, 0], sweep[:, 1])
    clear_pct, reset_pct = phase_memories(folder / "tone_1m" / "residue.dat")
    parameters = model_parameters(parts, rout, timing, corner, clear_pct, reset_pct, coupling)
    (folder / "model_parameters.json").write_text(json.dumps(parameters.table(), indent=1) + "\n")
    progress("parameters " + ", ".join(f"{name} {value:.4g}" for name, value in parameters.table().items()))

    # Compare the model's 1 MHz gain with the transistors'
    transistors, count = transistor_gain(folder)
    model = model_gain(parameters, folder, count)
    progress(f"gain at 1 MHz: model {model:.3f} dB, transistors {transistors:.3f} dB")

    emit("gain_error_db", abs(model - transistors))
    emit("model_gain_db", model)
    emit("transistor_gain_db", transistors)
    emit("gm_ms", parameters.GM * 1e3)
    emit("highpass_khz", corner * 1e-3)
    emit("rout_mohm", parameters.R_OUT * 1e-6)
    emit("leak_tau_us", parameters.R_OUT * parameters.C_BANK * 1e6)
    for name in ("c_node_ff", "c_refresh_ff", "c_bank_ff", "c_bus_ff", "c_adc_ff", "r_switch_ohm"):
        emit(name, parts[name])
    for name in TIMING:
        emit(name, timing[name])
    emit("c_couple_bank_ff", parameters.C_COUPLE_BANK * 1e15)
    emit("c_couple_bus_ff", parameters.C_COUPLE_BUS * 1e15)
    emit("reset_residue_pct", reset_pct)
    emit("clear_residue_pct", clear_pct)


if __name__ == "__main__":
    run(main)
