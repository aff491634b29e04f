#!/usr/bin/env python3
"""Datasheet of aitsinc from its sign-off runs and the model records."""

import argparse
import csv
import json
import math
import os
import re
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from measure import MeasurementError, finite_number, progress, run

# One integrate window; the four summed windows give |sinc(4 f T)|
WINDOW = 25e-9

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
SAMPLE = re.compile(r"\bsample (\d+)\b")
EXTRACTED_CORE = re.compile(r"^\*\s*core, extracted\b")
RELEASE_LINE = re.compile(r"ramp ends at ([-+.\deE]+) ns, rst_n released at ([-+.\deE]+) ns")

PORTS = [
    ("vdd, vss", "supply", "one supply for the analog blocks and the logic"),
    ("inp, inm", "input",
     "baseband input from the mixer, AC-coupled on chip; the testbench drives each through 100 ohms"),
    ("iref", "input", "10 uA reference current into the IP"),
    ("vcm", "input",
     "0.8 V output common-mode reference, supplied by the ADC; the testbench drives it through 100 ohms"),
    ("clk", "input", "160 MHz clock, CMOS levels"),
    ("rst_n", "input", "active-low reset"),
    ("outp, outm", "output", "held samples at 10 MS/s into the ADC's sampling capacitors"),
    ("adc_sample, adc_clear", "output",
     "the ADC's sampling and clearing phases; the sample is taken at the falling edge of adc_sample"),
]

CHAIN_FIGURES = ["gain_db", "null_depth_any_phase_db"]

# Decimation nulls: the figures of make decimation-null and the model records, and their names here
NULL_FIGURES = [
    ("decimation_null_any_phase_db", "10 MHz, worst phase"),
    ("decimation_null_db", "10 MHz, worse of two phases"),
    ("null_depth_any_phase_db", "40 MHz, worst phase"),
    ("null_depth_db", "40 MHz, worse of two phases"),
]
NULL_NETLISTS = ["extracted", "schematic"]
NULL_CORNERS = ["tt", "ss_cold"]


