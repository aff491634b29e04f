"""Tests of the model parameters taken from the block benches."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from model_parameters import PARTS, ROUT, TIMING, couplings, figures, highpass_corner, model_parameters

CASES = Path(__file__).resolve().parent / "cases"

PARTS_LOG = """model_parts: differential transconductance 0.635 mS
gm_1m_ms = 0.635458
c_node_ff = 168.6
c_refresh_ff = 18.67
c_bank_ff = 2012.1
c_bank_spread_ff = 0.4
c_bus_ff = 156.0
c_adc_ff = 1031.9
r_switch_ohm = 458.6
"""
TIMING_LOG = "overlap_ab_ps = 191.8\noverlap_ba_ps = 230.0\noverlap_inner_ps = 195.0\nphase_errors = 0\n"


def first_order(frequencies, corner, level=0.6e-3):
    ratio = frequencies / corner
    return level * ratio / np.sqrt(1 + ratio**2)


def test_figures_are_read_by_name():
    found = figures(PARTS_LOG, PARTS, "model_parts")
    assert found["gm_1m_ms"] == pytest.approx(0.635458)
    assert found["r_switch_ohm"] == pytest.approx(458.6)
    assert "c_bank_spread_ff" not in found


def test_missing_duplicate_or_garbled_figures_fail():
    with pytest.raises(MeasurementError, match="does not print r_switch_ohm"):
        figures(PARTS_LOG.replace("r_switch_ohm = 458.6\n", ""), PARTS, "model_parts")
    with pytest.raises(MeasurementError, match="twice"):
        figures(TIMING_LOG + "overlap_ab_ps = 200\n", TIMING, "drivers_timing")
    with pytest.raises(MeasurementError, match="not a number"):
        figures("rout_100k_mohm = 13x6\n", ROUT, "rout")
    with pytest.raises(MeasurementError, match="not finite"):
        figures("rout_100k_mohm = nan\n", ROUT, "rout")
    with pytest.raises(MeasurementError, match="does not print"):
        figures("", ROUT, "rout")


@pytest.mark.parametrize("corner", [12e3, 24e3, 48e3])
def test_highpass_corner_of_a_first_order_sweep(corner):
    frequencies = np.logspace(3, 7, 41)
    assert highpass_corner(frequencies, first_order(frequencies, corner)) == pytest.approx(corner, rel=0.02)


def test_highpass_corner_needs_a_whole_sweep():
    frequencies = np.logspace(3, 7, 41)
    with pytest.raises(MeasurementError, match="never falls"):
        highpass_corner(frequencies, first_order(frequencies, 100.0))
    with pytest.raises(MeasurementError, match="does not reach"):
        highpass_corner(frequencies[:25], first_order(frequencies[:25], 20e3))
    with pytest.raises(MeasurementError, match="rising sweep"):
        highpass_corner(frequencies[::-1], first_order(frequencies, 20e3)[::-1])
    with pytest.raises(MeasurementError, match="empty"):
        highpass_corner([], [])
    bumpy = first_order(frequencies, 20e3)
    bumpy[20] = bumpy[19] * 0.9
    with pytest.raises(MeasurementError, match="steadily"):
        highpass_corner(frequencies, bumpy)


def test_parameters_in_si_units_with_each_boundary_in_place():
    parts = figures(PARTS_LOG, PARTS, "model_parts")
    timing = figures(TIMING_LOG, TIMING, "drivers_timing")
    parameters = model_parameters(parts, {"rout_100k_mohm": 1346.0}, timing, 20e3, 0.02, 0.5, (1.75e-15, 1.64e-15))
    assert parameters.GM == pytest.approx(0.635458e-3 * math.sqrt(1 + 0.02**2))
    assert parameters.C_BANK == pytest.approx(2.0121e-12)
    assert parameters.C_ADC == pytest.approx(1.0319e-12)
    assert parameters.R_OUT == pytest.approx(1.346e9)
    assert parameters.R_SWITCH == pytest.approx(458.6)
    assert parameters.OVERLAP_AB == pytest.approx(191.8e-12)
    assert parameters.OVERLAP_BA == pytest.approx(230.0e-12)
    assert parameters.OVERLAP == pytest.approx(195.0e-12)
    assert parameters.CLEAR_RESIDUE == pytest.approx(2e-4)
    assert parameters.RESET_RESIDUE == pytest.approx(5e-3)
    assert (parameters.C_COUPLE_BANK, parameters.C_COUPLE_BUS) == (1.75e-15, 1.64e-15)

    swapped = figures("overlap_ab_ps = 230.0\noverlap_ba_ps = 191.8\noverlap_inner_ps = 195.0\n", TIMING, "t")
    parameters = model_parameters(parts, {"rout_100k_mohm": 1346.0}, swapped, 20e3, 0.02, 0.5, (0.0, 0.0))
    assert (parameters.OVERLAP_AB, parameters.OVERLAP_BA) == pytest.approx((230.0e-12, 191.8e-12))


def test_a_negative_resistance_fails():
    parts = figures(PARTS_LOG, PARTS, "model_parts")
    timing = figures(TIMING_LOG, TIMING, "drivers_timing")
    with pytest.raises(MeasurementError, match="resistances must be positive"):
        model_parameters(parts, {"rout_100k_mohm": -28.0}, timing, 20e3, 0.0, 0.0, (0.0, 0.0))


def core(tops=None, buses=None, extra=()):
    """An extracted core whose bank tops couple 1.75 fF and share buses 1.64 fF to their own gm output,
    or the couplings in fF that `tops` and `buses` give, keyed by net and output."""
    tops = tops or {}
    buses = buses or {}
    lines = ["* core as extracted", ".subckt core vdd vss out_p out_m outp outm"]
    for side in "pm":
        for bank in range(8):
            top = f"xbank_top{bank}_{side}"
            lines.append(f"X{top} {top} vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47")
            lines.append(f"C{top} {top} out_{side} {tops.get((top, f'out_{side}'), 1.75)}f")
        lines.append(f"Cbus_{side} out{side} out_{side} {buses.get((f'out{side}', f'out_{side}'), 1.64)}f")
    for (net, output), farads in {**tops, **buses}.items():
        if net[-1] != output[-1]:
            lines.append(f"C{net}_{output} {net} {output} {farads}f")
    return "\n".join([*lines, *extra, ".ends core"]) + "\n"


def write(folder, text, name="cells.spice"):
    path = folder / name
    path.write_text(text)
    return path


def test_couplings_known_answer(capsys):
    # Banks: 14.00 fF on the p side, 14.15 fF less 0.10 fF to out_p on the m side; buses 1.60 fF,
    # and 1.70 fF less 0.04 fF. A pair split over two capacitors adds up, and the bias's capacitor
    # between out_p and outp lies outside the core.
    bank, bus = couplings(CASES / "couplings_extracted.spice")
    assert bank == pytest.approx(28.05e-15 / 16, rel=1e-9)
    assert bus == pytest.approx(1.63e-15, rel=1e-9)
    reported = capsys.readouterr().err
    assert "xbank_top5_p: 1.800 fF to out_p, 0.000 fF to out_m" in reported
    assert "xbank_top6_m: 1.750 fF to out_m, 0.100 fF to out_p" in reported
    assert "bank top plates: 1.753 fF on average, 0.250 fF apart (xbank_top3_m 1.900 fF, xbank_top6_m 1.650 fF)" in reported
    assert "share bus: 1.630 fF on average, outp 1.600 fF, outm 1.660 fF" in reported


@pytest.mark.parametrize("tops, high, low", [
    ({("xbank_top0_p", "out_p"): 2.0, ("xbank_top7_m", "out_m"): 1.5}, "xbank_top0_p 2.000 fF", "xbank_top7_m 1.500 fF"),
    ({("xbank_top0_p", "out_p"): 1.5, ("xbank_top7_m", "out_m"): 2.0}, "xbank_top7_m 2.000 fF", "xbank_top0_p 1.500 fF"),
])
def test_bank_spread_names_both_ends(tmp_path, capsys, tops, high, low):
    bank, bus = couplings(write(tmp_path, core(tops)))
    assert bank == pytest.approx((14 * 1.75 + 3.5) * 1e-15 / 16, rel=1e-9)
    assert bus == pytest.approx(1.64e-15, rel=1e-9)
    assert f"0.500 fF apart ({high}, {low})" in capsys.readouterr().err


def test_coupling_to_the_other_side_counts_against(tmp_path, capsys):
    bank, bus = couplings(write(tmp_path, core(buses={("outm", "out_p"): 0.64, ("outp", "out_m"): 0.64})))
    assert bank == pytest.approx(1.75e-15, rel=1e-9)
    assert bus == pytest.approx(1.0e-15, rel=1e-9)
    reported = capsys.readouterr().err
    assert "bank top plates: 1.750 fF each" in reported
    assert "outp: 1.640 fF to out_p, 0.640 fF to out_m" in reported


def test_bank_without_a_capacitor_to_its_output_couples_by_nothing(tmp_path, capsys):
    text = "".join(line + "\n" for line in core().splitlines() if not line.startswith("Cxbank_top2_m "))
    bank, _ = couplings(write(tmp_path, text))
    assert bank == pytest.approx(15 * 1.75e-15 / 16, rel=1e-9)
    assert "xbank_top2_m: 0.000 fF to out_m" in capsys.readouterr().err


def test_schematic_core_has_no_coupling(tmp_path):
    text = "* bank array\n.subckt bank_array vdd vss out_p out_m outp outm\n.ends bank_array\n"
    assert couplings(write(tmp_path, text)) == (0.0, 0.0)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("out_p 1.64f", "out_p 1.6x4f"), "cannot read the value '1.6x4f'"),
    (lambda text: text.replace("Xxbank_top4_m xbank_top4_m", "* dropped"), "no bank capacitor on xbank_top4_m"),
    (lambda text: "".join(line + "\n" for line in text.splitlines() if "outm" not in line.split()[1:3]),
     "no parasitic capacitance on outm"),
    (lambda text: text.replace(".subckt core ", ".subckt core_flat "), "no subcircuit core"),
    (lambda text: "* nothing of the core\n.subckt gm vdd vss\n.ends gm\n", "neither the bank array nor"),
])
def test_garbled_or_partial_netlist_fails(tmp_path, change, words):
    with pytest.raises(MeasurementError) as failure:
        couplings(write(tmp_path, change(core())))
    assert words in str(failure.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        couplings(tmp_path / "absent.spice")
