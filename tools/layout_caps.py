"""Integrate-line, bank, switching-line and gm-output capacitances of the extracted core."""

import argparse
import re
from collections import Counter, defaultdict
from pathlib import Path

from measure import MeasurementError, emit, progress, run

LINES = [f"int{bank}" for bank in range(8)] + [f"int{bank}_b" for bank in range(8)]
BANK = re.compile(r"xbank_top[0-7]_[pm]$")
BANKS = 16
SWITCHING = LINES + ["share_a", "share_a_b", "share_b", "share_b_b", "reset_a", "reset_a_b", "reset_b", "reset_b_b"]
TWIN = re.compile(r"(.+_|out|in)([pm])$")
GM_OUTPUT = {"p": "out_p", "m": "out_m"}
SHARE_BUS = {"p": "outp", "m": "outm"}
GROUPS = {"a": range(0, 4), "b": range(4, 8)}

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


def neighbour_map(couplings):
    neighbours = defaultdict(dict)
    for pair, farads in couplings.items():
        first, second = pair
        neighbours[first][second] = farads
        neighbours[second][first] = farads
    return neighbours


def coupling_differences(couplings):
    """Each switching line's largest difference between its coupling to a p net and to the m twin."""
    neighbours = neighbour_map(couplings)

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


def gm_couplings(couplings, capacitors):
    """Coupling of each side's bank top plates and share bus to the gm output of that side and of
    the other, as {net: (side, own, other)} in farads."""
    neighbours = neighbour_map(couplings)
    for net in [*GM_OUTPUT.values(), *SHARE_BUS.values()]:
        if net not in neighbours:
            raise MeasurementError(f"no capacitance on {net}")

    # A top plate without exactly one capacitor is miswired, which LVS and the bank count judge
    plates = Counter(top for top, _, _ in capacitors if BANK.match(top))
    found = {}
    for side, other in (("p", "m"), ("m", "p")):
        own_output, other_output = GM_OUTPUT[side], GM_OUTPUT[other]
        for net in [f"xbank_top{bank}_{side}" for bank in range(8)] + [SHARE_BUS[side]]:
            if net.startswith("xbank") and plates[net] != 1:
                progress(f"{net} carries {plates[net]} bank capacitors, so its couplings are left to LVS")
                continue
            own = neighbours[net].get(own_output, 0.0)
            other_coupling = neighbours[net].get(other_output, 0.0)
            found[net] = side, own, other_coupling
            progress(f"{net}: {own * 1e15:.3f} fF to {own_output}, {other_coupling * 1e15:.3f} fF to {other_output}")
    return found


def group_spreads(found):
    """Spread of the own-side gm coupling over the banks of each group and side, in farads."""
    spreads = {}
    for side in GM_OUTPUT:
        for group, banks in GROUPS.items():
            values = {bank: found[f"xbank_top{bank}_{side}"][1] for bank in banks
                      if f"xbank_top{bank}_{side}" in found}
            if len(values) < 2:
                raise MeasurementError(f"group {group} on side {side} has fewer than two banks wired to one capacitor")
            low, high = min(values, key=values.get), max(values, key=values.get)
            spreads[side, group] = values[high] - values[low], high, low
            progress(f"group {group}, side {side}: banks couple {values[low] * 1e15:.3f} to "
                     f"{values[high] * 1e15:.3f} fF to {GM_OUTPUT[side]}")
    return spreads


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="flat netlist extracted with capacitance")
    parser.add_argument("--line-spread", type=float, default=1.0, help="largest spread of the lines, fF")
    parser.add_argument("--bank-error", type=float, default=0.5, help="largest bank error, percent")
    parser.add_argument("--pm-difference", type=float, default=0.2,
                        help="largest difference of a switching line's coupling to a p net and its m twin, fF")
    parser.add_argument("--top-coupling", type=float, default=0.75,
                        help="largest coupling of a bank top plate to its own side's gm output, fF")
    parser.add_argument("--gm-coupling", type=float, default=0.05,
                        help="largest coupling of a top plate to the other side's gm output, "
                             "or of a share bus to either, fF")
    parser.add_argument("--group-spread", type=float, default=0.01,
                        help="largest spread of the own-side gm coupling over the four banks of a group, fF")
    arguments = parser.parse_args()

    couplings, capacitors = read_netlist(arguments.netlist)
    lines = line_capacitances(couplings)
    for line, farads in lines.items():
        progress(f"{line}: {farads * 1e15:.3f} fF")
    errors = bank_errors(couplings, capacitors)
    found = gm_couplings(couplings, capacitors)
    spreads = group_spreads(found)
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

    # Top plates to their own gm output; every other pair against the tighter limit
    tops = [net for net in found if net.startswith("xbank")]
    top = max(tops, key=lambda net: found[net][1])
    side, top_coupling, _ = found[top]
    progress(f"worst top plate: {top}, {top_coupling * 1e15:.3f} fF to {GM_OUTPUT[side]}")
    if top_coupling * 1e15 > arguments.top_coupling:
        raise MeasurementError(f"{top} couples {top_coupling * 1e15:.3f} fF to {GM_OUTPUT[side]}, "
                               f"more than {arguments.top_coupling:g} fF")
    others = [(found[net][2], net, GM_OUTPUT["m" if found[net][0] == "p" else "p"]) for net in found]
    others += [(found[bus][1], bus, GM_OUTPUT[found[bus][0]]) for bus in SHARE_BUS.values()]
    other_coupling, net, output = max(others)
    progress(f"worst other pair: {net}, {other_coupling * 1e15:.3f} fF to {output}")
    if other_coupling * 1e15 > arguments.gm_coupling:
        raise MeasurementError(f"{net} couples {other_coupling * 1e15:.3f} fF to {output}, "
                               f"more than {arguments.gm_coupling:g} fF")
    (side, group), (group_spread, high, low) = max(spreads.items(), key=lambda item: item[1][0])
    if group_spread * 1e15 > arguments.group_spread:
        raise MeasurementError(f"banks {high} and {low} of group {group} on side {side} couple to "
                               f"{GM_OUTPUT[side]} {group_spread * 1e15:.3f} fF apart, "
                               f"more than {arguments.group_spread:g} fF")
    emit("int_spread_ff", spread)
    emit("bank_error_pct", abs(errors[worst]))
    emit("pm_difference_ff", difference * 1e15)
    emit("top_gm_ff", top_coupling * 1e15)
    emit("other_gm_ff", other_coupling * 1e15)
    emit("group_spread_ff", group_spread * 1e15)


if __name__ == "__main__":
    run(main)