@dataclass
class Limit:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: list | None
    samples: int | None
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        """Distance inside the nearer bound, negative when the value misses."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        text = " and ".join(parts)
        if self.corners:
            text += f" ({', '.join(self.corners)})"
        return text + (", stretch" if self.stretch else "")


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]

    @property
    def sample(self):
        match = SAMPLE.search(self.where)
        return int(match.group(1)) if match else None

    @property
    def folder(self):
        return self.where.replace(" ", "_")


@dataclass
class Summary:
    limit: Limit
    values: list
    least: Value | None = None
    typical: Value | None = None
    greatest: Value | None = None
    worst: Value | None = None
    status: str = "not measured"
    unmeasured: list = field(default_factory=list)
    view: str = ""


@dataclass
class SignoffRun:
    """One sign-off run folder and the limits that it judged."""
    name: str
    folder: Path
    limits_path: Path
    text: str
    corners: dict = field(default_factory=dict)
    summaries: list = field(default_factory=list)
    verdict: str = ""
    inputs: dict = field(default_factory=dict)
    chain: dict = field(default_factory=dict)
    release: tuple | None = None


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {what} {path}: {error.strerror}") from None


def read_toml(path, what):
    try:
        return tomllib.loads(read_text(path, what))
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path} is not valid TOML: {error}") from None


def read_limits(path):
    """Corners and rows of a limits file."""
    data = read_toml(path, "the limits file")
    corners = {}
    for number, corner in enumerate(data.get("corner", []), start=1):
        if not all(isinstance(corner.get(key), (int, float)) for key in ("vdd", "temp")) or not corner.get("name"):
            raise MeasurementError(f"{path}: corner {number} needs a name, vdd and temp")
        corners[corner["name"]] = corner
    limits = read_rows(data, path)
    if not corners:
        raise MeasurementError(f"{path} holds no [[corner]] tables")
    return corners, limits


def read_project_rows(path):
    """The rows that a configuration adds to its included limits, or none where it adds none."""
    return read_rows(read_toml(path, "the configuration"), path, required=False)


def read_rows(data, path, required=True):
    limits, names = [], set()
    for number, row in enumerate(data.get("spec", []), start=1):
        name = row.get("name")
        if not name or "figure" not in row or ("min" not in row and "max" not in row):
            raise MeasurementError(f"{path}: spec {number} needs a name, a figure and min or max")
        if any(not isinstance(row.get(key, 0), (int, float)) for key in ("min", "max")):
            raise MeasurementError(f"{path}: the bounds of row {name} are not numbers")
        if name in names:
            raise MeasurementError(f"{path}: row {name} is given twice")
        names.add(name)
        limits.append(Limit(name=name, figure=row["figure"], about=row.get("about", ""), unit=row.get("unit", ""),
                            minimum=row.get("min"), maximum=row.get("max"), corners=row.get("corners"),
                            samples=row.get("samples"), stretch=bool(row.get("stretch", False))))
    if required and not limits:
        raise MeasurementError(f"{path} holds no [[spec]] rows")
    return limits


def read_values(path):
    """Values of values.csv, keyed by row."""
    text = read_text(path, "the sign-off values")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or header[:4] != ["row", "where", "value", "unit"]:
        raise MeasurementError(f"{path} does not begin with the columns row,where,value,unit")
    values = {}
    for number, line in enumerate(reader, start=2):
        if not line:
            continue
        if len(line) < 4:
            raise MeasurementError(f"{path} line {number} has {len(line)} columns: {','.join(line)[:80]}")
        try:
            value = float(line[2])
        except ValueError:
            raise MeasurementError(f"{path} line {number}: value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path} line {number}: value {line[2]} is not finite")
        if not line[1].strip():
            raise MeasurementError(f"{path} line {number} names no corner")
        netlist = line[4] if len(line) > 4 else ""
        values.setdefault(line[0], []).append(Value(line[1].strip(), value, line[3], netlist))
    if not values:
        raise MeasurementError(f"{path} holds no figures")
    return values


def read_report(path):
    try:
        report = json.loads(read_text(path, "the sign-off report"))
    except ValueError as error:
        raise MeasurementError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise MeasurementError(f"{path} has no verdict")
    return report


def read_table_statuses(path):
    """Status of each row of spec/table.md, keyed by the row's about text."""
    statuses = {}
    lines = [line for line in read_text(path, "the sign-off table").splitlines() if line.startswith("|")]
    if len(lines) < 2 or "Status" not in lines[0]:
        raise MeasurementError(f"{path} is not a sign-off table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasurementError(f"{path}: cannot read the line {line[:80]}")
        statuses[cells[header.index("Row")]] = cells[header.index("Status")]
    return statuses


def summarise(limit, values, corners=None):
    """Least, typical, greatest and worst value of a row, and whether it was met."""
    kept = [value for value in values if not limit.corners or value.corner in limit.corners]
    summary = Summary(limit, kept)
    if not kept:
        return summary
    for value in kept:
        if limit.unit and value.unit and value.unit != limit.unit:
            raise MeasurementError(f"row {limit.name} at {value.where}: unit {value.unit}, "
                                   f"but {limit.unit} in the limits")

    summary.least = min(kept, key=lambda value: value.value)
    summary.greatest = max(kept, key=lambda value: value.value)
    summary.worst = min(kept, key=lambda value: limit.margin(value.value))
    typical = [value for value in kept if value.where == "tt"]
    summary.typical = typical[0] if len(typical) == 1 else None
    if all(limit.margin(value.value) >= 0 for value in kept):
        summary.status = "met"
    else:
        summary.status = "stretch missed" if limit.stretch else "missed"

    # Corners or samples that the row wants and the run did not give
    wanted = limit.corners or list(corners or [])
    measured = {value.corner for value in kept}
    if limit.samples:
        for corner in wanted or ["tt"]:
            count = sum(1 for value in kept if value.corner == corner and value.sample is not None)
            if count < limit.samples:
                summary.unmeasured.append(f"{corner}: {count} of {limit.samples} samples")
    else:
        summary.unmeasured = [corner for corner in wanted if corner not in measured]
    return summary


def netlist_kind(path):
    """'extracted' when a cells.spice holds the core as extracted by the project, else 'schematic'."""
    with open(path, errors="replace") as stream:
        for line in stream:
            if EXTRACTED_CORE.match(line):
                return "extracted"
    return "schematic"


def view_of(summary, folder):
    """Which view of the design made the row's figures."""
    bench = summary.limit.bench
    if bench == "sequencer":
        return "logic"
    if bench == "flow":
        return "flow"

    # The first lines of cells.spice name the core's netlist; the values' column stands in without it
    kinds = set()
    for value in summary.values:
        path = folder / "spec" / bench / value.folder / "cells.spice"
        if path.is_file():
            kinds.add(netlist_kind(path))
        elif value.netlist in ("layout", "schematic"):
            kinds.add("extracted" if value.netlist == "layout" else "schematic")
    names = {"extracted": "extracted core", "schematic": "schematic"}
    view = " and ".join(names[kind] for kind in sorted(kinds))
    if bench == "model":
        return f"model against the {view}" if view else "model"
    return view


def read_figures(path):
    figures = {}
    for number, line in enumerate(read_text(path, "the log").splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path} line {number}: {line.strip()[:80]} is not a number") from None
    return figures


def read_chain(folder, corners):
    """Chain figures printed at each corner, from the command or post log."""
    chain = {}
    for corner in corners:
        figures = {}
        for name in ("command.log", "post.log"):
            path = folder / "spec" / "chain" / corner / name
            if path.is_file():
                figures.update(read_figures(path))
        if figures:
            chain[corner] = {name: figures[name] for name in CHAIN_FIGURES if name in figures}
    return chain


def read_release(folder):
    """End of the supply ramp and release of rst_n in the typical startup run (ns), if it logged them."""
    path = folder / "spec" / "startup" / "tt" / "command.log"
    if not path.is_file():
        return None
    for line in read_text(path, "the startup log").splitlines():
        match = RELEASE_LINE.search(line)
        if match:
            try:
                return float(match.group(1)), float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: cannot read the times in {line.strip()[:80]}") from None
    return None


def load_run(folder, limits_path, text, project_path=None):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"sign-off run folder {folder} does not exist")
    report = read_report(folder / "report.json")
    result = SignoffRun(str(report.get("name") or folder.name), folder, Path(limits_path), text)
    result.corners, limits = read_limits(limits_path)
    if project_path:
        own = read_project_rows(project_path)
        twice = sorted({limit.name for limit in limits} & {limit.name for limit in own})
        if twice:
            raise MeasurementError(f"{project_path} gives rows of {limits_path} again: {', '.join(twice)}")
        limits += own
    values = read_values(folder / "spec" / "values.csv")
    result.verdict = str(report["verdict"])
    result.inputs = report.get("inputs") or {}

    known = {limit.name for limit in limits}
    strangers = sorted(set(values) - known)
    if strangers:
        raise MeasurementError(f"{folder}/spec/values.csv has rows that {limits_path} does not hold: "
                               f"{', '.join(strangers)}")
    result.summaries = [summarise(limit, values.get(limit.name, []), result.corners) for limit in limits]
    if all(summary.status == "not measured" for summary in result.summaries):
        raise MeasurementError(f"{folder} measured no row of {limits_path}")
    for summary in result.summaries:
        summary.view = view_of(summary, folder)

    # The sign-off table must agree with the statuses found here
    statuses = read_table_statuses(folder / "spec" / "table.md")
    for summary in result.summaries:
        theirs = statuses.get(summary.limit.about) if summary.limit.about else None
        if theirs is None:
            continue
        mine = summary.status.removeprefix("stretch ")
        if not theirs.startswith(mine):
            raise MeasurementError(f"row {summary.limit.name}: {summary.status} here, "
                                   f"but '{theirs}' in {folder}/spec/table.md")

    result.chain = read_chain(folder, result.corners)
    result.release = read_release(folder)
    progress(f"{folder}: {sum(summary.status != 'not measured' for summary in result.summaries)} of "
             f"{len(result.summaries)} rows measured, verdict {result.verdict}")
    return result


