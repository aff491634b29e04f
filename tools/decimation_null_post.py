"""Decimation null figures."""

import argparse

from adc_samples import add_record_arguments, check_record_arguments, read_samples
from chain_post import FIRST_NULL, null_figures, null_records
from measure import MeasurementError, emit, progress, run, run_folder
from sinefit import fit_sine


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_record_arguments(parser)
    parser.add_argument("--null", type=float, required=True, help="tone frequency of the decimation null, Hz")
    arguments = parser.parse_args()
    check_record_arguments(arguments)
    if not arguments.null > 0 or abs(arguments.null / FIRST_NULL - round(arguments.null / FIRST_NULL)) < 1e-9:
        raise MeasurementError(f"--null {arguments.null:g} Hz is no decimation null: the window's own nulls "
                               f"lie at multiples of {FIRST_NULL:g} Hz")
    folder = run_folder()

    # Collect samples on the tone-free run's time base
    def samples(name):
        return read_samples(folder / f"{name}.dat", arguments.start, arguments.delay)

    times, tone = samples("tone_1m")
    quiet_times, quiet = samples("quiet")
    decimation = null_records(folder, arguments.null, arguments.start, arguments.delay, quiet_times)
    first = null_records(folder, FIRST_NULL, arguments.start, arguments.delay, quiet_times)

    # Measure both nulls against the 1 MHz output amplitude
    amplitude = fit_sine(times, tone, arguments.freq).amplitude
    depth, any_phase, residue = null_figures(amplitude, quiet, decimation)
    first_depth, first_any_phase, first_residue = null_figures(amplitude, quiet, first)
    progress(f"tone amplitude {amplitude * 1e3:.4g} mV")
    for frequency, values, two_phase, worst in ((arguments.null, residue, depth, any_phase),
                                                (FIRST_NULL, first_residue, first_depth, first_any_phase)):
        progress(f"{frequency / 1e6:g} MHz: residue " + ", ".join(
            f"{value * 1e6:.3f} uV at {phase} degrees" for phase, value in values.items())
            + f", depth {two_phase:.2f} dB at the worse phase, {worst:.2f} dB at the worst")

    emit("decimation_null_db", depth)
    emit("decimation_null_any_phase_db", any_phase)
    emit("decimation_residue_0_uv", residue["0"] * 1e6)
    emit("decimation_residue_90_uv", residue["90"] * 1e6)
    emit("null_depth_db", first_depth)
    emit("null_depth_any_phase_db", first_any_phase)


if __name__ == "__main__":
    run(main)
