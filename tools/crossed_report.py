"""Crossed-corner report, written from the logs of make crossed."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from measure import MeasurementError, progress, run

FIGURES = {
    "boost": [("pm_ncas_p", "deg"), ("pm_ncas_m", "deg"), ("pm_pcas_p", "deg"), ("pm_pcas_m", "deg")],
    "rout": [("rout_100k_mohm", "Mohm"), ("rout_100k_min_mohm", "Mohm"), ("gout_1m_max_ns", "nS")],
    "noise": [("vn_nv", "nV/rtHz")],
    "drivers_timing": [("overlap_min_ps", "ps"), ("overlap_max_ps", "ps"), ("cmfb_gap_ps", "ps"),
                       ("phase_errors", ""), ("reset_errors", "")],
    "cmfb": [("overshoot_pct", "%"), ("decay_ratio", ""), ("pcs_g_overshoot_pct", "%"), ("refresh_charge_pct", "%")],
    "startup": [("settle_us", "us"), ("gate_error_mv", "mV"), ("idle_ma", "mA")],
}

# Budgets of the architecture that feed no row (250 nS at 1 MHz is 4 Mohm; the CMFB refresh share is below 1%)
BUDGETS = {
    "rout_100k_min_mohm": (">", 4),
    "gout_1m_max_ns": ("<", 250),
    "overlap_min_ps": (">=", 100),
    "overlap_max_ps": ("<=", 400),
    "cmfb_gap_ps": (">", 0),
    "phase_errors": ("==", 0),
    "reset_errors": ("==", 0),
    "refresh_charge_pct": ("magnitude <", 1),
}

COMPARE = {
    ">": lambda value, bar: value > bar,
    ">=": lambda value, bar: value >= bar,
    "<": lambda value, bar: value < bar,
    "<=": lambda value, bar: value <= bar,
    "==": lambda value, bar: value == bar,
    "magnitude <": lambda value, bar: abs(value) < bar,
}

ROW_LINE = re.compile(r"^row (\S+), (\w+) on the (\w+): ")
NETLIST_LINE = re.compile(r"^Not a sign-off\. Schematic of ([^;]+);")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")


def read_configuration(path, seen=None):
    """Corners and rows of a configuration and every file that it includes."""
    seen = seen or set()
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path} is not valid TOML: {error}") from None

    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_configuration(Path(include), seen)
        corners.update(more_corners)
        rows += more_rows
    return corners, rows


def read_assignments(path):
    """The 'name = value' lines of a small record file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        name, equals, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not 'name = number': {line.strip()[:80]}") from None
        if not equals:
            raise MeasurementError(f"{path} line {number} is not 'name = number': {line.strip()[:80]}")
    return values


def read_run(folder, bench, case):
    """Figures, row verdicts, netlist and CPU time of one signoff sim run."""
    timing = read_assignments(folder / f"{bench}.{case}.time")
    for name in ("user_seconds", "system_seconds", "exit_status"):
        if name not in timing:
            raise MeasurementError(f"{bench}.{case}.time has no {name}")
    path = folder / f"{bench}.{case}.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    result = {"bench": bench, "case": case, "where": None, "figures": {}, "rows": {}, "netlist": None,
              "cpu_seconds": timing["user_seconds"] + timing["system_seconds"],
              "exit_status": int(timing["exit_status"])}
    for number, line in enumerate(lines, start=1):
        if line.startswith(f"{bench} ") and ": " in line and result["where"] is None:
            head, _, tail = line.partition(": ")
            result["where"] = head[len(bench) + 1:]
            for pair in tail.split(", "):
                match = PAIR.match(pair.strip())
                if not match:
                    raise MeasurementError(f"{path.name} line {number}: cannot read the figure '{pair[:60]}'")
                name, low, high = match.groups()
                result["figures"][name] = float(low) if high is None else (float(low), float(high))
        elif match := ROW_LINE.match(line):
            result["rows"][match.group(1)] = match.group(2)
        elif match := NETLIST_LINE.match(line):
            # signoff lists the cells it simulated as schematics; a drawn core absent from the list was extracted
            cells = [cell.strip() for cell in match.group(1).split(",")]
            result["netlist"] = "schematic" if "core" in cells else "extracted core"

    # A run that stopped early is a miss of its own, listed with its exit status
    if result["exit_status"] != 0 or result["where"] is None:
        result["where"] = None
        return result
    if result["netlist"] is None:
        raise MeasurementError(f"{path.name} does not say which netlist was simulated")
    for name, _ in FIGURES[bench]:
        value = result["figures"].get(name)
        if not isinstance(value, float):
            raise MeasurementError(f"{path.name} has no single value of {name}")
    return result


