#!/usr/bin/env python3
"""Interleave spur of the routed sequencer's output skew, through the real-number model."""

import argparse
import csv
from dataclasses import replace
from pathlib import Path

import numpy as np

from adc_samples import interleave_spur_dbc
from measure import MeasurementError, emit, progress, run
from model_records import read_parameters
from model_run import Model, after

AMP = 0.02
FREQUENCY = 1e6
START = 0.54e-6
STOP = 2.47e-6
CLOCK = 6.25e-9
CORNERS = ("slow", "fast")
OUTPUTS = [f"integrate[{bit}]" for bit in range(8)] + ["cmfb_1", "cmfb_2"]
# Room for negative overlaps, a gap where a window closes before the next one opens
LEAD = 1e-9


def read_arrivals(path):
    """Rise and fall arrival of each output at each corner (s)."""
    arrivals = {}
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}; run make sequencer-flow-report") from None
    for number, row in enumerate(rows, start=2):
        try:
            key = (row["corner"], row["output"])
            value = (float(row["rise_ns"]) * 1e-9, float(row["fall_ns"]) * 1e-9)
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"{path}, line {number} is not understood") from None
        if key in arrivals:
            raise MeasurementError(f"{path} gives {key[1]} at {key[0]} twice")
        if not all(np.isfinite(value)):
            raise MeasurementError(f"{path}, line {number} is not finite")
        arrivals[key] = value
    missing = [f"{output} at {corner}" for corner in CORNERS for output in OUTPUTS if (corner, output) not in arrivals]
    if missing:
        raise MeasurementError(f"{path} has no arrival for {', '.join(missing)}")
    return arrivals


def boundary_shifts(arrivals, corner):
    """Change of each boundary's overlap if the windows followed the integrate outputs (s).

    Boundary k closes window k and opens window k + 1, so its overlap grows by the fall of
    integrate[k] less the rise of integrate[k + 1].
    """
    return [arrivals[(corner, f"integrate[{bank}]")][1] - arrivals[(corner, f"integrate[{(bank + 1) % 8}]")][0]
            for bank in range(8)]


def spur_dbc(parameters, folder):
    times, values = after(*Model(parameters, folder).samples(AMP, FREQUENCY, stop=STOP), START)
    return interleave_spur_dbc(times, values, FREQUENCY)


def select_margin(arrivals, corner):
    """Least time between a select edge and the nearest edge of its window's phase (s).

    A select changes two clocks before its window opens and two clocks after the next window
    opens, so an output that arrives late or a phase that arrives early eats into two clocks.
    """
    latest = max(max(arrivals[(corner, f"integrate[{bank}]")]) for bank in range(8))
    return 2 * CLOCK - latest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--arrivals", required=True, help="integrate_arrivals.csv of the flow bench")
    parser.add_argument("--slow", required=True, help="model_parameters.json at the slow corner (ss_cold)")
    parser.add_argument("--fast", required=True, help="model_parameters.json at the fast corner (ff_hot)")
    parser.add_argument("--out", required=True, help="folder for the model runs")
    arguments = parser.parse_args()
    arrivals = read_arrivals(arguments.arrivals)
    folder = Path(arguments.out)

    for corner in CORNERS:
        parameters = read_parameters(getattr(arguments, corner))

        # Windows timed straight from the routed integrate outputs, each edge on its own output
        shifts = boundary_shifts(arrivals, corner)
        inner = np.mean([shift for bank, shift in enumerate(shifts) if bank not in (3, 7)])
        direct = replace(parameters, T_SWITCH=LEAD, OVERLAP=parameters.OVERLAP + inner,
                         OVERLAP_AB=parameters.OVERLAP_AB + shifts[3], OVERLAP_BA=parameters.OVERLAP_BA + shifts[7])
        least = min(parameters.OVERLAP + min(shifts), direct.OVERLAP_AB, direct.OVERLAP_BA)
        progress(f"{corner}: group boundary overlaps {direct.OVERLAP_AB * 1e12:.1f} and {direct.OVERLAP_BA * 1e12:.1f} ps "
                 f"if the windows followed the sequencer, least overlap {least * 1e12:.1f} ps")
        emit(f"{corner}_direct_difference_ps", (direct.OVERLAP_AB - direct.OVERLAP_BA) * 1e12)
        emit(f"{corner}_direct_least_overlap_ps", least * 1e12)
        emit(f"{corner}_direct_spur_dbc", spur_dbc(direct, folder / f"{corner}_direct"))

        # As built: every edge follows cmfb_1, so both group boundaries are its rising edge, and
        # its later or earlier fall only moves the boundaries that end an even window
        rise, fall = arrivals[(corner, "cmfb_1")]
        built = replace(parameters, T_SWITCH=LEAD, EVEN_END=fall - rise)
        emit(f"{corner}_built_even_end_ps", (fall - rise) * 1e12)
        emit(f"{corner}_built_difference_ps", (built.OVERLAP_AB - built.OVERLAP_BA) * 1e12)
        try:
            emit(f"{corner}_built_spur_dbc", spur_dbc(built, folder / f"{corner}_built"))
        except MeasurementError as error:
            if "cannot take the ratio of 0" not in str(error):
                raise
            progress(f"{corner}: the two group boundaries are identical, so the model gives no spur at all")
        emit(f"{corner}_select_margin_ns", select_margin(arrivals, corner) * 1e9)


if __name__ == "__main__":
    run(main)
