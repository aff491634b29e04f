"""Tests of the noise contribution table."""

import math

import pytest

MOS = "m.xcore.xgm.xin_p.msky130_fd_pr__nfet_01v8"
BODY = "r.xcore.xgm.xrb_p.rbody"
HEAD = "r.xcore.xgm.xrb_p.rhead"


def mos(name, thermal, flicker):
    sources = {"id": thermal, "1overf": flicker, "rd": 0.0, "igs": 0.0}
    return [(f"onoise.{name}", math.hypot(thermal, flicker))] + [(f"onoise.{name}.{key}", value)
                                                                   for key, value in sources.items()]


def resistor(name, thermal):
    return [(f"onoise_{name}", thermal), (f"onoise_{name}_thermal", thermal), (f"onoise_{name}_1overf", 0.0)]


def write_summary(folder, elements, gain=0.5, frequency=1e6, extra=(), total=None):
    """A 'print all' of a one-point noise plot with these element contributions (V/rtHz at the output)."""
    lines = [(name, value) for element in elements for name, value in element]
    totals = [value for element in elements for value in [element[0][1]]]
    output = math.sqrt(sum(value ** 2 for value in totals)) if total is None else total
    lines = [("frequency", frequency), ("inoise_spectrum", output / gain)] + sorted(lines) + \
        [("onoise_spectrum", output)] + list(extra)
    path = folder / "noise_contributions.txt"
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in lines))
    return path


ELEMENTS = [mos(MOS, 3e-9, 4e-9), resistor(BODY, 2.4e-9), resistor(HEAD, 0.7e-9), resistor("rinp", 1e-9)]


def test_known_contributions(tmp_path, helpers):
    write_summary(tmp_path, ELEMENTS)
    found = helpers.figures(helpers.run("noise_table.py", "--freq", 1e6, folder=tmp_path))
    assert list(found) == ["vn_xcore_xgm_xin_p_nv", "vn_xcore_xgm_xrb_p_nv", "vn_rinp_nv"]
    assert found["vn_xcore_xgm_xin_p_nv"] == pytest.approx(10.0, rel=1e-6)
    assert found["vn_xcore_xgm_xrb_p_nv"] == pytest.approx(5.0, rel=1e-6)
    assert found["vn_rinp_nv"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(3e-9, 2e-9), (2e-9, 3e-9)])
def test_largest_comes_first_in_either_order(tmp_path, helpers, first, second):
    write_summary(tmp_path, [resistor("ra", first), resistor("rb", second)], gain=2.0)
    found = helpers.figures(helpers.run("noise_table.py", "--freq", 1e6, folder=tmp_path))
    assert list(found.values()) == pytest.approx([1.5, 1.0], rel=1e-6)
    assert list(found)[0] == ("vn_ra_nv" if first > second else "vn_rb_nv")


def test_top_limits_the_table(tmp_path, helpers):
    write_summary(tmp_path, ELEMENTS)
    found = helpers.figures(helpers.run("noise_table.py", "--freq", 1e6, "--top", 1, folder=tmp_path))
    assert list(found) == ["vn_xcore_xgm_xin_p_nv"]


def test_missing_summary_fails(tmp_path, helpers):
    helpers.fails(helpers.run("noise_table.py", "--freq", 1e6, folder=tmp_path), "noise_contributions.txt")


@pytest.mark.parametrize("text", ["onoise_rinp = 1.0e-0.9", "onoise_rinp 1.0e-09", "onoise_rinp = nan"])
def test_garbled_line_fails(tmp_path, helpers, text):
    path = write_summary(tmp_path, ELEMENTS)
    lines = path.read_text().splitlines()
    lines[4] = text
    path.write_text("\n".join(lines) + "\n")
    helpers.fails(helpers.run("noise_table.py", "--freq", 1e6, folder=tmp_path), "line 5")


def test_missing_input_spectrum_fails(tmp_path, helpers):
    path = write_summary(tmp_path, ELEMENTS)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "inoise" not in line))
    helpers.fails(helpers.run("noise_table.py", "--freq", 1e6, folder=tmp_path), "inoise_spectrum")


def test_other_frequency_fails(tmp_path, helpers):
    write_summary(tmp_path, ELEMENTS, frequency=2e6)
    helpers.fails(helpers.run("noise_table.py", "--freq", 1e6, folder=tmp_path), "not 1e+06 Hz")


def test_contributions_short_of_the_total_fail(tmp_path, helpers):
    write_summary(tmp_path, ELEMENTS, total=6e-9)
    helpers.fails(helpers.run("noise_table.py", "--freq", 1e6, folder=tmp_path), "add up")


def test_summary_without_contributions_fails(tmp_path, helpers):
    path = write_summary(tmp_path, ELEMENTS)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("onoise.")
                            and not line.startswith("onoise_r")))
    helpers.fails(helpers.run("noise_table.py", "--freq", 1e6, folder=tmp_path), "pts_per_summ")


def test_runs_as_a_command(tmp_path, helpers):
    write_summary(tmp_path, ELEMENTS)
    result = helpers.process("noise_table.py", "--freq", 1e6, folder=tmp_path)
    assert list(helpers.figures(result)) == ["vn_xcore_xgm_xin_p_nv", "vn_xcore_xgm_xrb_p_nv", "vn_rinp_nv"]
