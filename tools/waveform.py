"""Reading and timing of ngspice wrdata files."""

import math

import numpy as np

from measure import MeasurementError


def read_table(path, columns):
    """Header names and a float array of at least `columns` columns from a wrdata file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = lines[0].split()
    if len(names) < columns:
        raise MeasurementError(f"{path} has {len(names)} columns, {columns} are needed")
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds {len(lines) - 1} rows of data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasurementError(f"{path} line {number} has {len(words)} fields, the header has {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not numeric: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    return names, np.array(rows)


def read_transient(path, columns):
    """Time and the following columns of a transient record, checked for a monotonic time axis."""
    names, data = read_table(path, columns)
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError(f"{path}: the time column does not increase")
    return time, [data[:, index] for index in range(1, columns)]


def falling_crossings(time, values, threshold=None):
    """Interpolated times at which `values` falls through `threshold` (half its maximum by default)."""
    return _crossings(time, values, threshold, falling=True)


def rising_crossings(time, values, threshold=None):
    """Interpolated times at which `values` rises through `threshold` (half its maximum by default)."""
    return _crossings(time, values, threshold, falling=False)


def _crossings(time, values, threshold, falling):
    if threshold is None:
        threshold = 0.5 * np.max(values)
    above = values >= threshold
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    start, end = values[index], values[index + 1]
    fraction = (start - threshold) / (start - end)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, values, instants):
    """Linear interpolation of `values` at `instants`, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("an instant lies outside the record")
    return np.interp(instants, time, values)


def held_samples(time, values, gate, delay, start=None, threshold=None):
    """Sample times (falling gate crossings after `start`) and `values` read `delay` later."""
    crossings = falling_crossings(time, gate, threshold)
    if start is not None:
        crossings = crossings[crossings >= start]
    crossings = crossings[crossings + delay <= time[-1]]
    return crossings, value_at(time, values, crossings + delay)
