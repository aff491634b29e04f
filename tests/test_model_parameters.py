"""Tests of the model parameters taken from the block benches."""

import math

import numpy as np
import pytest

from measure import MeasurementError
from model_parameters import PARTS, ROUT, TIMING, figures, highpass_corner, model_parameters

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
    parameters = model_parameters(parts, {"rout_100k_mohm": 1346.0}, timing, 20e3, 0.02, 0.5)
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

    swapped = figures("overlap_ab_ps = 230.0\noverlap_ba_ps = 191.8\noverlap_inner_ps = 195.0\n", TIMING, "t")
    parameters = model_parameters(parts, {"rout_100k_mohm": 1346.0}, swapped, 20e3, 0.02, 0.5)
    assert (parameters.OVERLAP_AB, parameters.OVERLAP_BA) == pytest.approx((230.0e-12, 191.8e-12))


def test_a_negative_resistance_fails():
    parts = figures(PARTS_LOG, PARTS, "model_parts")
    timing = figures(TIMING_LOG, TIMING, "drivers_timing")
    with pytest.raises(MeasurementError, match="resistances must be positive"):
        model_parameters(parts, {"rout_100k_mohm": -28.0}, timing, 20e3, 0.0, 0.0)
