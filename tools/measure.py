"""Measurement script plumbing."""

import math
import os
import sys
from pathlib import Path


class MeasurementError(Exception):
    pass


def progress(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr, flush=True)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasurementError(f"run folder {path} does not exist")
    return path


def finite_number(text, what):
    """A finite float from text, or a MeasurementError naming what it was."""
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite: {text!r}")
    return value


def emit(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def decibels(numerator, denominator, what):
    # A zero on either side is a failed measurement, never an infinite figure
    if not (numerator > 0 and denominator > 0):
        raise MeasurementError(f"{what}: cannot take the ratio of {numerator:.6g} and {denominator:.6g}")
    return 20 * math.log10(numerator / denominator)


def run(main):
    try:
        main()
    except MeasurementError as error:
        progress(f"failed: {error}")
        sys.exit(1)
