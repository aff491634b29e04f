"""Tests of the real-number model."""

import math

import numpy as np
import pytest

from adc_samples import interleave_spur_dbc
from measure import MeasurementError
from model_run import Model, ModelParameters, after
from sinefit import fit_sine

AMP = 0.02
START = 0.54e-6
WINDOW = 25e-9
CLOCK = 6.25e-9
SECOND_FRAME = 403.125e-9

# Parameters of the model bench at tt on the extracted core of commit 497cdbe (doc/model.rst)
TYPICAL = dict(GM=0.628e-3 * math.sqrt(1 + 0.0236**2), F_HIGHPASS=23.6e3, R_OUT=1346e6, C_BANK=2012e-15,
               C_NODE=168.6e-15, C_REFRESH=18.7e-15, C_BUS=156.0e-15, C_ADC=1032e-15, R_SWITCH=459.0,
               RESET_RESIDUE=4.2e-5, CLEAR_RESIDUE=1e-7, OVERLAP=208.4e-12, OVERLAP_AB=185.1e-12,
               OVERLAP_BA=185.1e-12)


def dc_gain_db(parameters, folder):
    _, values = Model(parameters, folder).samples(dc=0.01, start=0.0, stop=1.2e-6)
    return 20 * math.log10(values[-1] / 0.01)


def tone(model, frequency, stop=2.47e-6):
    return after(*model.samples(AMP, frequency, stop=stop), START)


def null_depth_db(model):
    """Worst-phase depth of the 40 MHz null against the 1 MHz amplitude."""
    times, values = tone(model, 1e6)
    amplitude = fit_sine(times, values, 1e6).amplitude
    residues = [np.mean(after(*model.samples(AMP, 40e6, start=start, stop=1.47e-6), START)[1])
                for start in (240e-9, 246.25e-9)]
    return 20 * math.log10(amplitude / math.hypot(*residues))


def decimation_null_db(model):
    """Worst-phase depth of the 10 MHz null against the 1 MHz amplitude, from two phases 90 degrees apart."""
    times, values = tone(model, 1e6)
    amplitude = fit_sine(times, values, 1e6).amplitude
    quiet = np.mean(after(*model.samples(stop=1.47e-6), START)[1])
    residues = [np.mean(after(*model.samples(AMP, 10e6, start=start, stop=1.47e-6), START)[1]) - quiet
                for start in (240e-9, 265e-9)]
    return 20 * math.log10(amplitude / math.hypot(*residues))


def test_unit_gain_at_dc(tmp_path):
    # 0.7 mS x 25 ns / 2 pF x 8 pF / 9 pF is 7.78, or 17.82 dB
    gain = dc_gain_db(ModelParameters(GM=0.7e-3, C_BANK=2e-12, C_ADC=1e-12), tmp_path)
    assert gain == pytest.approx(17.82, abs=0.005)


def test_four_window_sinc(tmp_path):
    # Four 25 ns windows summed: 2.5 MHz falls by sinc(0.25), 0.912 dB
    model = Model(ModelParameters(), tmp_path)
    times, values = tone(model, 2.5e6)
    gain = 20 * math.log10(fit_sine(times, values, 2.5e6).amplitude / AMP)
    assert gain == pytest.approx(20 * math.log10(7.7778 * math.sin(math.pi / 4) / (math.pi / 4)), abs=0.01)


def test_null_depth_follows_the_leak(tmp_path):
    # Residue 1 / (2 pi 40 MHz R C): 66.1 dB at 4 Mohm, 6 dB more at twice the resistance
    shallow = null_depth_db(Model(ModelParameters(R_OUT=4e6), tmp_path / "a"))
    deep = null_depth_db(Model(ModelParameters(R_OUT=8e6), tmp_path / "b"))
    assert shallow == pytest.approx(20 * math.log10(2 * math.pi * 40e6 * 4e6 * 2e-12), abs=0.5)
    assert deep - shallow == pytest.approx(6.02, abs=0.3)


