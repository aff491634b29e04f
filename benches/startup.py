#!/usr/bin/env python3
"""Startup bench runner."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from chain import SPICEINIT, environment, expand, log_faults  # noqa: E402

DECK = "benches/startup.sp"
RECORD = "startup.dat"

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)

# Where the gm's nets sit below the bench, by the subcircuit that holds them
PREFIXES = {"gm": "xdut.xcore.xgm.", "core": "xdut.xcore."}


def say(text):
    print(f"startup: {text}", file=sys.stderr, flush=True)


def devices(text):
    """Instance lines of every subcircuit, joined across continuations, by subcircuit name."""
    found, current = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        opening = SUBCKT.match(line)
        if opening:
            current = opening.group(1).lower()
            found.setdefault(current, [])
        elif ENDS.match(line):
            current = None
        elif current and line[:1].lower() == "x":
            found[current].append(line.split())
    return found


def gate_nets(netlist):
    """Probe names of the gm's two gates, found by what they join in either netlist.

    The extracted core names its inner nets after their position, so each gate is found as the
    net that a MIM capacitor joins to the input pin and a res_high_po resistor joins to vbias_gm.
    """
    gates = {}
    for name, lines in devices(Path(netlist).read_text(errors="replace")).items():
        resistor_ends = {word for words in lines if any("res_high_po" in word for word in words)
                         and "vbias_gm" in words[1:3] for word in words[1:3]}
        for words in lines:
            if not any("cap_mim" in word for word in words):
                continue
            for side, pin in (("p", "inp"), ("m", "inm")):
                if pin in words[1:3]:
                    other = words[2] if words[1] == pin else words[1]
                    if other in resistor_ends:
                        if name not in PREFIXES:
                            raise SystemExit(f"startup: the gm gates are in subcircuit {name}, which the bench "
                                             "cannot reach")
                        gates.setdefault(side, []).append(PREFIXES[name] + other)
    if sorted(gates) != ["m", "p"] or any(len(nets) != 1 for nets in gates.values()):
        raise SystemExit(f"startup: {netlist} does not show exactly one gm gate on each side ({gates})")
    return {f"gate_{side}": nets[0] for side, nets in gates.items()}


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")

    # Write the deck with the gate nets as this netlist names them
    nodes = gate_nets(netlist)
    say("gm gates " + ", ".join(nodes.values()))
    lines = expand(DECK, ROOT)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    text = re.sub(r"\$(gate_[pm])\b", lambda match: nodes[match.group(1)], text)
    unknown = sorted(set(re.findall(r"\$(\w+)", text)))
    if unknown:
        raise SystemExit(f"startup: no value for {', '.join(unknown)} in {DECK}")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "startup.sp").write_text(text)

    # Run the one transient
    say("supply ramp, reset and settling")
    with open(folder / "startup.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = folder / RECORD
    if result.returncode != 0 or not output.is_file() or output.stat().st_size == 0:
        raise SystemExit(f"startup: the run failed (exit {result.returncode}); see startup.log")
    faults = log_faults((folder / "startup.log").read_text(errors="replace"))
    if faults:
        raise SystemExit(f"startup: the run reported {faults[0]!r}; see startup.log")

    # Measure
    post = [sys.executable, str(ROOT / "tools" / "startup_post.py"), "--lead", "0.5e-9"]
    return subprocess.run(post).returncode


if __name__ == "__main__":
    sys.exit(main())
