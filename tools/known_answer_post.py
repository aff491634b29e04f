"""Known-answer figures of the null depth."""

import argparse
import math

from adc_samples import add_record_arguments, check_record_arguments, check_same_times, read_samples
from chain_post import any_phase_depth, residues
from measure import MeasurementError, emit, progress, run, run_folder
from sinefit import fit_sine

NULL_FREQUENCY = 40e6
PHASES = ("0", "90")


def expected_depth(leak_ohm, node_cap):
    """Depth of the first null that a leak R on a node C alone gives (dB)."""
    if not (leak_ohm > 0 and node_cap > 0):
        raise MeasurementError(f"leak {leak_ohm:g} ohm and node {node_cap:g} F must be positive")
    return 20 * math.log10(2 * math.pi * NULL_FREQUENCY * leak_ohm * node_cap)


def depths(folder, amplitude, arguments, prefix):
    """Worst-phase depths of one step: the leak alone (residues with it less those without it, phase
    by phase) and the design's own (the residues without it)."""
    def samples(name):
        return read_samples(folder / f"{name}.dat", arguments.start, arguments.delay)

    sets = {}
    for label in ("", "leak_"):
        times, quiet = samples(f"{prefix}{label}quiet")
        nulls = {}
        for phase in PHASES:
            null_times, nulls[phase] = samples(f"{prefix}{label}null_{phase}")
            check_same_times(f"{prefix}{label}quiet.dat", times, f"{prefix}{label}null_{phase}.dat", null_times)
        sets[label] = residues(quiet, nulls)
    difference = {phase: sets["leak_"][phase] - sets[""][phase] for phase in PHASES}
    step = prefix.rstrip("_") or "normal"
    progress(f"{step} step: leak residue " + ", ".join(
        f"{value * 1e6:.3f} uV at {phase} degrees" for phase, value in difference.items()))
    progress(f"{step} step: own residue " + ", ".join(
        f"{value * 1e6:.3f} uV at {phase} degrees" for phase, value in sets[""].items()))
    return (any_phase_depth(amplitude, difference["0"], difference["90"]),
            any_phase_depth(amplitude, sets[""]["0"], sets[""]["90"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_record_arguments(parser)
    parser.add_argument("--leak-ohm", type=float, required=True, help="resistance of each known leak, ohm")
    parser.add_argument("--node-cap", type=float, required=True, help="whole capacitance of each gm output, F")
    arguments = parser.parse_args()
    check_record_arguments(arguments)
    folder = run_folder()

    times, tone = read_samples(folder / "tone_1m.dat", arguments.start, arguments.delay)
    amplitude = fit_sine(times, tone, arguments.freq).amplitude
    expected = expected_depth(arguments.leak_ohm, arguments.node_cap)
    measured, own = depths(folder, amplitude, arguments, "")
    coarse, coarse_own = depths(folder, amplitude, arguments, "coarse_")
    progress(f"expected {expected:.2f} dB, measured {measured:.2f} dB, {coarse:.2f} dB with the coarse step")
    progress(f"the design's own depth {own:.2f} dB, {coarse_own:.2f} dB with the coarse step")

    emit("expected_depth_db", expected)
    emit("known_depth_db", measured)
    emit("known_error_db", measured - expected)
    emit("coarse_depth_db", coarse)
    emit("coarse_shift_db", coarse - measured)
    emit("own_depth_db", own)
    emit("coarse_own_depth_db", coarse_own)
    emit("coarse_own_shift_db", coarse_own - own)


if __name__ == "__main__":
    run(main)
