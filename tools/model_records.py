#!/usr/bin/env python3
"""Frequency response and null depth records of the real-number model."""

import argparse
import csv
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from measure import MeasurementError, decibels, emit, progress, run
from model_run import Model, ModelParameters, after
from sinefit import fit_sine

AMP = 0.02
START = 0.54e-6
NULL_STOP = 1.47e-6
TONE_START = 240e-9
TONE_STOP = 4.54e-6
WINDOW = 25e-9
PASSBAND = [0.1e6, 0.2e6, 0.5e6, 1e6, 2e6, 3e6, 4e6]
RESISTANCES = [1e6, 3e6, 10e6, 30e6, 100e6, 300e6, 1e9, 3e9, 10e9]


def tone_gain_db(model, frequency):
    """Gain of a tone that does not alias onto DC or the Nyquist rate (dB)."""
    times, values = after(*model.samples(AMP, frequency, stop=TONE_STOP), START)
    return 20 * math.log10(fit_sine(times, values, frequency).amplitude / AMP)


def quiet_level(model):
    """Mean output of the tone-free run (V)."""
    return np.mean(after(*model.samples(0.0, 1e6, stop=NULL_STOP), START)[1])


def null_residues(model, frequency, quiet):
    """Mean output of a tone that aliases onto DC, less the tone-free level, at its two phases (V)."""
    return [np.mean(after(*model.samples(AMP, frequency, start=start, stop=NULL_STOP), START)[1]) - quiet
            for start in quarter_starts(frequency)]


def depths_db(residues, amplitude):
    """Null depth at the worse of the two phases and at the worst phase of all (dB).

    The two runs are a quarter period apart, so the residue R cos(p + q) gives R from the root
    of the sum of their squares.
    """
    if len(residues) != 2 or not all(math.isfinite(residue) for residue in residues):
        raise MeasurementError(f"a null depth needs two finite residues, not {residues}")
    worse = decibels(amplitude, max(abs(residue) for residue in residues), "null depth")
    return worse, decibels(amplitude, math.hypot(*residues), "null depth at the worst phase")


def null_depth_db(model, frequency, amplitude):
    """Worst-phase depth of a tone that aliases onto DC, against the 1 MHz amplitude (dB)."""
    return depths_db(null_residues(model, frequency, quiet_level(model)), amplitude)[1]


def corner_nulls(name, parameters, folder):
    """The 10 and 40 MHz nulls of one corner's parameters, with their couplings and without."""
    found = {}
    uncoupled = replace(parameters, C_COUPLE_BANK=0.0, C_COUPLE_BUS=0.0)
    for label, changed in (("", parameters), ("_no_coupling", uncoupled)):
        model = Model(changed, folder / f"{name}{label}")
        amplitude = 10 ** (tone_gain_db(model, 1e6) / 20) * AMP
        quiet = quiet_level(model)
        for figure, frequency in (("decimation_null", 10e6), ("null_depth", 40e6)):
            residues = null_residues(model, frequency, quiet)
            found[f"{figure}{label}_db"], found[f"{figure}_any_phase{label}_db"] = depths_db(residues, amplitude)
            progress(f"{name}{label}: {frequency / 1e6:g} MHz residues {residues[0] * 1e6:.3f} and "
                     f"{residues[1] * 1e6:.3f} uV against {amplitude * 1e3:.3f} mV at 1 MHz")
    return found


def corner_argument(text):
    name, equals, path = text.partition("=")
    if not equals or not name or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=PATH")
    return name, path


def quarter_starts(frequency):
    """Start times of the two null runs. The second starts a quarter period later, at its peak
    too, since a tone that starts at zero leaves a DC step behind the AC coupling."""
    return [TONE_START, TONE_START + 0.25 / frequency]


def sinc_db(frequency, dc_gain):
    """Four summed windows: dc_gain x |sinc(4 f T)|."""
    argument = math.pi * 4 * frequency * WINDOW
    return 20 * math.log10(dc_gain * abs(math.sin(argument) / argument))


