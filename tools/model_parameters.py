"""Model parameters from the block benches' figures."""

import math
import re
from pathlib import Path

import numpy as np

from layout_caps import read_netlist
from measure import MeasurementError, finite_number, progress
from model_run import ModelParameters

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TOP_PLATES = [f"xbank_top{bank}_{side}" for side in "pm" for bank in range(8)]
GM_OUTPUT = {"p": "out_p", "m": "out_m"}
SHARE_BUS = {"p": "outp", "m": "outm"}

PARTS = ("gm_1m_ms", "c_node_ff", "c_refresh_ff", "c_bank_ff", "c_bus_ff", "c_adc_ff", "r_switch_ohm")
ROUT = ("rout_100k_mohm",)
TIMING = ("overlap_ab_ps", "overlap_ba_ps", "overlap_inner_ps")


def figures(text, names, source):
    """The named 'name = number' figures of a log; every one must be there, once, and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasurementError(f"{source} prints {name} twice")
        found[name] = finite_number(value, f"{source}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source} does not print {', '.join(missing)}")
    return found


def highpass_corner(frequencies, magnitudes, reference=1e6):
    """Frequency below the reference at which the magnitude is 3 dB under its value there (Hz)."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if frequencies.shape != magnitudes.shape or frequencies.size < 2:
        raise MeasurementError("the transconductance sweep is empty or uneven")
    if np.any(np.diff(frequencies) <= 0) or np.any(magnitudes <= 0):
        raise MeasurementError("the transconductance sweep is not a rising sweep of positive magnitudes")
    if not frequencies[0] <= reference <= frequencies[-1]:
        raise MeasurementError(f"the sweep does not reach {reference:g} Hz")
    rising = magnitudes[frequencies <= reference]
    if np.any(np.diff(rising) < -1e-6 * rising[1:]):
        raise MeasurementError("the transconductance does not rise steadily up to the reference")
    level = np.exp(np.interp(np.log(reference), np.log(frequencies), np.log(magnitudes))) / math.sqrt(2)
    below = np.flatnonzero((frequencies < reference) & (magnitudes < level))
    if below.size == 0:
        raise MeasurementError("the transconductance never falls 3 dB below its 1 MHz value")
    low = below[-1]
    high = low + 1
    fraction = (math.log(level) - math.log(magnitudes[low])) / (math.log(magnitudes[high]) - math.log(magnitudes[low]))
    return math.exp(math.log(frequencies[low]) + fraction * (math.log(frequencies[high]) - math.log(frequencies[low])))


def couplings(netlist):
    """C_COUPLE_BANK and C_COUPLE_BUS from the core in a netlist (F).

    Each is the mean coupling of the bank top plates, or of the two share buses, to the gm output
    of their own side less that to the other side's, since the outputs swing in antiphase. The
    schematic core has none.
    """
    path = Path(netlist)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not re.search(r"\bxbank_top0_p\b", text):
        if re.search(r"^\s*\.subckt\s+bank_array\b", text, re.IGNORECASE | re.MULTILINE):
            progress(f"{path.name}: schematic core, no coupling to the gm outputs")
            return 0.0, 0.0
        raise MeasurementError(f"{path} holds neither the bank array nor its extracted top plates")

    # Every bank and output must be there; a pair without a capacitor couples by nothing
    pairs, capacitors = read_netlist(path, "core")
    banks = {top for top, _, _ in capacitors}
    missing = [top for top in TOP_PLATES if top not in banks]
    if missing:
        raise MeasurementError(f"{path.name} has no bank capacitor on {', '.join(missing)}")
    nets = {net for pair in pairs for net in pair}
    absent = [net for net in [*GM_OUTPUT.values(), *SHARE_BUS.values()] if net not in nets]
    if absent:
        raise MeasurementError(f"{path.name} holds no parasitic capacitance on {', '.join(absent)}")

    def coupling(net, side):
        outputs = [GM_OUTPUT[side], GM_OUTPUT["m" if side == "p" else "p"]]
        own, other = (pairs.get(frozenset((net, output)), 0.0) for output in outputs)
        progress(f"{net}: {own * 1e15:.3f} fF to {outputs[0]}, {other * 1e15:.3f} fF to {outputs[1]}")
        return own - other

    tops = {top: coupling(top, top[-1]) for top in TOP_PLATES}
    buses = {bus: coupling(bus, side) for side, bus in SHARE_BUS.items()}

    # Report the spread and take the mean
    high, low = max(tops, key=tops.get), min(tops, key=tops.get)
    bank, bus = sum(tops.values()) / len(tops), sum(buses.values()) / len(buses)
    if tops[high] == tops[low]:
        progress(f"bank top plates: {bank * 1e15:.3f} fF each")
    else:
        progress(f"bank top plates: {bank * 1e15:.3f} fF on average, {(tops[high] - tops[low]) * 1e15:.3f} fF apart "
                 f"({high} {tops[high] * 1e15:.3f} fF, {low} {tops[low] * 1e15:.3f} fF)")
    progress(f"share bus: {bus * 1e15:.3f} fF on average, outp {buses['outp'] * 1e15:.3f} fF, "
             f"outm {buses['outm'] * 1e15:.3f} fF")
    return bank, bus


def model_parameters(parts, rout, timing, corner, clear_pct, reset_pct, coupling):
    """The model's parameters from the parts, rout and drivers_timing figures and the netlist's
    couplings (SI units)."""
    if not (parts["gm_1m_ms"] > 0 and parts["c_bank_ff"] > 0 and parts["c_adc_ff"] > 0):
        raise MeasurementError("transconductance, bank and ADC capacitance must be positive")
    if not (rout["rout_100k_mohm"] > 0 and parts["r_switch_ohm"] > 0):
        raise MeasurementError("the output and switch resistances must be positive")
    # The transconductance at 1 MHz already carries the high-pass there; take it back out
    highpass = math.sqrt(1 + (corner / 1e6) ** 2)
    return ModelParameters(
        GM=parts["gm_1m_ms"] * 1e-3 * highpass,
        F_HIGHPASS=corner,
        R_OUT=rout["rout_100k_mohm"] * 1e6,
        C_BANK=parts["c_bank_ff"] * 1e-15,
        C_NODE=max(parts["c_node_ff"], 0.0) * 1e-15,
        C_REFRESH=max(parts["c_refresh_ff"], 0.0) * 1e-15,
        C_BUS=max(parts["c_bus_ff"], 0.0) * 1e-15,
        C_ADC=parts["c_adc_ff"] * 1e-15,
        C_COUPLE_BANK=coupling[0],
        C_COUPLE_BUS=coupling[1],
        R_SWITCH=parts["r_switch_ohm"],
        RESET_RESIDUE=abs(reset_pct) / 100,
        CLEAR_RESIDUE=abs(clear_pct) / 100,
        OVERLAP=timing["overlap_inner_ps"] * 1e-12,
        OVERLAP_AB=timing["overlap_ab_ps"] * 1e-12,
        OVERLAP_BA=timing["overlap_ba_ps"] * 1e-12,
    )