def read_table(path, columns):
    """Columns of a record CSV as floats."""
    text = read_text(path, "the model record")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
        raise MeasurementError(f"{path} needs the columns {','.join(columns)}")
    table = {column: [] for column in columns}
    for number, line in enumerate(reader, start=2):
        for column in columns:
            try:
                table[column].append(float(line[column]))
            except (TypeError, ValueError):
                raise MeasurementError(f"{path} line {number}: {column} {line[column]!r} is not a number") from None
    if not table[columns[0]]:
        raise MeasurementError(f"{path} holds no records")
    return table


def read_keyed(path, keys, what):
    """Values of a CSV whose last column is the value and whose other columns name it."""
    lines = read_text(path, what).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != [*keys, "value"]:
        raise MeasurementError(f"{path} does not begin with the columns {','.join([*keys, 'value'])}")
    values = {}
    for number, line in enumerate(reader, start=2):
        if not line:
            continue
        if len(line) != len(keys) + 1:
            raise MeasurementError(f"{path} line {number} has {len(line)} columns: {','.join(line)[:80]}")
        key = tuple(cell.strip() for cell in line[:-1])
        if key in values:
            raise MeasurementError(f"{path} line {number}: {','.join(key)} is given twice")
        values[key] = finite_number(line[-1].strip(), f"{path} line {number}: {','.join(key)}")
    if not values:
        raise MeasurementError(f"{path} holds no figures")
    return values


def load_decimation_null(path, records):
    """Decimation and first nulls of the transistors beside the model's, by figure and corner."""
    transistors = read_keyed(path, ["netlist", "corner", "figure"], "the decimation null summary")
    strangers = sorted({netlist for netlist, _, _ in transistors} - set(NULL_NETLISTS))
    if strangers:
        raise MeasurementError(f"{path} names netlists other than {' and '.join(NULL_NETLISTS)}: {', '.join(strangers)}")
    corners = NULL_CORNERS + [corner for corner in dict.fromkeys(corner for _, corner, _ in transistors)
                              if corner not in NULL_CORNERS]

    # Every figure of both netlists and the model must be there at every corner
    model = records["decimation_null"]
    missing = [f"{netlist} {corner} {figure}" for corner in corners for figure, _ in NULL_FIGURES
               for netlist in NULL_NETLISTS if (netlist, corner, figure) not in transistors]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    missing = [f"{corner} {figure}" for corner in corners for figure, _ in NULL_FIGURES if (corner, figure) not in model]
    if missing:
        raise MeasurementError(f"{records['folder']}/decimation_null.csv lacks {', '.join(missing)}")
    rows = [(text, corner, *(transistors[netlist, corner, figure] for netlist in NULL_NETLISTS), model[corner, figure])
            for figure, text in NULL_FIGURES for corner in corners]
    progress(f"{path}: {len(rows)} null figures at {', '.join(corners)}, beside the model's")
    return {"path": path, "rows": rows}


def load_records(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"model record folder {folder} does not exist")

    # make model-records writes the tables into records/ below the model bench's own run folder
    if not (folder / "frequency_response.csv").exists() and (folder / "records" / "frequency_response.csv").exists():
        folder = folder / "records"
    records = {
        "response": read_table(folder / "frequency_response.csv", ["frequency_hz", "gain_db", "sinc_db"]),
        "nulls": read_table(folder / "nulls.csv", ["frequency_hz", "depth_db"]),
        "rout": read_table(folder / "null_depth_rout.csv", ["rout_ohm", "depth_db", "depth_no_refresh_db", "formula_db"]),
        "decimation_null": read_keyed(folder / "decimation_null.csv", ["corner", "figure"], "the model record"),
    }
    frequencies = records["response"]["frequency_hz"]
    if 1e6 not in frequencies:
        raise MeasurementError(f"{folder}/frequency_response.csv has no point at 1 MHz")
    records["gain_1m_db"] = records["response"]["gain_db"][frequencies.index(1e6)]
    records["folder"] = folder
    progress(f"{folder}: {len(frequencies)} response points, {len(records['nulls']['frequency_hz'])} nulls, "
             f"{len(records['rout']['rout_ohm'])} resistances")
    return records


