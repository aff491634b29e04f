"""Reset bench figures."""

import argparse

import numpy as np

from adc_samples import read_samples
from measure import MeasurementError, emit, progress, run, run_folder

FIRST = 4
SPACING = 100e-9


def reset_error(times, values, settled_from):
    """Largest distance (V) of the first samples from their own group's settled level."""
    spacing = np.diff(times)
    if np.any(np.abs(spacing - SPACING) > 0.01 * SPACING):
        raise MeasurementError(f"sample spacing runs from {spacing.min() * 1e9:.4g} to {spacing.max() * 1e9:.4g} ns")
    groups = np.arange(times.size) % 2
    settled = {}
    for group in (0, 1):
        late = values[(groups == group) & (times >= settled_from)]
        if late.size < 2:
            raise MeasurementError(f"{late.size} settled samples of one group after {settled_from * 1e6:g} us")
        settled[group] = late.mean()
    if times.size < FIRST or times[FIRST - 1] >= settled_from:
        raise MeasurementError(f"the first {FIRST} samples do not lie before {settled_from * 1e6:g} us")
    errors = [values[index] - settled[groups[index]] for index in range(FIRST)]
    progress("first samples off by " + ", ".join(f"{error * 1e3:.4f} mV" for error in errors))
    return max(abs(error) for error in errors), settled


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--release", type=float, required=True, help="release of rst_n, s")
    parser.add_argument("--settled", type=float, required=True, help="time from which samples are settled, s")
    parser.add_argument("--delay", type=float, required=True, help="read delay after the fall of adc_sample, s")
    arguments = parser.parse_args()
    if not arguments.settled > arguments.release:
        raise MeasurementError("--settled must come after --release")
    folder = run_folder()

    times, values = read_samples(folder / "quiet.dat", arguments.release, arguments.delay)
    error, settled = reset_error(times, values, arguments.settled)
    emit("reset_error_mv", 1e3 * error)
    emit("output_offset_mv", 1e3 * (settled[0] + settled[1]) / 2)


if __name__ == "__main__":
    run(main)