def read_parameters(path):
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the model parameters: {error}") from None
    known = ModelParameters().table()
    unknown = sorted(set(table) - set(known))
    missing = sorted(set(known) - set(table))
    if unknown or missing:
        raise MeasurementError(f"model parameters: unknown {unknown}, missing {missing}")
    return ModelParameters(**{name: float(value) for name, value in table.items()})


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)
    progress(f"{path} written")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, help="model_parameters.json of a model bench run")
    parser.add_argument("--out", required=True, help="folder for the records")
    parser.add_argument("--corner", type=corner_argument, action="append", required=True,
                        help="NAME=model_parameters.json of one corner, for its decimation nulls; give every corner")
    parser.add_argument("--jobs", type=int, default=4, help="model runs side by side")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        raise MeasurementError("--jobs must be at least 1")
    names = [name for name, _ in arguments.corner]
    if len(set(names)) != len(names):
        raise MeasurementError(f"a corner is given twice: {', '.join(names)}")
    parameters = read_parameters(arguments.parameters)
    corners = {name: read_parameters(path) for name, path in arguments.corner}
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    def model(name, changed=parameters):
        return Model(changed, folder / name)

    # Passband and the lobes between the nulls, every tone clear of DC and the Nyquist rate
    lobes = [5e6 * k + 2.5e6 for k in range(1, 40)]
    frequencies = PASSBAND + lobes
    nulls = [10e6 * k for k in range(1, 21)]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        gains = list(pool.map(lambda item: tone_gain_db(model(f"tone{item[0]}"), item[1]), enumerate(frequencies)))
        amplitude = 10 ** (gains[PASSBAND.index(1e6)] / 20) * AMP
        depths = list(pool.map(lambda item: null_depth_db(model(f"null{item[0]}"), item[1], amplitude),
                               enumerate(nulls)))

        # Null depth against the output resistance, with and without the CMFB refresh
        sweeps = []
        for refresh in (parameters.C_REFRESH, 0.0):
            changed = [replace(parameters, R_OUT=resistance, C_REFRESH=refresh) for resistance in RESISTANCES]
            sweeps.append(list(pool.map(lambda item: null_depth_db(model(f"rout{refresh > 0}{item[0]}", item[1]),
                                                                     40e6, amplitude), enumerate(changed))))

        # Decimation and first nulls at each corner
        nulls_by_corner = dict(zip(corners, pool.map(lambda name: corner_nulls(name, corners[name], folder),
                                                     corners)))

    dc_gain = Model(replace(parameters, F_HIGHPASS=0.0), folder / "dc").samples(dc=0.01, start=0.0, stop=1.2e-6)[1][-1] / 0.01
    write_csv(folder / "frequency_response.csv", ["frequency_hz", "gain_db", "sinc_db"],
              [(f, f"{g:.4f}", f"{sinc_db(f, dc_gain):.4f}") for f, g in zip(frequencies, gains)])
    write_csv(folder / "nulls.csv", ["frequency_hz", "depth_db"], [(f, f"{d:.3f}") for f, d in zip(nulls, depths)])
    capacitance = parameters.C_BANK
    write_csv(folder / "null_depth_rout.csv", ["rout_ohm", "depth_db", "depth_no_refresh_db", "formula_db"],
              [(r, f"{a:.3f}", f"{b:.3f}", f"{20 * math.log10(2 * math.pi * 40e6 * r * capacitance):.3f}")
               for r, a, b in zip(RESISTANCES, *sweeps)])

    write_csv(folder / "decimation_null.csv", ["corner", "figure", "value"],
              [(corner, figure, f"{value:.3f}") for corner, found in nulls_by_corner.items()
               for figure, value in found.items()])

    progress("passband " + ", ".join(f"{f / 1e6:g} MHz {g:.3f} dB" for f, g in zip(PASSBAND, gains)))
    progress("nulls " + ", ".join(f"{f / 1e6:g} MHz {d:.1f} dB" for f, d in zip(nulls, depths)))
    emit("dc_gain_db", 20 * math.log10(dc_gain))
    emit("gain_1m_db", gains[PASSBAND.index(1e6)])
    for frequency, depth in zip(nulls, depths):
        if frequency % 40e6 == 0:
            emit(f"null_{frequency / 1e6:.0f}m_db", depth)
    emit("null_40m_no_refresh_at_rout_db", float(np.interp(math.log(parameters.R_OUT), np.log(RESISTANCES), sweeps[1])))
    for corner, found in nulls_by_corner.items():
        emit(f"decimation_null_{corner}_db", found["decimation_null_any_phase_db"])


if __name__ == "__main__":
    run(main)