def sinc_dc_gain(response):
    """DC gain of the ideal curve, from sinc_db, or None when sinc_db does not follow |sinc(4 f T)|."""
    offsets = []
    for frequency, level in zip(response["frequency_hz"], response["sinc_db"]):
        argument = math.pi * 4 * frequency * WINDOW
        shape = abs(math.sin(argument) / argument) if argument else 1.0
        if shape > 1e-3:
            offsets.append(level - 20 * math.log10(shape))
    if not offsets or max(offsets) - min(offsets) > 0.05:
        return None
    return sum(offsets) / len(offsets)


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def cell_with_place(value):
    if value is None:
        return ""
    if value.sample is not None:
        return f"{number(value.value)} (sample {value.sample})"
    return f"{number(value.value)} ({value.where})"


def row_cells(summary):
    """Least, typical and greatest cells of the specification table."""
    if summary.status == "not measured":
        return "", "", ""
    limit = summary.limit
    if limit.samples:
        typical = f"worst {cell_with_place(summary.worst)} of {len(summary.values)}"
        return cell_with_place(summary.least), typical, cell_with_place(summary.greatest)
    typical = number(summary.typical.value) if summary.typical else ""
    if len(summary.values) == 1 and summary.typical:
        return "", typical, ""
    return cell_with_place(summary.least), typical, cell_with_place(summary.greatest)


def status_cell(summary):
    text = summary.status
    if summary.unmeasured and summary.status != "not measured":
        text += "; not measured at " + ", ".join(summary.unmeasured)
    return text


def paragraph(text):
    return textwrap.fill(text, 100, break_on_hyphens=False, break_long_words=False)


def resistance(ohms):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if ohms >= scale:
            return f"{ohms / scale:g} {prefix}ohm"
    return f"{ohms:g} ohm"


