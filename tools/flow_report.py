"""Routed sequencer: slacks, routing violations and the arrivals of the window phases."""

import argparse
import csv
import os
import re
import subprocess
from pathlib import Path

from measure import MeasurementError, emit, finite_number, progress, run

CORNERS = ("slow", "fast")
OUTPUTS = [f"integrate[{bit}]" for bit in range(8)] + ["cmfb_1", "cmfb_2"]
EDGES = ("rise", "fall")
TOOLS = Path(__file__).resolve().parent
STAGE = Path("sky130hd/sequencer/base")

# OpenSTA gives 1e30 for a check that no path reaches
NO_PATH_NS = 1e6


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the {what} {path}: {error.strerror}; run make sequencer-flow") from None


def liberty_files(config):
    """The Liberty file of each corner, as the flow's configuration sets it."""
    text = read_text(config, "flow configuration")
    assignments = {}
    for line in text.splitlines():
        match = re.match(r"^(?:export\s+)?(\w+)\s*:?=\s*(.*?)\s*$", line)
        if match:
            assignments[match[1]] = match[2]

    # Expand $(NAME) from the configuration, then from the environment
    def expand(name, depth=0):
        if name in assignments and depth < 10:
            return re.sub(r"\$\((\w+)\)", lambda reference: expand(reference[1], depth + 1), assignments[name])
        if name in os.environ:
            return os.environ[name]
        raise MeasurementError(f"{config}: $({name}) cannot be expanded")

    found = {}
    for corner in CORNERS:
        name = f"{corner.upper()}_LIB_FILES"
        if name not in assignments:
            raise MeasurementError(f"{config} sets no {name}")
        files = expand(name).split()
        if len(files) != 1:
            raise MeasurementError(f"{config}: {name} must name exactly one Liberty file, not {len(files)}")
        found[corner] = files[0]
    return found


def read_corner(text, corner):
    """Slacks, antenna count and arrivals from the report of one corner."""
    figures = {}
    arrivals = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        where = f"{corner} report, line {line_number}"
        if words[0] == "corner" and len(words) == 2:
            figures["corner"] = words[1]
        elif words[0] in ("setup_slack_ns", "hold_slack_ns", "antenna_violations") and len(words) == 2:
            figures[words[0]] = finite_number(words[1], f"{words[0]} ({where})")
        elif words[0] == "arrival" and len(words) == 4 and words[1] in OUTPUTS and words[2] in EDGES:
            arrivals[(words[1], words[2])] = finite_number(words[3], f"arrival ({where})")
        else:
            raise MeasurementError(f"{where} is not understood: {line!r}")

    if figures.get("corner") != corner:
        raise MeasurementError(f"the {corner} report is for the corner {figures.get('corner')!r}")
    for name in ("setup_slack_ns", "hold_slack_ns", "antenna_violations"):
        if name not in figures:
            raise MeasurementError(f"the {corner} report has no {name}")
        if abs(figures[name]) >= NO_PATH_NS:
            raise MeasurementError(f"the {corner} report has no path for {name}")
    if not (figures["antenna_violations"].is_integer() and figures["antenna_violations"] >= 0):
        raise MeasurementError(f"the {corner} report gives {figures['antenna_violations']} antenna violations")
    missing = [f"{output} {edge}" for output in OUTPUTS for edge in EDGES if (output, edge) not in arrivals]
    if missing:
        raise MeasurementError(f"the {corner} report has no arrival for {', '.join(missing)}")
    figures["arrivals"] = arrivals
    return figures


def count_route_violations(text):
    """Violations in the detailed router's final report, which is empty when there are none."""
    count = 0
    bounded = 0
    for line_number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("violation type:"):
            count += 1
        elif line[:1].isspace() and line.strip():
            bounded += line.strip().startswith("bbox")
        elif line.strip():
            raise MeasurementError(f"route report, line {line_number} is not understood: {line!r}")
    if bounded != count:
        raise MeasurementError(f"route report lists {count} violations but {bounded} boxes")
    return count


def summarise(reports, route_violations):
    """Worst setup and hold slack over the corners, and the violations of the layout."""
    antennas = max(int(report["antenna_violations"]) for report in reports.values())
    return {
        "setup_slack_ns": min(report["setup_slack_ns"] for report in reports.values()),
        "hold_slack_ns": min(report["hold_slack_ns"] for report in reports.values()),
        "route_violations": route_violations + antennas,
    }


def write_arrivals(path, reports):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "output", "rise_ns", "fall_ns"])
        for corner, report in reports.items():
            for output in OUTPUTS:
                rise, fall = (report["arrivals"][(output, edge)] for edge in EDGES)
                writer.writerow([corner, output, f"{rise:.4f}", f"{fall:.4f}"])
                progress(f"{corner} {output}: rise {rise:.4f} ns, fall {fall:.4f} ns")


def time_corner(work, results, corner, liberty, sdc):
    """Run one OpenROAD session with only this corner's Liberty loaded."""
    report = work / f"timing_{corner}.rpt"
    log = work / f"timing_{corner}.log"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_LIBERTY=liberty, FLOW_SDC=str(sdc), FLOW_CORNER=corner, FLOW_REPORT=str(report))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(TOOLS / "flow_report.tcl")]
    progress(f"timing the {corner} corner ({Path(liberty).name}), log in {log}")
    try:
        with open(log, "w") as output:
            finished = subprocess.run(command, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                      timeout=600, check=False)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"OpenROAD did not finish the {corner} corner: {error}") from None
    if finished.returncode != 0:
        raise MeasurementError(f"OpenROAD stopped with status {finished.returncode} at the {corner} corner; see {log}")
    return read_corner(read_text(report, f"{corner} timing report"), corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME, such as build/flow/sequencer")
    parser.add_argument("--config", type=Path, default=Path("flow/sequencer/config.mk"))
    parser.add_argument("--sdc", type=Path, default=Path("flow/sequencer/constraint.sdc"))
    arguments = parser.parse_args()

    # Check the flow's outputs before any timing
    work = arguments.work.resolve()
    results = work / "results" / STAGE
    drc_report = work / "reports" / STAGE / "5_route_drc.rpt"
    for path in (results / "6_final.odb", results / "6_final.spef", drc_report, arguments.sdc):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing; run make sequencer-flow")
    libraries = liberty_files(arguments.config)
    for liberty in libraries.values():
        if not Path(liberty).is_file():
            raise MeasurementError(f"the Liberty file {liberty} is missing")
    route_violations = count_route_violations(read_text(drc_report, "detailed route report"))
    progress(f"detailed route violations: {route_violations}")

    # Time each corner in a session of its own
    reports = {}
    for corner in CORNERS:
        reports[corner] = time_corner(work, results, corner, libraries[corner], arguments.sdc.resolve())
        progress(f"{corner}: setup slack {reports[corner]['setup_slack_ns']:.4f} ns, "
                 f"hold slack {reports[corner]['hold_slack_ns']:.4f} ns, "
                 f"antenna violations {reports[corner]['antenna_violations']:.0f}")

    # Write the arrivals, then the figures
    write_arrivals(work / "integrate_arrivals.csv", reports)
    for name, value in summarise(reports, route_violations).items():
        emit(name, value)


if __name__ == "__main__":
    run(main)
