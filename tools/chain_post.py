"""Chain bench figures."""

import math

import numpy as np

from adc_samples import (OUTPUT_RATE, record_arguments, check_same_times, gain_db,
                         interleave_spur_dbc, read_samples)
from measure import MeasurementError, decibels, emit, progress, run, run_folder
from residue import memory_pct
from sinefit import fit_sine
from waveform import read_table

PHASES = ("0", "90")
AGREEMENT_DB = 1.0
FINE_SAMPLES = 5
FIRST_NULL = 40e6


def null_name(frequency, phase):
    """Record name of one phase of the null at `frequency`; the first null keeps the chain's names."""
    multiple = frequency / OUTPUT_RATE
    if not (round(multiple) >= 1 and abs(multiple - round(multiple)) < 1e-9):
        raise MeasurementError(f"{frequency:g} Hz is no multiple of the {OUTPUT_RATE:g} Hz output rate, "
                               "so its alias is not at DC")
    if phase not in PHASES:
        raise MeasurementError(f"no null phase {phase!r}, only {', '.join(PHASES)} degrees")
    if round(multiple) * OUTPUT_RATE == FIRST_NULL:
        return f"null_{phase}"
    return f"null_{round(multiple) * OUTPUT_RATE / 1e6:g}m_{phase}"


def null_records(folder, frequency, start, delay, quiet_times):
    """Held samples of both phases of the null at `frequency`, on the tone-free run's sample times."""
    nulls = {}
    for phase in PHASES:
        name = null_name(frequency, phase)
        times, nulls[phase] = read_samples(folder / f"{name}.dat", start, delay)
        check_same_times("quiet.dat", quiet_times, f"{name}.dat", times)
    return nulls


def null_figures(amplitude, quiet, nulls):
    """Depth at the worse of the two phases and at the worst phase (dB), and each phase's residue (V)."""
    depths = null_depths(amplitude, quiet, nulls)
    residue = residues(quiet, nulls)
    return min(depths.values()), any_phase_depth(amplitude, residue["0"], residue["90"]), residue


def null_depths(amplitude, quiet, nulls):
    """Depth of each null phase (dB) against the tone amplitude."""
    baseline = np.mean(quiet)
    return {phase: decibels(amplitude, abs(np.mean(values) - baseline), f"null depth at {phase} degrees")
            for phase, values in nulls.items()}


def residues(quiet, nulls):
    """Aliased residue of each null phase against the tone-free run (V)."""
    baseline = np.mean(quiet)
    return {phase: np.mean(values) - baseline for phase, values in nulls.items()}


def any_phase_depth(amplitude, residue_0, residue_90):
    """Null depth at the worst tone phase (dB).

    A residue R cos(p + q) read at p = 0 and p = 90 degrees gives R cos q and -R sin q, so R is
    the root of the sum of their squares.
    """
    return decibels(amplitude, math.hypot(residue_0, residue_90), "null depth at the worst phase")


def phase_memories(path):
    """Memory of the ADC clear and the worst of the two group resets (%), from the residue record."""
    _, data = read_table(path, 7)
    time = data[:, 0]
    clear = memory_pct(time, data[:, 1], data[:, 2])
    resets = [memory_pct(time, data[:, column], data[:, column + 1]) for column in (3, 5)]
    progress(f"{path.name}: memory {clear:.4f}% after the ADC clear, "
             + ", ".join(f"{value:.4f}%" for value in resets) + " after the group A and B resets")
    return clear, max(resets)


def fine_phase(folder):
    found = [phase for phase in PHASES if (folder / f"null_{phase}_fine.dat").is_file()]
    if len(found) != 1:
        names = ", ".join(f"null_{phase}_fine.dat" for phase in found) or "none"
        raise MeasurementError(f"exactly one fine null rerun is needed, found {names}")
    return found[0]


def main():
    arguments = record_arguments(__doc__)
    folder = run_folder()

    # Collect samples on a common time base
    def samples(name):
        return read_samples(folder / f"{name}.dat", arguments.start, arguments.delay)

    times, tone = samples("tone_1m")
    null_times, quiet = samples("quiet")
    nulls = null_records(folder, FIRST_NULL, arguments.start, arguments.delay, null_times)
    phase = fine_phase(folder)
    fine_times, fine = samples(f"null_{phase}_fine")
    if not FINE_SAMPLES <= fine_times.size <= null_times.size:
        raise MeasurementError(f"null_{phase}_fine.dat holds {fine_times.size} samples; "
                               f"{FINE_SAMPLES} to {null_times.size} are needed")
    check_same_times("quiet.dat", null_times[:fine_times.size], f"null_{phase}_fine.dat", fine_times)

    # Fit the 1 MHz tone
    fit = fit_sine(times, tone, arguments.freq)
    gain = gain_db(fit, arguments.amp)
    sinad = fit.sinad_db
    spur = interleave_spur_dbc(times, tone, arguments.freq)
    progress(f"tone amplitude {fit.amplitude * 1e3:.4g} mV, gain {gain:.3f} dB, SINAD {sinad:.2f} dB, "
             f"spur {spur:.2f} dBc")

    # Measure the null depth of each phase, and of the fine rerun against its coarse run over the
    # samples that the fine rerun holds
    depths = null_depths(fit.amplitude, quiet, nulls)
    count = fine_times.size
    coarse_depth = null_depths(fit.amplitude, quiet[:count], {phase: nulls[phase][:count]})[phase]
    fine_depth = null_depths(fit.amplitude, quiet[:count], {phase: fine})[phase]
    progress("null depth " + ", ".join(f"{depth:.2f} dB at {key} degrees" for key, depth in depths.items())
             + f"; over the first {count} samples {coarse_depth:.2f} dB coarse and {fine_depth:.2f} dB fine "
             f"at {phase} degrees")

    # Check the fine rerun of the worse phase against its coarse run
    worse = min(PHASES, key=depths.get)
    spread = abs(depths["0"] - depths["90"])
    if phase != worse and spread > AGREEMENT_DB:
        raise MeasurementError(f"the fine rerun is at {phase} degrees, but {worse} degrees is worse by {spread:.2f} dB")
    if abs(fine_depth - coarse_depth) > AGREEMENT_DB:
        raise MeasurementError(f"null depth at {phase} degrees over the first {count} samples is {coarse_depth:.2f} dB, "
                               f"{fine_depth:.2f} dB with the fine step: no numerical floor")
    depth = depths[worse]
    residue = residues(quiet, nulls)
    any_phase = any_phase_depth(fit.amplitude, residue["0"], residue["90"])
    progress(f"null depth {any_phase:.2f} dB at the worst phase")

    # Repeat on the second half of the null records to expose a start-up transient
    half = null_times.size // 2
    half_nulls = {key: values[half:] for key, values in nulls.items()}
    half_depths = null_depths(fit.amplitude, quiet[half:], half_nulls)
    half_depth = min(half_depths.values())
    progress(f"null depth {half_depth:.2f} dB from the second half of {null_times.size} samples")

    # Measure what the resets and the ADC clear leave of the previous sample
    clear_memory, reset_memory = phase_memories(folder / "residue.dat")

    emit("gain_db", gain)
    emit("sinad_db", sinad)
    emit("null_depth_db", depth)
    emit("null_depth_any_phase_db", any_phase)
    emit("null_depth_half_db", half_depth)
    emit("null_halves_delta_db", abs(depth - half_depth))
    emit("spur_nominal_dbc", spur)
    emit("clear_residue_pct", clear_memory)
    emit("reset_residue_pct", reset_memory)


if __name__ == "__main__":
    run(main)