def escape(text):
    return text.replace("|", "\\|")


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(escape(str(cell)) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def readme_diagram(path):
    text = read_text(path, "the README")
    match = re.search(r"^## Block diagram\s*\n.*?^```\s*\n(.*?)^```", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"{path} has no block diagram under '## Block diagram'")
    return match.group(1).rstrip()


def corner_text(corner):
    passives = ""
    if "res" in corner or "cap" in corner:
        passives = f"{corner.get('res', 'typical')} R, {corner.get('cap', 'typical')} C"
    return [corner["name"], corner.get("process", ""), f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives or "typical"]


def extraction_hash(signoff_run):
    for path, digest in signoff_run.inputs.items():
        if path.endswith("core_extracted.spice"):
            return digest
    return None


INTRODUCTION = (
    "aitsinc is a discrete-time baseband anti-alias sampler for a radio receiver in sky130A. A pseudo-differential "
    "transconductor turns the mixer's baseband voltage on inp and inm into current and integrates it on one 2 pF "
    "capacitor bank for each 25 ns window at 40 MHz. Four consecutive banks of a group are then shorted together, so "
    "your ADC samples their summed charge on outp and outm at 10 MS/s. The summed windows filter the input by "
    "|sinc(4 f T)| with T = 25 ns, whose nulls at every multiple of 10 MHz lie exactly on the frequencies that alias "
    "onto DC at the output. The transconductor's outputs are regulated cascodes driven by gain-boost amplifiers, so "
    "the integrating node leaks little charge within a window and the nulls stay deep. A switched-capacitor CMFB "
    "holds the output common mode at your vcm, and a sequencer clocked at 160 MHz drives every switch through "
    "sky130_fd_sc_hd drivers and gives your ADC its sampling and clearing phases.")


def introduction(readme):
    return ["# aitsinc datasheet", "", paragraph(INTRODUCTION), "",
            "## Block diagram", "", "```", readme_diagram(readme), "```", "",
            paragraph("The ADC load at the right (a CMOS switch and 1 pF per side, cleared to vcm) is the testbench's "
                      "model of your ADC and is not part of the IP."), ""]


def pins_section(main):
    reset = ("While rst_n is low, every bank is held at vcm and the switches across the input bias resistors are "
             "closed, which bypasses the input high-pass during start-up.")
    if main.release:
        ramp_end, release = main.release
        reset += (f" In the startup run at tt (run: {main.text}) the supply ramp ends at {ramp_end:.0f} ns and rst_n "
                  f"is released {(release - ramp_end) / 1e3:.2f} us later, with the clock running.")
    supplies = [corner["vdd"] for corner in main.corners.values()]
    temperatures = [corner["temp"] for corner in main.corners.values()]
    conditions = [
        ("supply vdd", f"{min(supplies):g} to {max(supplies):g} V"),
        ("temperature", f"{min(temperatures):g} to {max(temperatures):g} C"),
        ("clock clk", "160 MHz"),
        ("output rate", "10 MS/s on outp and outm"),
        ("reference current iref", "10 uA"),
        ("common-mode reference vcm", "0.8 V"),
    ]
    return ["## Pins and operating conditions", "",
            markdown_table(["port", "direction", "description"], PORTS), "",
            markdown_table(["condition", "value"], conditions), "",
            paragraph("The sign-off rows are judged at these corners, which span the supply and temperature ranges:"), "",
            markdown_table(["corner", "process", "vdd", "temperature", "resistors and capacitors"],
                           [corner_text(corner) for corner in main.corners.values()]), "",
            paragraph(reset), ""]


def run_notes(runs):
    notes = []
    for signoff_run in runs:
        meaning = {"PASS": "every check passed",
                   "OPEN": "everything that failed is on the list of open items (signoff/pending)"}.get(signoff_run.verdict)
        notes.append(f"The verdict of the {signoff_run.name} run is {signoff_run.verdict}"
                     + (f", so {meaning}." if meaning else "."))
    hashes = {signoff_run.name: extraction_hash(signoff_run) for signoff_run in runs}
    known = {digest for digest in hashes.values() if digest}
    if len(known) == 1 and len(runs) > 1:
        notes.append(f"Both runs simulated the same extracted netlist (SHA-256 {known.pop()[:12]}).")
    elif len(known) > 1:
        notes.append("The runs simulated different extracted netlists: "
                     + ", ".join(f"{name} {digest[:12]}" for name, digest in hashes.items() if digest) + ".")
    return paragraph(" ".join(notes))


def specification_section(runs, plots):
    main, *others = runs
    every = [summary for signoff_run in runs for summary in signoff_run.summaries]
    limits_names = " and ".join(f"`{signoff_run.limits_path}`" for signoff_run in runs)
    sources = (f"The table holds every row of {limits_names}, and the rows that the configurations add to them, "
               f"which the project holds itself. The transistor figures of the sampler come from "
               f"`signoff run signoff/{main.name}.toml` (run: {main.text}, folder `{main.folder}`), which simulates the "
               "drawn core as extracted from its layout with capacitance only, and cmfb, bias and drivers as schematics.")
    for other in others:
        sources += (f" The rows of the {other.name} configuration come from `signoff run signoff/{other.name}.toml` "
                    f"(run: {other.text}, folder `{other.folder}`).")
    lines = ["## Specifications", "", paragraph(sources), "",
             paragraph("Min and max are taken over the corners of each row, with the corner that gave them, and typical "
                       "is the tt value. The mismatch rows run fixed-seed samples at tt, so their min and max span the "
                       "samples and the typical column gives the worst sample. The view says what was simulated: the "
                       "extracted core, the real-number model, the sequencer's logic, or the sequencer's "
                       "place-and-route flow. A stretch row gates nothing."), ""]

    rows = []
    for summary in every:
        least, typical, greatest = row_cells(summary)
        rows.append([f"`{summary.limit.name}`", summary.limit.about, summary.limit.text(), least, typical, greatest,
                     summary.limit.unit, summary.view, status_cell(summary)])
    lines += [markdown_table(["row", "what it is", "limit", "min", "typical (tt)", "max", "unit", "view", "status"],
                             rows), ""]
    if any(summary.limit.bench == "noise" for summary in every):
        lines += [paragraph("The noise row is an estimate from an ngspice .noise analysis with the integrate path held "
                            "on, not a measurement of the sampled output."), ""]
    lines += [run_notes(runs), ""]

    # Chain figures that no row judges
    if main.chain:
        corners = [corner for corner in main.corners if corner in main.chain]
        names = [("gain_db", "gain, input to output at 1 MHz", "dB"),
                 ("null_depth_any_phase_db", "first null depth at the worst phase", "dB")]
        table = [[text] + [number(main.chain[corner][name]) if name in main.chain[corner] else ""
                           for corner in corners] + [unit] for name, text, unit in names]
        lines += ["### Chain figures without a row", "",
                  paragraph(f"The chain bench prints these beside its rows, in the same run (run: {main.text}, "
                            "extracted core). The null depth rows take the worse of two tone phases 90 degrees apart. "
                            "The worst-phase figure combines both and can read up to 3 dB lower, so quote margins on "
                            "it."), "",
                  markdown_table(["figure"] + corners + ["unit"], table), ""]
    else:
        lines += [paragraph(f"The run folder {main.folder} holds no chain logs, so the chain's gain and worst-phase "
                            "null depth are not shown."), ""]
    for name, title in (("null_depth", "First null depth by corner"), ("sinad", "SINAD by corner")):
        if name in plots:
            lines += [f"![{title}, extracted core, run: {main.text}]({plots[name]})", ""]
    return lines


def rout_text(rout):
    ohms, depths, formula = rout["rout_ohm"], rout["depth_db"], rout["formula_db"]
    capacitance = 10 ** (formula[0] / 20) / (2 * math.pi * 40e6 * ohms[0])
    text = ("While the leak through the gm's low-frequency output resistance R dominates, the first null depth follows "
            f"20 log10(2 pi 40 MHz R C), with C the model's bank capacitance ({capacitance * 1e12:.3g} pF). At "
            f"{resistance(ohms[0])} the model reads {number(depths[0])} dB against {number(formula[0])} dB by the "
            f"formula. At {resistance(ohms[-1])} it reads {number(depths[-1])} dB with the CMFB refresh and "
            f"{number(rout['depth_no_refresh_db'][-1])} dB without it, against {number(formula[-1])} dB by the formula.")

    # Name where the sweep flattens, when it does so before its last point
    flat = next(index for index in range(len(ohms)) if all(abs(depth - depths[-1]) <= 1 for depth in depths[index:]))
    if 0 < flat < len(ohms) - 1:
        text += (f" From {resistance(ohms[flat])} up, the depth with the refresh stays within 1 dB of that value, so "
                 "the leak no longer sets it there.")
    return paragraph(text)


def model_section(records, folder, run_text, plots):
    response, nulls = records["response"], records["nulls"]
    passband = [(frequency, gain) for frequency, gain in zip(response["frequency_hz"], response["gain_db"])
                if frequency <= 4e6]
    ideal = dict(zip(response["frequency_hz"], response["sinc_db"]))
    (low, low_gain), (high, high_gain) = passband[0], passband[-1]
    lines = ["## Frequency response and nulls (model)", "",
             paragraph(f"These records come from the real-number SystemVerilog model in model/ (run: {run_text}, "
                       f"folder `{folder}`). The model carries the windowed integration with the output leak, the "
                       "window overlap, the CMFB refresh share, group sharing, incomplete reset, the ADC load, the "
                       "input high-pass and the coupling of the bank top plates and the share bus to the gm outputs, "
                       "with parameters from block benches of the transistors and the netlist they simulate."), "",
             paragraph(f"The model's gain is {number(low_gain)} dB at {low / 1e6:g} MHz, "
                       f"{number(records['gain_1m_db'])} dB at 1 MHz and {number(high_gain)} dB at {high / 1e6:g} MHz, "
                       f"against {number(ideal[high])} dB for the ideal sinc with the same DC gain. A tone at a "
                       "multiple of 10 MHz aliases onto DC, and its depth is its residue at the worst phase against "
                       "an equal 1 MHz tone. The level in the table is the gain at 1 MHz less the depth, as drawn in "
                       "the plot."), ""]
    if "response" in plots:
        lines += [f"![Frequency response, model, run: {run_text}]({plots['response']})", ""]
    lines += [markdown_table(["null", "depth (dB)", "level (dB)"],
                             [(f"{frequency / 1e6:g} MHz", number(depth), number(records["gain_1m_db"] - depth))
                              for frequency, depth in zip(nulls["frequency_hz"], nulls["depth_db"])]), "",
              rout_text(records["rout"]), ""]
    if "rout" in plots:
        lines += [f"![Null depth against output resistance, model, run: {run_text}]({plots['rout']})", ""]
    return lines


def decimation_null_section(nulls, records, options):
    text = ("A tone at a multiple of 10 MHz aliases onto DC at 10 MS/s, where the sum of four windows nulls it, and "
            "40 MHz is the first null of each window as well. Each depth is the tone's residue at the output against "
            "an equal 1 MHz tone, either at the worst phase, from the root of the sum of the squares of the residues "
            "at two phases 90 degrees apart, or at the worse of those two phases. The extracted-core and schematic "
            "columns come from transistor runs of the chain's deck by `make decimation-null` "
            f"(run: {options.decimation_null_run}, "
            f"file `{nulls['path']}`). The model column comes from the model records (run: {options.records_run}, "
            f"file `{records['folder']}/decimation_null.csv`), whose parameters include the couplings of the bank top "
            "plates and the share bus to the gm outputs in the netlist of the model bench.")
    return ["## Decimation nulls (transistors and model)", "", paragraph(text), "",
            markdown_table(["null", "corner", "extracted core (dB)", "schematic (dB)", "model (dB)"],
                           [(name, corner, *(number(value) for value in values))
                            for name, corner, *values in nulls["rows"]]), ""]


def write_datasheet(path, runs, records, nulls, options, plots):
    path = Path(path)
    relative = {name: os.path.relpath(plot, path.parent) for name, plot in plots.items()}
    sources = [(f"rows of `{signoff_run.limits_path}`", f"`signoff run signoff/{signoff_run.name}.toml`, "
                f"`{signoff_run.folder}`", signoff_run.text, signoff_run.verdict) for signoff_run in runs]
    sources.append(("frequency response, nulls, null depth against R", f"model records, `{records['folder']}`",
                    options.records_run, ""))
    sources.append(("decimation nulls of the transistors", f"`make decimation-null`, `{nulls['path']}`",
                    options.decimation_null_run, ""))

    lines = ["<!-- Generated by tools/datasheet.py (make datasheet) from the runs named below. "
             "Do not edit it by hand. -->", ""]
    lines += introduction(options.readme)
    lines += pins_section(runs[0])
    lines += specification_section(runs, relative)
    lines += model_section(records, records["folder"], options.records_run, relative)
    lines += decimation_null_section(nulls, records, options)
    lines += ["## Layout", "",
              paragraph("The core (gm, the four boost amplifiers and the bank array) is drawn by layout/core.tcl, and "
                        "`make layout-png` draws this picture from its GDS. The cmfb, bias and drivers are not "
                        "drawn, and the sequencer is placed and routed on sky130hd by `make sequencer-flow`."), "",
              f"![core layout]({os.path.relpath(options.layout_png, path.parent)})", "",
              "## Sources", "", markdown_table(["figures", "made by", "run", "verdict"], sources), ""]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    progress(f"{path} written, {sum(len(signoff_run.summaries) for signoff_run in runs)} rows")


def limit_lines(axes, limits, corners):
    """Bounds of the rows on one figure, each across the corners it holds."""
    for limit in limits:
        span = limit.corners or corners
        for bound in (limit.minimum, limit.maximum):
            if bound is None:
                continue
            indices = [corners.index(corner) for corner in span if corner in corners]
            if not indices:
                continue
            label = f"{limit.name}: {bound:g} {limit.unit}"
            label += f" at {', '.join(limit.corners)}" if limit.corners else ""
            label += " (stretch)" if limit.stretch else ""
            axes.hlines(bound, min(indices) - 0.4, max(indices) + 0.4, colors="tab:green" if limit.stretch else "tab:red",
                        linestyles="--" if limit.stretch else "-", linewidth=1.2, label=label)


def caption(figure, title, text):
    figure.suptitle(title, fontsize=12, y=0.985)
    figure.text(0.5, 0.925, "\n".join(textwrap.wrap(text, 120)), ha="center", va="top", fontsize=7.5)


def corner_plot(pyplot, path, title, text, corners, series, limits, unit):
    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    figure.subplots_adjust(top=0.83, bottom=0.1, left=0.08, right=0.68)
    caption(figure, title, text)
    levels = [limit.minimum for limit in limits if limit.minimum is not None]
    levels += [limit.maximum for limit in limits if limit.maximum is not None]
    offsets = [-0.12 * (len(series) - 1) + 0.24 * index for index in range(len(series))]
    for (label, marker, values), offset in zip(series, offsets):
        points = [(index + offset, values[corner]) for index, corner in enumerate(corners) if corner in values]
        if not points:
            continue
        axes.plot(*zip(*points), marker, markersize=8, linestyle="none", label=label)
        for x, y in points:
            axes.annotate(f"{y:.1f}", (x, y), textcoords="offset points", xytext=(0, 8), ha="center", fontsize=8)
        levels += [y for _, y in points]
    limit_lines(axes, limits, corners)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylim(min(levels) - 4, max(levels) + 4)
    axes.set_ylabel(unit)
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0)
    figure.savefig(path)
    pyplot.close(figure)
    progress(f"{path} written")


