#!/usr/bin/env python3
"""Known-answer run of the null depth."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402

LEAK = "sky130_fd_pr__res_high_po w=0.35 l=1000"
COARSE_STEP = {"reltol": "1e-3", "tstep": "100p", "tmax": "12.5n"}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def with_leak(deck):
    """The chain deck with a 1 Mohm res_high_po from each gm output to vcm inside the top."""
    lines = [f"xknown_leak_p out_p vcm vss {LEAK}", f"xknown_leak_m out_m vcm vss {LEAK}"]
    text, count = re.subn(r"^\.ends aitsinc\b", "\n".join(lines) + "\n.ends aitsinc", deck, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit("known_answer: the deck does not hold the top subcircuit aitsinc once")
    return text


def runs(prefix, settings):
    return {f"{prefix}quiet": (0, "1e6", "240n", chain.NULL_STOP, settings),
            **{f"{prefix}null_{phase}": (chain.AMP, "40e6", start, chain.NULL_STOP, settings)
               for phase, start in chain.TONE_START.items()}}


def parts(folder, header, netlist):
    """Leak resistance and node capacitance at this corner, from their own deck."""
    place = folder / "parts"
    place.mkdir(exist_ok=True)
    (place / ".spiceinit").write_text("\n".join(chain.SPICEINIT) + "\n")
    (place / "parts.sp").write_text(chain.deck_text(header, netlist, "benches/known_answer_parts.sp"))
    result = subprocess.run(["ngspice", "-b", "parts.sp"], cwd=place, capture_output=True, text=True)
    (place / "parts.log").write_text(result.stdout + result.stderr)
    faults = chain.log_faults(result.stdout + result.stderr)
    if result.returncode != 0 or faults:
        raise SystemExit(f"known_answer: the parts deck failed; see parts/parts.log")
    figures = {name: value for name, value in FIGURE.findall(result.stdout)}
    missing = {"leak_ohm", "node_cap_f"} - figures.keys()
    if missing:
        raise SystemExit(f"known_answer: the parts deck printed no {', '.join(sorted(missing))}")
    chain.say(f"leak {float(figures['leak_ohm']) / 1e6:.4g} Mohm, node {float(figures['node_cap_f']) * 1e12:.4g} pF")
    return figures["leak_ohm"], figures["node_cap_f"]


def main():
    folder = Path(chain.environment("SIGNOFF_DIR"))
    header = chain.environment("SIGNOFF_HEADER")
    netlist = chain.environment("SIGNOFF_NETLIST")
    deck = chain.deck_text(header, netlist)
    nodes = chain.bank_nodes(netlist)
    leak_ohm, node_cap = parts(folder, header, netlist)

    # Run the null records with and without the leak, and the 1 MHz tone for the reference
    chain.simulate(folder, deck, {**runs("", chain.COARSE),
                                  "tone_1m": (chain.AMP, "1e6", "240n", chain.NULL_STOP, chain.COARSE)}, nodes)
    chain.simulate(folder, with_leak(deck), runs("leak_", chain.COARSE), nodes)

    # Repeat both with a deliberately coarse step, which must move the figure
    chain.simulate(folder, deck, runs("coarse_", COARSE_STEP), nodes)
    chain.simulate(folder, with_leak(deck), runs("coarse_leak_", COARSE_STEP), nodes)

    post = [sys.executable, str(ROOT / "tools" / "known_answer_post.py"), "--amp", str(chain.AMP),
            "--freq", "1e6", "--start", str(chain.START), "--delay", str(chain.DELAY),
            "--leak-ohm", leak_ohm, "--node-cap", node_cap]
    return subprocess.run(post).returncode


if __name__ == "__main__":
    sys.exit(main())