def test_refresh_share_is_a_gain_term(tmp_path):
    # The integrated charge spreads over the bank and the set, and the fresh set joins before
    # the bank leaves: C / (C + Cr) twice
    plain = dc_gain_db(ModelParameters(OVERLAP=1e-12, OVERLAP_AB=1e-12, OVERLAP_BA=1e-12), tmp_path / "a")
    shared = dc_gain_db(ModelParameters(C_REFRESH=20e-15, OVERLAP=1e-12, OVERLAP_AB=1e-12, OVERLAP_BA=1e-12),
                        tmp_path / "b")
    assert shared - plain == pytest.approx(40 * math.log10(2e-12 / 2.02e-12), abs=0.002)


def test_group_boundary_overlaps_set_the_spur(tmp_path):
    common = dict(R_SWITCH=400.0, C_NODE=250e-15, OVERLAP=200e-12)
    spurs = {}
    for name, (ab, ba) in {"equal": (200e-12, 200e-12), "ab": (230e-12, 200e-12), "ba": (200e-12, 230e-12)}.items():
        model = Model(ModelParameters(OVERLAP_AB=ab, OVERLAP_BA=ba, **common), tmp_path / name)
        spurs[name] = interleave_spur_dbc(*tone(model, 1e6), 1e6)
    assert spurs["equal"] < -100
    assert spurs["ab"] > -60
    assert spurs["ba"] == pytest.approx(spurs["ab"], abs=1.0)


def test_bad_parameters_fail(tmp_path):
    with pytest.raises(MeasurementError, match="positive"):
        Model(ModelParameters(GM=0.0), tmp_path)
    with pytest.raises(MeasurementError, match="below zero"):
        Model(ModelParameters(C_BUS=-1e-15), tmp_path)
    with pytest.raises(MeasurementError, match="before its clock edge"):
        Model(ModelParameters(OVERLAP_BA=-1e-12), tmp_path)
    with pytest.raises(MeasurementError, match="finite"):
        Model(ModelParameters(R_OUT=float("nan")), tmp_path)


def test_too_short_a_run_fails(tmp_path):
    model = Model(ModelParameters(), tmp_path)
    with pytest.raises(MeasurementError, match="too few"):
        tone(model, 1e6, stop=0.7e-6)


@pytest.mark.parametrize("level", [0.01, -0.02])
@pytest.mark.parametrize("bank, bus", [(0.0, 2e-15), (2e-15, 0.0), (1e-15, 3e-15)])
def test_coupled_charge_moves_the_sampled_group(tmp_path, bank, bus, level):
    # Group A shares from clock 17 and the ADC samples it from clock 18 to 23. A DC input from clock
    # 21 of the second frame, with nothing integrated before, ramps the gm output by GM v 2 Tclk / C
    # up to the end of the sample, and the coupled charge alone moves the group:
    # (4 Cc_bank + Cc_bus) dv / (4 C + C_BUS + C_ADC + 4 Cc_bank + Cc_bus)
    model = Model(ModelParameters(C_BUS=0.5e-12, C_COUPLE_BANK=bank, C_COUPLE_BUS=bus), tmp_path)
    times, values = model.samples(dc=level, start=SECOND_FRAME + 21 * CLOCK, stop=0.6e-6)
    swing = 0.7e-3 * level * 2 * CLOCK / 2e-12
    coupled = 4 * bank + bus
    assert times[-1] == pytest.approx(SECOND_FRAME + 23 * CLOCK, abs=1e-12)
    assert np.all(values[:-1] == 0.0)
    assert values[-1] == pytest.approx(coupled * swing / (8e-12 + 0.5e-12 + 1e-12 + coupled), rel=1e-6)


def test_present_couplings_fill_the_decimation_null(tmp_path):
    # The extracted core couples 1.751 fF from each bank top and 1.637 fF from the share bus, and
    # reads 59.2 dB at tt at the worst phase
    clean = decimation_null_db(Model(ModelParameters(**TYPICAL), tmp_path / "clean"))
    coupled = decimation_null_db(Model(ModelParameters(**TYPICAL, C_COUPLE_BANK=1.751e-15, C_COUPLE_BUS=1.637e-15),
                                       tmp_path / "coupled"))
    print(f"10 MHz null at the worst phase: {clean:.1f} dB without the couplings, {coupled:.1f} dB with them")
    assert clean > 90
    assert coupled == pytest.approx(59.2, abs=3)
