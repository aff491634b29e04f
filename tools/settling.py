"""Window-end samples of a settling loop."""

import argparse
import math

import numpy as np

from measure import MeasurementError, run_folder
from waveform import falling_crossings, read_transient

WINDOW = 25e-9
WINDOW_TOLERANCE = 0.02


def phase_edges(time, phase):
    """Times at which the sequencer's cmfb_1 phase crosses half its high level, either way."""
    level = 0.5 * np.max(phase)
    above = phase >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (phase[index] - level) / (phase[index] - phase[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def integrate_edges(time, phase, after=None):
    """Times of the integrate edges, on every one of which cmfb_1 changes."""
    edges = phase_edges(time, phase)

    # Drop the edge of the first instant, where the phase leaves its operating-point level
    edges = edges[edges > (time[0] + WINDOW / 2 if after is None else after)]
    if edges.size < 2:
        raise MeasurementError(f"cmfb_1 changes {edges.size} times; the loop never ran")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - WINDOW) > WINDOW_TOLERANCE * WINDOW):
        raise MeasurementError(f"integrate edges are {spacing.min() * 1e9:.4g} to {spacing.max() * 1e9:.4g} ns apart, "
                               f"not {WINDOW * 1e9:g} ns")
    return edges


def geometric_fit(values, minimum, bounded=True):
    """Ratio, asymptote and rms misfit of values[k + 1] = ratio * values[k] + offset."""
    if values.size < minimum:
        raise MeasurementError(f"{values.size} windows to fit, {minimum} are needed")
    before, after = values[:-1], values[1:]
    matrix = np.column_stack([before, np.ones_like(before)])
    (ratio, offset), *_ = np.linalg.lstsq(matrix, after, rcond=None)
    if bounded and not -1 < ratio < 1:
        raise MeasurementError(f"the samples grow by {ratio:.4g} a window")
    misfit = float(np.sqrt(np.mean((after - ratio * before - offset) ** 2)))
    settled = offset / (1 - ratio) if ratio != 1 else math.inf
    return float(ratio), float(settled), misfit


def first_falling(time, values, level, start, stop):
    """First time in (start, stop) at which values fall through level, or None."""
    crossings = falling_crossings(time, values, level)
    crossings = crossings[(crossings > start) & (crossings < stop)]
    return float(crossings[0]) if crossings.size else None


def windowed_record(description, record, columns):
    """Read time before each integrate edge (--lead), and the record's time and columns."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--lead", type=float, required=True, help="read time before each integrate edge, s")
    arguments = parser.parse_args()
    if not 0 < arguments.lead < WINDOW / 2:
        raise MeasurementError("--lead must lie inside the first half of a window")
    time, values = read_transient(run_folder() / record, columns)
    return arguments.lead, time, values