def response_plot(pyplot, path, records, main, gains, depths):
    response, nulls = records["response"], records["nulls"]
    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    figure.subplots_adjust(top=0.83, bottom=0.1, left=0.09, right=0.97)

    # Draw the ideal curve between the recorded points where sinc_db follows it
    dc_gain = sinc_dc_gain(response)
    if dc_gain is not None:
        count = 4000
        frequencies = [1e5 * (2e8 / 1e5) ** (index / (count - 1)) for index in range(count)]
        levels = []
        for frequency in frequencies:
            argument = math.pi * 4 * frequency * WINDOW
            levels.append(dc_gain + 20 * math.log10(max(abs(math.sin(argument) / argument), 1e-9)))
        axes.plot(frequencies, levels, color="0.6", linewidth=0.8, label="ideal |sinc(4 f T)|, T = 25 ns")
    else:
        progress("sinc_db does not follow |sinc(4 f T)|, so only its points are drawn")
        axes.plot(response["frequency_hz"], response["sinc_db"], "x", color="0.5", label="ideal sinc (sinc_db)")
    axes.plot(response["frequency_hz"], response["gain_db"], "o", color="tab:blue", markersize=4,
              label="model, tones clear of the nulls")
    axes.plot(nulls["frequency_hz"], [records["gain_1m_db"] - depth for depth in nulls["depth_db"]], "v",
              color="tab:blue", markersize=6, label="model null: 1 MHz gain less its depth")
    low = [records["gain_1m_db"] - depth for depth in nulls["depth_db"]]

    # Overlay the transistor points at each corner
    colours = ["tab:orange", "tab:purple", "tab:red", "tab:brown"]
    for index, corner in enumerate(main.corners):
        gain = gains.get(corner)
        if gain is None:
            continue
        xs, ys = [1e6], [gain]
        depth = depths.get(corner)
        if depth is not None:
            xs.append(40e6)
            ys.append(gain - depth)
            low.append(gain - depth)
        axes.plot(xs, ys, "s", color=colours[index % len(colours)], markersize=6, markerfacecolor="none",
                  markeredgewidth=1.5, label=f"extracted core, {corner}: 1 MHz gain, 40 MHz null")
    axes.set_xscale("log")
    axes.set_xlim(9e4, 2.2e8)
    axes.set_ylim(min(low) - 12, max(response["gain_db"]) + 8)
    axes.set_xlabel("input frequency (Hz)")
    axes.set_ylabel("gain, input to output (dB)")
    axes.grid(which="both", alpha=0.25)
    axes.legend(fontsize=7.5, loc="lower left")
    caption(figure, "Frequency response, inp-inm to outp-outm at 10 MS/s",
            f"Model records (run: {records['run']}). Squares: extracted core, sign-off (run: {main.text}).")
    figure.savefig(path)
    pyplot.close(figure)
    progress(f"{path} written")