def row_bars(rows):
    """Bar text and stretch flag of each row, keyed by its BENCH.FIGURE."""
    bars = {}
    for row in rows:
        parts = []
        if "min" in row:
            parts.append(f"at least {row['min']:g}")
        if "max" in row:
            parts.append(f"at most {row['max']:g}")
        bars.setdefault(row["figure"], []).append((row["name"], " and ".join(parts), row.get("stretch", False)))
    return bars


def judge(run_result, bars):
    """Misses of one run: failed rows (stretch rows aside) and missed budgets."""
    if run_result["where"] is None:
        return [f"did not run (exit status {run_result['exit_status']})"]
    misses = []
    bench = run_result["bench"]
    for name, unit in FIGURES[bench]:
        value = run_result["figures"][name]
        for row, bar, stretch in bars.get(f"{bench}.{name}", []):
            verdict = run_result["rows"].get(row)
            if verdict is None:
                raise MeasurementError(f"{bench}.{run_result['case']}: signoff printed no verdict for row {row}")
            if verdict != "met" and not stretch:
                misses.append(f"{name} = {value:g} {unit}, row {row} {verdict} ({bar})".replace("  ", " "))
        if name in BUDGETS:
            sign, bar = BUDGETS[name]
            if not COMPARE[sign](value, bar):
                misses.append(f"{name} = {value:g} {unit}, budget {sign} {bar:g}".replace("  ", " "))
    return misses


def condition(where, corners):
    """Process, supply, temperature and passives of a printed corner such as 'ss_cold temp=85.0'."""
    name, *overrides = where.split()
    if name not in corners:
        raise MeasurementError(f"corner {name} is not in the configuration")
    corner = dict(corners[name])
    for override in overrides:
        key, equals, value = override.partition("=")
        if not equals or key not in ("vdd", "temp"):
            raise MeasurementError(f"cannot read the corner override '{override}'")
        corner[key] = float(value)
    passives = "typical"
    if "res" in corner or "cap" in corner:
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return [corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives, where]


def simple_table(header, rows):
    widths = [max(len(str(line[column])) for line in header + rows) for column in range(len(header[0]))]
    border = "  ".join("=" * width for width in widths)
    lines = [border]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in header]
    lines.append(border)
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in rows]
    lines.append(border)
    return lines


def bar_text(bench, name, unit, bars):
    texts = []
    for _, bar, stretch in bars.get(f"{bench}.{name}", []):
        bar = bar.replace("at least", ">=").replace("at most", "<=")
        texts.append(f"{bar} {unit} (stretch)" if stretch else f"{bar} {unit}")
    if name in BUDGETS:
        sign, bar = BUDGETS[name]
        texts.append(f"{sign} {bar:g} {unit}")
    return ", ".join(text.replace("  ", " ").strip() for text in texts) or "none"


def stretch_missed(run_result, bars):
    bench = run_result["bench"]
    return any(stretch and run_result["rows"].get(row) != "met"
               for name, _ in FIGURES[bench] for row, _, stretch in bars.get(f"{bench}.{name}", []))


def tree_text(folder):
    """Commit and changed files of the sweep, which must not change while it runs."""
    texts = []
    for name in ("tree_before.txt", "tree_after.txt"):
        try:
            texts.append((folder / name).read_text().splitlines())
        except OSError as error:
            raise MeasurementError(f"cannot read {folder / name}: {error.strerror}") from None
    if texts[0] != texts[1]:
        raise MeasurementError("the circuits or benches changed during the sweep, so its runs mix two trees")
    if not texts[0] or not re.fullmatch(r"[0-9a-f]{40}", texts[0][0]):
        raise MeasurementError("tree_before.txt does not start with a commit")
    return texts[0][0], [line.split() for line in texts[0][1:]]


def netlist_text(netlists):
    if netlists == ["schematic"]:
        return "Every run simulated the schematic netlists, and no figure here is from an extracted layout."
    if netlists == ["extracted core"]:
        return "Every run simulated the core as extracted from its layout, with the other blocks as schematics."
    return f"The runs simulated these netlists: {', '.join(netlists) or 'none'}."


