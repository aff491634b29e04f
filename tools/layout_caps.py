"""Integrate-line, bank and switching-line capacitances of the extracted core."""

import argparse
import re
from collections import defaultdict
from pathlib import Path

from measure import MeasurementError, emit, progress, run

LINES = [f"int{bank}" for bank in range(8)] + [f"int{bank}_b" for bank in range(8)]
BANK = re.compile(r"xbank_top[0-7]_[pm]$")
BANKS = 16
SWITCHING = LINES + ["share_a", "share_a_b", "share_b", "share_b_b", "reset_a", "reset_a_b", "reset_b", "reset_b_b"]
TWIN = re.compile(r"(.+_|out|in)([pm])$")

# Nominal cap_mim_m3_1 of the kit: 2 fF/um2 over the drawn size grown by 0.15 um
MIM_AREA_CAP = 2e-15
MIM_GROWTH = 0.15

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MeasurementError(f"{where}: cannot read the value {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def statements(path, subckt=None):
    """Numbered lines with their continuations joined, only those inside the named subcircuit if one is given."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append([number, line])
    if subckt is None:
        return joined

    # Keep the body of the subcircuit
    body, inside = [], False
    for number, line in joined:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subckt.lower()
        elif words[0] == ".ends":
            inside = False
        elif inside:
            body.append([number, line])
    if not body:
        raise MeasurementError(f"{path.name} holds no subcircuit {subckt}")
    return body


def read_netlist(path, subckt=None):
    """Parasitic capacitance between each pair of nets, and the MIM capacitors."""
    couplings = defaultdict(float)
    capacitors = []
    for number, line in statements(path, subckt):
        where = f"{path.name} line {number}"
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) < 4:
                raise MeasurementError(f"{where}: a capacitor needs two nets and a value")
            first, second = fields[1:3]
            if first != second:
                couplings[frozenset((first, second))] += value(fields[3], where)
        elif kind == "X" and any("cap_mim_m3" in field for field in fields):
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            if "w" not in sizes or "l" not in sizes:
                raise MeasurementError(f"{where}: the capacitor has no w or l")
            width, length = value(sizes["w"], where), value(sizes["l"], where)
            area = (width + MIM_GROWTH) * (length + MIM_GROWTH)
            capacitors.append((fields[1], fields[2], MIM_AREA_CAP * area))
    if not couplings:
        raise MeasurementError(f"{path.name} holds no parasitic capacitance")
    return couplings, capacitors


def line_capacitances(couplings):
    totals = defaultdict(float)
    for pair, farads in couplings.items():
        for net in pair:
            totals[net] += farads
    missing = [line for line in LINES if line not in totals]
    if missing:
        raise MeasurementError(f"no capacitance on {', '.join(missing)}")
    return {line: totals[line] for line in LINES}


def twins(net):
    """The p net and its m twin that a net belongs to, or None for a net of both halves."""
    match = TWIN.match(net)
    if not match:
        return None
    return match[1] + "p", match[1] + "m"


def coupling_differences(couplings):
    """Each switching line's largest difference between its coupling to a p net and to the m twin."""
    neighbours = defaultdict(dict)
    for pair, farads in couplings.items():
        first, second = pair
        neighbours[first][second] = farads
        neighbours[second][first] = farads

    # A net whose twin is missing is a wiring or naming fault, which LVS and the bank count judge
    nets = set(neighbours)
    paired = {net: twins(net) for net in nets if twins(net) and set(twins(net)) <= nets}
    for net in sorted(net for net in nets if twins(net) and net not in paired):
        progress(f"{net} has no twin in the netlist, so its couplings are left to LVS")

    differences = {}
    for line in SWITCHING:
        if line not in neighbours:
            raise MeasurementError(f"no capacitance on {line}")
        coupling = neighbours[line]
        unnamed = sum(farads for net, farads in coupling.items() if "#" in net)
        if unnamed:
            progress(f"{line}: {unnamed * 1e15:.3f} fF to unnamed nets, which cannot be paired")
        pairs = sorted({paired[net] for net in coupling if net in paired})
        if not pairs:
            raise MeasurementError(f"{line} couples to no pair of p and m nets")

        worst = None
        for positive, negative in pairs:
            more, less = sorted((positive, negative), key=lambda net: -coupling.get(net, 0.0))
            difference = coupling.get(more, 0.0) - coupling.get(less, 0.0)
            if worst is None or difference > worst[0]:
                worst = difference, more, less
        difference, more, less = worst
        differences[line] = worst
        progress(f"{line}: {difference * 1e15:.3f} fF more to {more} ({coupling.get(more, 0.0) * 1e15:.3f} fF) "
                 f"than to {less} ({coupling.get(less, 0.0) * 1e15:.3f} fF)")
    return differences


def bank_errors(couplings, capacitors):
    """Extracted capacitance of each bank's top net against the device values on it, in percent."""
    banks = defaultdict(list)
    for top, bottom, device in capacitors:
        if BANK.match(top):
            banks[top, bottom].append(device)
    count = sum(len(devices) for devices in banks.values())
    if count != BANKS:
        raise MeasurementError(f"{count} bank capacitors found, where {BANKS} are drawn")
    errors = {}
    for (top, bottom), devices in sorted(banks.items()):
        device = sum(devices)
        extracted = device + couplings.get(frozenset((top, bottom)), 0.0)
        errors[top] = 100 * (extracted - device) / device
        progress(f"{top}: {extracted * 1e15:.2f} fF against {device * 1e15:.2f} fF, {errors[top]:+.3f}%")
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="flat netlist extracted with capacitance")
    parser.add_argument("--line-spread", type=float, default=1.0, help="largest spread of the lines, fF")
    parser.add_argument("--bank-error", type=float, default=0.5, help="largest bank error, percent")
    parser.add_argument("--pm-difference", type=float, default=0.2,
                        help="largest difference of a switching line's coupling to a p net and its m twin, fF")
    arguments = parser.parse_args()

    couplings, capacitors = read_netlist(arguments.netlist)
    lines = line_capacitances(couplings)
    for line, farads in lines.items():
        progress(f"{line}: {farads * 1e15:.3f} fF")
    errors = bank_errors(couplings, capacitors)
    differences = coupling_differences(couplings)

    # Judge every group before printing any figure
    low, high = min(lines, key=lines.get), max(lines, key=lines.get)
    spread = (lines[high] - lines[low]) * 1e15
    worst = max(errors, key=lambda top: abs(errors[top]))
    if spread > arguments.line_spread:
        raise MeasurementError(f"the integrate lines differ by {spread:.3f} fF ({high} against {low}), "
                               f"more than {arguments.line_spread:g} fF")
    if abs(errors[worst]) > arguments.bank_error:
        raise MeasurementError(f"{worst} is {errors[worst]:+.3f}% off its device value, "
                               f"more than {arguments.bank_error:g}%")
    line = max(differences, key=lambda name: differences[name][0])
    difference, more, less = differences[line]
    progress(f"worst switching line: {line}, {difference * 1e15:.3f} fF more to {more} than to {less}")
    if difference * 1e15 > arguments.pm_difference:
        raise MeasurementError(f"{line} couples {difference * 1e15:.3f} fF more to {more} than to {less}, "
                               f"more than {arguments.pm_difference:g} fF")
    emit("int_spread_ff", spread)
    emit("bank_error_pct", abs(errors[worst]))
    emit("pm_difference_ff", difference * 1e15)


if __name__ == "__main__":
    run(main)