def rout_plot(pyplot, path, records):
    rout = records["rout"]
    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    figure.subplots_adjust(top=0.83, bottom=0.1, left=0.09, right=0.97)
    axes.plot(rout["rout_ohm"], rout["formula_db"], "-", color="0.5", label="formula 1/(2 pi 40 MHz R C)")
    axes.plot(rout["rout_ohm"], rout["depth_db"], "o-", color="tab:blue", label="model, CMFB refresh on")
    axes.plot(rout["rout_ohm"], rout["depth_no_refresh_db"], "s--", color="tab:orange", markerfacecolor="none",
              label="model, no CMFB refresh")
    axes.set_xscale("log")
    levels = rout["depth_db"] + rout["depth_no_refresh_db"]
    axes.set_ylim(min(levels + rout["formula_db"][:1]) - 5, max(levels) + 25)
    axes.set_xlabel("gm output resistance R (ohm)")
    axes.set_ylabel("first null depth, worst phase (dB)")
    axes.grid(which="both", alpha=0.25)
    axes.legend(fontsize=8, loc="upper left")
    caption(figure, "First null (40 MHz) depth against the gm output resistance",
            f"Model records (run: {records['run']}).")
    figure.savefig(path)
    pyplot.close(figure)
    progress(f"{path} written")


