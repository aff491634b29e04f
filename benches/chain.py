#!/usr/bin/env python3
"""Chain bench runner."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from adc_samples import read_samples  # noqa: E402
from chain_post import null_name  # noqa: E402
from measure import MeasurementError  # noqa: E402

AMP = 0.02
START = 0.54e-6
DELAY = 5e-9
NULL_STOP = 1.47e-6
# The fine rerun holds the first five null samples; the post script compares it over those
FINE_STOP = 0.97e-6
TONE_STOP = 2.47e-6
COARSE = {"reltol": "1e-3", "tstep": "25p", "tmax": "125p"}
FINE = {"reltol": "1e-4", "tstep": "12.5p", "tmax": "62.5p"}
TONE_START = {"0": "240n", "90": "246.25n"}
FIRST_NULL_TONE = "40e6"
POLL_SECONDS = 1
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


# ngspice goes on after an error in the control section, and d_cosim only warns when it stops
LOG_FAULTS = re.compile(r"^\s*Error\b|mismatched XSPICE/co-simulator")


def say(text):
    print(f"chain: {text}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"chain: {name} is not set")
    return value


def expand(path, root):
    """Deck text with every .include of a project file written in place."""
    lines = []
    for line in (root / path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            lines += expand(match.group(1), root)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def log_faults(text):
    """Lines of an ngspice log that void its run."""
    return [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]


def deck_text(header, netlist, path="benches/chain.sp"):
    lines = expand(path, ROOT)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def bank_nodes(netlist):
    """Probe names of the top plates of banks 0 and 4, as the core's netlist spells them."""
    text = Path(netlist).read_text(errors="replace")
    if re.search(r"\bxbank_top0_p\b", text):
        prefix = "xdut.xcore.xbank_top"
    elif re.search(r"^\s*\.subckt\s+bank_array\b", text, re.IGNORECASE | re.MULTILINE):
        prefix = "xdut.xcore.xbank.top"
    else:
        raise SystemExit(f"chain: {netlist} holds neither the bank array nor its extracted top plates")
    return {f"bank{bank}_{side}": f"{prefix}{bank}_{side}" for bank in (0, 4) for side in "pm"}


def start(folder, deck, run, tone_amp, tone_freq, tone_start, stop, settings, nodes):
    """Start one transient in its own folder and return its process."""
    say(f"{run}: {tone_amp} V at {tone_freq} Hz from {tone_start}, reltol {settings['reltol']}")
    values = dict(settings, **nodes, record=f"{run}.dat", residue="residue.dat", tone_amp=tone_amp,
                  tone_freq=tone_freq, tone_start=tone_start, tstop=stop)

    # Write this run's deck; ngspice's option command takes no variables
    text = re.sub(r"\$(\w+)", lambda match: str(values.get(match.group(1), match.group(0))), deck)
    unknown = sorted(set(re.findall(r"\$(\w+)", text)))
    if unknown:
        raise SystemExit(f"chain: no value for {', '.join(unknown)} in benches/chain.sp")
    place = folder / run
    place.mkdir(exist_ok=True)
    (place / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (place / f"{run}.sp").write_text(text)
    log = open(place / f"{run}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{run}.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process


def finish(folder, run, process):
    """Wait for a transient, check it, and move its records into the bench folder."""
    code = process.wait()
    place = folder / run
    output = place / f"{run}.dat"
    if code != 0 or not output.is_file() or output.stat().st_size == 0:
        raise SystemExit(f"chain: the {run} run failed (exit {code}); see {run}/{run}.log")
    faults = log_faults((place / f"{run}.log").read_text(errors="replace"))
    if faults:
        raise SystemExit(f"chain: the {run} run reported {faults[0]!r}; see {run}/{run}.log")
    output.replace(folder / f"{run}.dat")
    say(f"{run}: done")


def simulate(folder, deck, runs, nodes, jobs=None):
    """Run transients side by side, one ngspice process and folder each, at most `jobs` at once."""
    # Start the longest records first, so that the last free slot does not wait on one of them
    waiting = sorted(runs.items(), key=lambda item: -item[1][3])
    limit = jobs or len(waiting)
    running = {}
    try:
        while waiting or running:
            while waiting and len(running) < limit:
                run, arguments = waiting.pop(0)
                running[run] = start(folder, deck, run, *arguments, nodes)
            ended = [run for run, process in running.items() if process.poll() is not None]
            if not ended:
                time.sleep(POLL_SECONDS)
            for run in ended:
                finish(folder, run, running.pop(run))
    finally:
        for process in running.values():
            if process.poll() is None:
                process.kill()


def tone_runs(nulls):
    """The tone-free run, both phases of each null and the 1 MHz tone, keyed by run name.

    `nulls` maps each null's tone frequency to the start time of each phase.
    """
    runs = {"quiet": (0, "1e6", "240n", NULL_STOP, COARSE)}
    for frequency, starts in nulls.items():
        for phase, start_time in starts.items():
            runs[null_name(float(frequency), phase)] = (AMP, frequency, start_time, NULL_STOP, COARSE)
    runs["tone_1m"] = (AMP, "1e6", "240n", TONE_STOP, COARSE)
    return runs


def worse_phase(folder):
    _, quiet = read_samples(folder / "quiet.dat", START, DELAY)
    errors = {}
    for phase in TONE_START:
        _, values = read_samples(folder / f"null_{phase}.dat", START, DELAY)
        errors[phase] = abs(values.mean() - quiet.mean())
    say("null residue " + ", ".join(f"{error * 1e6:.2f} uV at {phase} degrees" for phase, error in errors.items()))
    return max(errors, key=errors.get)


def fine_rerun(folder, deck, nodes):
    (folder / "tone_1m" / "residue.dat").replace(folder / "residue.dat")

    # Rerun the worse null phase with a tenth of the tolerance and half the step
    try:
        phase = worse_phase(folder)
    except MeasurementError as error:
        raise SystemExit(f"chain: {error}")
    simulate(folder, deck, {f"null_{phase}_fine": (AMP, FIRST_NULL_TONE, TONE_START[phase], FINE_STOP, FINE)}, nodes)


def run_bench(runs, post, jobs=None, follow=None):
    """Run `runs` at this corner, then `follow` on their records, then the post script and its arguments."""
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    deck = deck_text(environment("SIGNOFF_HEADER"), netlist)
    nodes = bank_nodes(netlist)

    simulate(folder, deck, runs, nodes, jobs)
    if follow:
        follow(folder, deck, nodes)

    # Measure
    script, *arguments = post
    command = [sys.executable, str(ROOT / "tools" / script), "--amp", str(AMP), "--freq", "1e6",
               "--start", str(START), "--delay", str(DELAY), *arguments]
    return subprocess.run(command).returncode


def main():
    # Run the tone-free, null and 1 MHz transients side by side, then the fine rerun
    return run_bench(tone_runs({FIRST_NULL_TONE: TONE_START}), ["chain_post.py"], follow=fine_rerun)


if __name__ == "__main__":
    sys.exit(main())
