"""Tests of the boost loop phase margin script."""

import math

import numpy as np
import pytest

FREQUENCY = 10 ** np.arange(3, 10.01, 0.05)


def write_loop(folder, helpers, name, gain):
    return helpers.wrdata(folder / f"loop_{name}.dat", ["frequency", "tloop", "tloop"],
                          [FREQUENCY, gain.real, gain.imag])


def shaped(level_knots, phase_knots):
    """Loop gain whose level (dB) and phase (degrees) are piecewise linear in log frequency."""
    position = np.log10(FREQUENCY)
    level = np.interp(position, *zip(*level_knots))
    phase = np.interp(position, *zip(*phase_knots))
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def two_pole(frequency, dc_gain=2000.0, first=20e3, second=150e6):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_answer():
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(two_pole(low))), low


def test_two_pole_loop(tmp_path, helpers):
    write_loop(tmp_path, helpers, "ncas_p", two_pole(FREQUENCY))
    found = helpers.figures(helpers.run("loop_margin.py", "ncas_p", folder=tmp_path))
    margin, unity = two_pole_answer()
    assert 40 < margin < 80
    assert found["pm_ncas_p"] == pytest.approx(margin, abs=0.3)
    assert found["ugf_ncas_p_mhz"] == pytest.approx(unity / 1e6, rel=0.01)


LEVEL = [(3, 40), (6.25, -10), (7.05, 6), (7.55, -20), (10, -70)]
CROSSINGS = [3 + 3.25 * 40 / 50, 6.25 + 0.8 * 10 / 16, 7.05 + 0.5 * 6 / 26]


@pytest.mark.parametrize("phase_knots, worst", [
    ([(3, -90), (6, -100), (7, -140), (8, -200), (10, -250)], 2),
    ([(3, -90), (5, -160), (6, -120), (7, -110), (8, -150), (10, -160)], 0),
])
def test_worst_of_several_crossings(tmp_path, helpers, phase_knots, worst):
    write_loop(tmp_path, helpers, "pcas_m", shaped(LEVEL, phase_knots))
    found = helpers.figures(helpers.run("loop_margin.py", "pcas_m", folder=tmp_path))
    margins = [180 + np.interp(at, *zip(*phase_knots)) for at in CROSSINGS]
    assert int(np.argmin(margins)) == worst
    assert found["pm_pcas_m"] == pytest.approx(margins[worst], abs=1e-3)
    assert found["ugf_pcas_m_mhz"] == pytest.approx(10 ** CROSSINGS[worst] / 1e6, rel=1e-5)


def test_phase_is_unwrapped_past_180_degrees(tmp_path, helpers):
    phase_knots = [(3, -90), (5, -170), (6, -200), (10, -260)]
    write_loop(tmp_path, helpers, "pcas_p", shaped([(3, 40), (6.25, -10), (10, -80)], phase_knots))
    found = helpers.figures(helpers.run("loop_margin.py", "pcas_p", folder=tmp_path))
    assert found["pm_pcas_p"] == pytest.approx(180 + np.interp(CROSSINGS[0], *zip(*phase_knots)), abs=1e-3)
    assert found["pm_pcas_p"] < 0


def test_every_named_loop_is_reported(tmp_path, helpers):
    names = ["ncas_p", "ncas_m", "pcas_p", "pcas_m"]
    for index, name in enumerate(names):
        write_loop(tmp_path, helpers, name, two_pole(FREQUENCY, second=(100 + 20 * index) * 1e6))
    found = helpers.figures(helpers.run("loop_margin.py", *names, folder=tmp_path))
    assert sorted(found) == sorted([f"pm_{name}" for name in names] + [f"ugf_{name}_mhz" for name in names])
    assert found["pm_ncas_p"] < found["pm_ncas_m"] < found["pm_pcas_p"] < found["pm_pcas_m"]


def test_gain_below_one_at_the_lowest_frequency_fails(tmp_path, helpers):
    write_loop(tmp_path, helpers, "ncas_m", two_pole(FREQUENCY, dc_gain=0.8))
    helpers.fails(helpers.run("loop_margin.py", "ncas_m", folder=tmp_path), "below 1")


def test_gain_that_never_falls_below_one_fails(tmp_path, helpers):
    write_loop(tmp_path, helpers, "ncas_m", two_pole(FREQUENCY, dc_gain=1e9, first=1e12))
    helpers.fails(helpers.run("loop_margin.py", "ncas_m", folder=tmp_path), "stays above 1")


def test_missing_loop_fails(tmp_path, helpers):
    write_loop(tmp_path, helpers, "ncas_p", two_pole(FREQUENCY))
    helpers.fails(helpers.run("loop_margin.py", "ncas_p", "ncas_m", folder=tmp_path), "loop_ncas_m.dat")


def test_garbled_line_fails(tmp_path, helpers):
    path = write_loop(tmp_path, helpers, "ncas_p", two_pole(FREQUENCY))
    helpers.garble(path, text="1.0e+05  9.9e-01  -1.0e-0l")
    helpers.fails(helpers.run("loop_margin.py", "ncas_p", folder=tmp_path), "line 41")


def test_runs_as_a_command(tmp_path, helpers):
    write_loop(tmp_path, helpers, "ncas_p", two_pole(FREQUENCY))
    result = helpers.process("loop_margin.py", "ncas_p", folder=tmp_path)
    assert list(helpers.figures(result)) == ["pm_ncas_p", "ugf_ncas_p_mhz"]


@pytest.mark.parametrize("seconds", [(100e6, 200e6), (200e6, 100e6)])
def test_worst_is_the_least_margin(tmp_path, helpers, seconds):
    names = ["ncas_p", "pcas_m"]
    for name, second in zip(names, seconds):
        write_loop(tmp_path, helpers, name, two_pole(FREQUENCY, second=second))
    found = helpers.figures(helpers.run("loop_margin.py", "--worst", *names, folder=tmp_path))
    assert found["pm_ncas_p"] != pytest.approx(found["pm_pcas_m"], abs=1)
    assert found["pm_worst"] == min(found["pm_ncas_p"], found["pm_pcas_m"])


def test_worst_only_when_asked(tmp_path, helpers):
    write_loop(tmp_path, helpers, "ncas_p", two_pole(FREQUENCY))
    assert "pm_worst" not in helpers.figures(helpers.run("loop_margin.py", "ncas_p", folder=tmp_path))
