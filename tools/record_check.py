"""Check the figures of a recorded run against its conditions."""

import argparse
import operator
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
CONDITION = re.compile(r"^(abs\s+)?(\w+)\s*(<=|>=)\s*(\S+)$")
COMPARE = {"<=": operator.le, ">=": operator.ge}


class RecordError(Exception):
    pass


def parse_condition(text):
    match = CONDITION.match(text.strip())
    if not match:
        raise RecordError(f"cannot read the condition {text!r}")
    magnitude, name, relation, bound = match.groups()
    try:
        bound = float(bound)
    except ValueError:
        raise RecordError(f"the bound of {text!r} is not a number") from None
    return bool(magnitude), name, relation, bound


def read_figures(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


def check(logs, conditions):
    """Lines of the report and whether every condition held in every log."""
    if not logs:
        raise RecordError("no run logs were found")
    lines, passed = [], True
    for log in logs:
        figures = read_figures(log)
        for magnitude, name, relation, bound in conditions:
            if name not in figures:
                raise RecordError(f"{log} prints no {name}")
            value = abs(figures[name]) if magnitude else figures[name]
            held = COMPARE[relation](value, bound)
            passed &= held
            shown = f"abs {name}" if magnitude else name
            lines.append(f"{log.parent.name}: {shown} = {value:.6g} ({relation} {bound:g}) {'met' if held else 'MISSED'}")
    return lines, passed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the bench's folder of runs, one subfolder a corner or sample")
    parser.add_argument("log", help="name of the log that holds the figures (post.log or command.log)")
    parser.add_argument("conditions", nargs="+", help="'[abs] figure <= number' or '>='")
    arguments = parser.parse_args()
    try:
        conditions = [parse_condition(text) for text in arguments.conditions]
        logs = sorted(arguments.folder.glob(f"*/{arguments.log}"))
        lines, passed = check(logs, conditions)
    except RecordError as error:
        print(f"record_check: failed: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"record_check: {line}")
    print(f"record_check: {'every condition met' if passed else 'a condition was missed'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
