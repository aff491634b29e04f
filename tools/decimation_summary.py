"""Summary of the decimation null runs."""

import argparse
import csv
import re
import sys
from pathlib import Path

from measure import MeasurementError, finite_number

BENCH = "decimation_null"
FIGURES = ("decimation_null_db", "decimation_null_any_phase_db", "decimation_residue_0_uv",
           "decimation_residue_90_uv", "null_depth_db", "null_depth_any_phase_db")
FIGURE = re.compile(r"^(\w+) = (.*?)\s*$")
STATUS = re.compile(r"^exit_status = (-?\d+)\s*$", re.MULTILINE)


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


def exit_status(path):
    """Exit status of one netlist's signoff sim, from the file that make writes beside its log."""
    found = STATUS.findall(read_text(path))
    if len(found) != 1:
        raise MeasurementError(f"{path} holds {len(found)} exit_status lines, not one")
    return int(found[0])


def read_figures(path):
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            name, text = match.groups()
            if name in figures:
                raise MeasurementError(f"{path} prints {name} twice")
            figures[name] = finite_number(text, f"{name} in {path}")
    return figures


def summary_rows(folder, netlists, corners):
    """(netlist, corner, figure, value) of every run, which must all have finished with every figure."""
    rows = []
    for netlist in netlists:
        status = exit_status(folder / f"{netlist}.status")
        if status != 0:
            raise MeasurementError(f"signoff sim on the {netlist} netlist exited with {status}; see {netlist}.log")
        for corner in corners:
            log = folder / netlist / "spec" / BENCH / corner / "command.log"
            figures = read_figures(log)
            missing = [name for name in FIGURES if name not in figures]
            if missing:
                raise MeasurementError(f"{log} prints no {', '.join(missing)}")
            rows += [(netlist, corner, name, figures[name]) for name in FIGURES]
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of the runs, one subfolder and status file a netlist")
    parser.add_argument("--netlists", nargs="+", required=True, help="netlist names, such as extracted schematic")
    parser.add_argument("--corners", nargs="+", required=True, help="corners of every netlist")
    parser.add_argument("--out", type=Path, required=True, help="summary CSV to write")
    arguments = parser.parse_args()

    # Remove the old summary first, so that a failed run leaves none behind
    arguments.out.unlink(missing_ok=True)
    try:
        rows = summary_rows(arguments.folder, arguments.netlists, arguments.corners)
    except MeasurementError as error:
        print(f"decimation_summary: failed: {error}", file=sys.stderr)
        return 1

    with open(arguments.out, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["netlist", "corner", "figure", "value"])
        writer.writerows((netlist, corner, name, f"{value:.6g}") for netlist, corner, name, value in rows)
    for netlist, corner, name, value in rows:
        print(f"decimation_summary: {netlist} {corner} {name} = {value:.6g}")
    print(f"decimation_summary: wrote {len(rows)} figures to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