def write_report(path, command, results, corners, bars, commit, changes, cases):
    netlists = sorted({result["netlist"] for result in results if result["netlist"]})
    lines = [
        f".. Generated by tools/crossed_report.py from the logs of make crossed. Do not edit;",
        f"   rerun make crossed, or regenerate from the last sweep with: {command}",
        "",
        "Crossed corners",
        "===============",
        "",
        "The locked corners pair slow transistors with a low supply and cold, and fast transistors with",
        "a high supply and heat. The crossed run takes the short bench of each block to the other",
        "combinations of the specification's ranges (1.62 to 1.98 V, -40 to 85 C), and to passives at",
        "the opposite extreme to the transistors. The locked corners are run again beside the crossings,",
        "in the same tree, so that you can compare like with like. No case here is a row of the",
        "sign-off configuration.",
        "",
        "Every figure below comes from ``make crossed``, which runs ``signoff sim flow/crossed.toml BENCH``",
        "once for each bench and case. Each run's deck and logs stay in build/crossed/BENCH.CASE until",
        "the next sweep.",
        netlist_text(netlists),
        "",
        "Cases",
        "-----",
        "",
    ]
    case_rows = []
    for case in cases:
        where = next((result["where"] for result in results if result["case"] == case and result["where"]), None)
        case_rows.append([case] + (condition(where, corners) if where else ["", "", "", "", "did not run"]))
    lines += simple_table([["case", "process", "vdd (V)", "temp (C)", "passives", "signoff corner"]], case_rows)

    lines += ["", "Tree", "----", "",
              f"The sweep ran on commit {commit[:12]} with these files changed in the work tree (the last",
              "column is the start of the file's MD5 sum):", ""]
    if changes:
        lines += simple_table([["state", "file", "md5"]], [change + [""] * (3 - len(change)) for change in changes])
    else:
        lines.append("No circuit, bench or configuration file differed from the commit.")

    lines += ["", "Results", "-------", "",
              "Each table gives a bench's figures at every case, the bar under each figure, and the CPU",
              "time of the whole ``signoff sim`` call (user and system, signoff's own start-up included).",
              "Rows are judged by signoff, budgets of benches that feed no row by this report. The noise",
              "row is a stretch row and gates nothing; its figure is an estimate from .noise.", ""]
    all_misses = []
    for bench in FIGURES:
        bench_results = [result for result in results if result["bench"] == bench]
        if not bench_results:
            continue
        names = [name for name, _ in FIGURES[bench]]
        units = dict(FIGURES[bench])
        header = [["case"] + names + ["result", "CPU (s)"],
                  ["bar"] + [bar_text(bench, name, units[name], bars) for name in names] + ["", ""]]
        rows = []
        for result in bench_results:
            misses = judge(result, bars)
            all_misses += [(bench, result["case"], miss) for miss in misses]
            figures = [f"{result['figures'][name]:.4g}" if result["where"] else "" for name in names]
            verdict = "missed" if misses else "stretch missed" if stretch_missed(result, bars) else "met"
            rows.append([result["case"]] + figures + [verdict, f"{result['cpu_seconds']:.1f}"])
        lines += [bench, "~" * len(bench), ""] + simple_table(header, rows) + [""]

    total = sum(result["cpu_seconds"] for result in results)
    lines += [f"The {len(results)} runs took {total / 60:.1f} CPU minutes in all.", ""]
    lines += ["Misses", "------", ""]
    if all_misses:
        lines += ["These cases miss a bar and stay listed until the circuit is mended:", ""]
        lines += [f"- {bench} at {case}: {miss}" for bench, case, miss in all_misses]
    else:
        lines.append("Every case met every row and budget.")
    lines.append("")
    path.write_text("\n".join(lines))
    return all_misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, required=True, help="configuration that the sweep ran")
    parser.add_argument("--folder", type=Path, required=True, help="folder of the sweep's logs")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--cases", nargs="+", required=True)
    parser.add_argument("--out", type=Path, required=True, help="document to write")
    arguments = parser.parse_args()

    unknown = [bench for bench in arguments.benches if bench not in FIGURES]
    if unknown:
        raise MeasurementError(f"no figures are known for bench {', '.join(unknown)}")
    corners, rows = read_configuration(arguments.config)
    bars = row_bars(rows)
    commit, changes = tree_text(arguments.folder)

    # Read every run before writing anything
    results = []
    for bench in arguments.benches:
        for case in arguments.cases:
            result = read_run(arguments.folder, bench, case)
            state = f"{result['where']}" if result["where"] else "did not run"
            progress(f"{bench} {case}: {state}, {result['cpu_seconds']:.1f} s")
            results.append(result)

    command = " ".join(["python3", "tools/crossed_report.py"] + sys.argv[1:])
    misses = write_report(arguments.out, command, results, corners, bars, commit, changes, arguments.cases)
    progress(f"wrote {arguments.out}, {len(misses)} misses")
    for bench, case, miss in misses:
        progress(f"miss: {bench} at {case}: {miss}")
    print(f"runs = {len(results)}")
    print(f"misses = {len(misses)}")
    if misses:
        sys.exit(1)


if __name__ == "__main__":
    run(main)