def row_values(signoff_run, figure):
    """Values at each corner of the every-corner row on a figure."""
    for summary in signoff_run.summaries:
        if summary.limit.figure == figure and summary.values and not summary.limit.corners:
            return {value.corner: value.value for value in summary.values}
    return {}


def row_limits(signoff_run, figure):
    return [summary.limit for summary in signoff_run.summaries if summary.limit.figure == figure]


def chain_values(signoff_run, name):
    return {corner: figures[name] for corner, figures in signoff_run.chain.items() if name in figures}


def write_plots(folder, runs, records):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError as error:
        raise MeasurementError(f"the plots need matplotlib ({error}); install it, or give --no-plots") from None
    main = runs[0]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plots = {name: folder / f"datasheet_{name}.png" for name in ("response", "null_depth", "sinad", "rout")}
    corners = list(main.corners)
    source = f"Extracted core, sign-off (run: {main.text})."
    depths = row_values(main, "chain.null_depth_db")
    worst_phase = chain_values(main, "null_depth_any_phase_db")
    sinad = row_values(main, "chain.sinad_db")

    response_plot(pyplot, plots["response"], records, main,
                  row_values(main, "chain.gain_db") or chain_values(main, "gain_db"), depths)
    if depths or worst_phase:
        corner_plot(pyplot, plots["null_depth"], "First null (40 MHz) depth by corner", source, corners,
                    [("worse of two phases (rows)", "o", depths), ("worst phase (chain log)", "D", worst_phase)],
                    row_limits(main, "chain.null_depth_db"), "depth (dB)")
    else:
        del plots["null_depth"]
    if sinad:
        corner_plot(pyplot, plots["sinad"], "SINAD at 10 MS/s, 1 MHz tone, by corner", source, corners,
                    [("SINAD (rows)", "o", sinad)], row_limits(main, "chain.sinad_db"), "SINAD (dB)")
    else:
        del plots["sinad"]
    rout_plot(pyplot, plots["rout"], records)

    # Remove a picture left by an earlier run, so that the folder holds only what this run drew
    for name in ("null_depth", "sinad"):
        stale = folder / f"datasheet_{name}.png"
        if name not in plots:
            progress(f"{main.folder} has no chain figures for {stale.name}, so it is not drawn")
            stale.unlink(missing_ok=True)
    return plots


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the sign-off folder, as a phrase")
    parser.add_argument("--core-run", help="the run of the core configuration (default: --run)")
    parser.add_argument("--records-run", required=True, help="the run that made the model records")
    parser.add_argument("--decimation-null-run", required=True, help="the run of make decimation-null, as a phrase")
    parser.add_argument("--decimation-null", default="build/records/decimation_null/summary.csv",
                        help="summary of make decimation-null")
    parser.add_argument("--signoff", default="build/signoff/aitsinc", help="sign-off run folder of the sampler")
    parser.add_argument("--limits", default="signoff/aitsinc.limits.toml")
    parser.add_argument("--project", default="signoff/aitsinc.toml", help="the configuration, for the rows it adds")
    parser.add_argument("--core-signoff", default="build/signoff/core", help="sign-off run folder of the core")
    parser.add_argument("--core-limits", default="signoff/core.limits.toml")
    parser.add_argument("--core-project", default="signoff/core.toml", help="the core's configuration")
    parser.add_argument("--records", default="build/records/model", help="folder of the model records")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--layout-png", default="doc/core_layout.png")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc", help="folder of the PNG plots")
    parser.add_argument("--no-plots", action="store_true", help="write the text alone")
    options = parser.parse_args()
    for name in ("run", "records_run", "decimation_null_run"):
        if not getattr(options, name).strip():
            raise MeasurementError(f"--{name.replace('_', '-')} must name the run")
    if not Path(options.layout_png).is_file():
        raise MeasurementError(f"layout picture {options.layout_png} does not exist")

    runs = [load_run(options.signoff, options.limits, options.run, options.project),
            load_run(options.core_signoff, options.core_limits, options.core_run or options.run, options.core_project)]
    records = load_records(options.records)
    records["run"] = options.records_run
    nulls = load_decimation_null(options.decimation_null, records)
    plots = {} if options.no_plots else write_plots(options.plots, runs, records)
    write_datasheet(options.out, runs, records, nulls, options, plots)


if __name__ == "__main__":
    run(main)
