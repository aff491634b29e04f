"""Largest noise contributions of a .noise summary."""

import argparse
import math
import re

from measure import MeasurementError, emit, progress, run, run_folder

SPECTRA = ("frequency", "inoise_spectrum", "onoise_spectrum")
NAME = re.compile(r"^[\w.\-\[\]#]+$")

# Contributions are root-sum-square voltages, so their squares must add up to the total
SUM_TOLERANCE = 1e-3


def read_summary(path):
    """Vectors of an ngspice 'print all' of a one-point noise plot."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        name = name.strip()
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not equals or not NAME.match(name) or not math.isfinite(number_value):
            raise MeasurementError(f"{path.name} line {number} is not 'name = number': {line.strip()[:80]}")
        if name in values:
            raise MeasurementError(f"{path.name} line {number} repeats {name}")
        values[name] = number_value

    missing = [name for name in SPECTRA if name not in values]
    if missing:
        raise MeasurementError(f"{path.name} has no {', '.join(missing)}")
    return values


def contributions(values):
    """Output noise of each element, split into flicker and the rest, in V/rtHz."""
    names = [name for name in values if name.startswith("onoise") and name != "onoise_spectrum"]
    if not names:
        raise MeasurementError("the summary holds no device contributions; was .noise run with pts_per_summ?")

    # An element's sources are its own name plus '.SOURCE' (MOSFETs) or '_SOURCE' (resistors)
    known = set(names)
    totals = {}
    for name in names:
        parents = [name[:index] for index, character in enumerate(name) if character in "._" and name[:index] in known]
        parent = parents[-1] if parents else None
        if parent is None:
            totals.setdefault(name, {"total": values[name], "flicker": 0.0, "sources": 0.0})
        else:
            entry = totals.setdefault(parent, {"total": values[parent], "flicker": 0.0, "sources": 0.0})
            entry["sources"] += values[name] ** 2
            if name.endswith("1overf"):
                entry["flicker"] += values[name] ** 2

    for name, entry in totals.items():
        if entry["total"] < 0:
            raise MeasurementError(f"{name} is negative ({entry['total']:.4g})")
        if entry["sources"] and abs(entry["sources"] - entry["total"] ** 2) > SUM_TOLERANCE * entry["total"] ** 2:
            raise MeasurementError(f"the sources of {name} do not add up to its total")
    return totals


def instance(element):
    """Designer's instance of an element, such as xcore.xgm.xin_p for m.xcore.xgm.xin_p.msky130_fd_pr__nfet_01v8.

    Every noisy device of the design is a kit subcircuit, so the innermost name is the kit's own
    element and is dropped; a top-level element such as rinp keeps its name.
    """
    name = element.split("onoise", 1)[1].lstrip("._")
    parts = name.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--freq", type=float, required=True, help="frequency of the noise point, Hz")
    parser.add_argument("--top", type=int, default=10, help="contributions to print")
    parser.add_argument("--summary", default="noise_contributions.txt", help="file written by the deck")
    arguments = parser.parse_args()
    if not arguments.freq > 0 or arguments.top < 1:
        raise MeasurementError("--freq and --top must be positive")

    values = read_summary(run_folder() / arguments.summary)
    if abs(values["frequency"] / arguments.freq - 1) > 1e-6:
        raise MeasurementError(f"the summary is at {values['frequency']:g} Hz, not {arguments.freq:g} Hz")
    if not (values["inoise_spectrum"] > 0 and values["onoise_spectrum"] > 0):
        raise MeasurementError("the input and output noise spectra must be positive")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]

    # Check the total before ranking, so that a misread element cannot slip through
    totals = contributions(values)
    power = sum(entry["total"] ** 2 for entry in totals.values())
    if abs(power - values["onoise_spectrum"] ** 2) > SUM_TOLERANCE * values["onoise_spectrum"] ** 2:
        raise MeasurementError(f"the contributions add up to {math.sqrt(power):.4g} V/rtHz, "
                               f"the output noise is {values['onoise_spectrum']:.4g} V/rtHz")

    # Group elements by instance, in power
    devices = {}
    for element, entry in totals.items():
        device = devices.setdefault(instance(element), {"total": 0.0, "flicker": 0.0})
        device["total"] += entry["total"] ** 2
        device["flicker"] += entry["flicker"]
    ranked = sorted(devices.items(), key=lambda item: (-item[1]["total"], item[0]))[:arguments.top]

    progress(f"input-referred noise {values['inoise_spectrum'] * 1e9:.4g} nV/rtHz at {values['frequency']:g} Hz, "
             f"gain to the output {gain:.4g}")
    progress(f"{'device':<28} {'nV/rtHz':>8} {'flicker':>8} {'share':>6}")
    for device, entry in ranked:
        total = math.sqrt(entry["total"]) / gain * 1e9
        flicker = math.sqrt(entry["flicker"]) / gain * 1e9
        share = 100 * entry["total"] / power
        progress(f"{device:<28} {total:8.3f} {flicker:8.3f} {share:5.1f}%")
    for device, entry in ranked:
        emit(f"vn_{re.sub(r'[^0-9A-Za-z]+', '_', device)}_nv", math.sqrt(entry["total"]) / gain * 1e9)


if __name__ == "__main__":
    run(main)
