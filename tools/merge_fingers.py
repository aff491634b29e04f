"""Merge the parallel fingers of an extracted netlist into one device each."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line):
    """Nets, model and parameters of an X line of four nets, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx" or len(words) < 6 or "=" in words[5] or "=" in words[4]:
        return None
    name, drain, gate, source, body, model = words[:6]
    if "fet" not in model:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"{name}: cannot read {word!r}")
        parameters[key.lower()] = number(value)
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"{name} has no w or l")
    return name, drain, gate, source, body, model, parameters


def merge(lines):
    """Netlist lines with each group of parallel transistors written as one, and the count merged."""
    groups, order, output = {}, [], []
    for line in lines:
        device = parse_device(line)
        if device is None:
            output.append(line)
            continue
        name, drain, gate, source, body, model, parameters = device
        key = (model, gate, body, frozenset((drain, source)), round(parameters["l"], 9))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": [], "slot": len(output)}
            order.append(key)
            output.append(None)
        group = groups[key]
        if drain != group["drain"]:
            parameters["ad"], parameters["as"] = parameters.get("as", 0), parameters.get("ad", 0)
            parameters["pd"], parameters["ps"] = parameters.get("ps", 0), parameters.get("pd", 0)
        group["fingers"].append(parameters)

    merged = 0
    for key in order:
        group = groups[key]
        model, gate, body = key[0], key[1], key[2]
        fingers = group["fingers"]
        total = {name: sum(finger.get(name, 0) for finger in fingers) for name in SUMMED}
        count = sum(int(finger.get("nf", 1)) for finger in fingers)
        merged += len(fingers) - 1
        values = " ".join(f"{name}={total[name]:.6g}" for name in SUMMED)
        output[group["slot"]] = (f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                                 f"{values} l={fingers[0]['l']:.6g} nf={count}")
    return output, merged


def schematic_ports(path, name):
    """Port list of subcircuit `name` in a schematic netlist, continuation lines included."""
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return ports
    raise NetlistError(f"{path} holds no subcircuit {name}")


def rename_top(lines, name, ports):
    """Lines with the one subcircuit header replaced by `name` and `ports`."""
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise NetlistError(f"the netlist holds {len(headers)} subcircuits, one is needed")
    lines = list(lines)
    lines[headers[0]] = ".subckt " + " ".join([name] + ports)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="flat netlist written by Magic's ext2spice")
    parser.add_argument("output", type=Path)
    parser.add_argument("--schematic", type=Path, required=True, help="netlist whose subcircuit gives the ports")
    parser.add_argument("--name", required=True, help="name of the subcircuit")
    arguments = parser.parse_args()
    try:
        text = arguments.netlist.read_text()
        ports = schematic_ports(arguments.schematic, arguments.name)
        lines, merged = merge(text.splitlines())
        lines = rename_top(lines, arguments.name, ports)
    except OSError as error:
        print(f"merge_fingers: failed: cannot read {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"merge_fingers: failed: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers: {merged} fingers merged into their neighbours, {arguments.output} written", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
