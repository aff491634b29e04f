"""Tests of the integrate-line and bank capacitance report."""

import pytest

LINES = [f"int{bank}" for bank in range(8)] + [f"int{bank}_b" for bank in range(8)]
CONTROLS = ["share_a", "share_a_b", "share_b", "share_b_b", "reset_a", "reset_a_b", "reset_b", "reset_b_b"]
BANKS = [f"xbank_top{bank}_{side}" for side in "pm" for bank in range(8)]
DEVICE_FF = 2 * (31.47 + 0.15) ** 2


def netlist(lines=None, banks=None, extra=(), couplings=None):
    """A flat extracted netlist: each integrate line on vss, out_p and out_m, each share and reset line
    on vss, outp and outm, each bank with its parasitic to vss. `couplings` sets a line's coupling to
    one net in fF, or drops it when None."""
    lines = lines or {}
    banks = banks or {}
    couplings = couplings or {}
    text = ["* NGSPICE file created from core_flat.ext - technology: sky130A", ".subckt core_flat"]
    for index, line in enumerate(LINES + CONTROLS):
        total = lines.get(line, 6.0)
        bus = ("out_p", "out_m") if line in LINES else ("outp", "outm")
        text.append(f"C{index}a {line} vss {total - 1.5:.6g}f")
        for side, net in zip("bc", bus):
            farads = couplings.get((line, net), 0.75)
            if farads is not None:
                text.append(f"C{index}{side} {net} {line} {farads:.6g}f")
    for index, top in enumerate(BANKS):
        text.append(f"X{index} {top} vss sky130_fd_pr__cap_mim_m3_1")
        text.append("+ l=31.47 w=31.47")
        text.append(f"C{index}d {top} vss {banks.get(top, 8.0) * 1e-15:.6e}")
        text.append(f"C{index}e {top} vdd 3p")
    text += [*extra, ".ends"]
    return "\n".join(text) + "\n"


def write(folder, text):
    path = folder / "core_flat.spice"
    path.write_text(text)
    return path


def test_known_answer(tmp_path, helpers):
    lines = {"int3": 6.4, "int5_b": 5.9}
    banks = {"xbank_top2_m": 9.0}
    found = helpers.figures(helpers.run("layout_caps.py", write(tmp_path, netlist(lines, banks))))
    assert found["int_spread_ff"] == pytest.approx(0.5, abs=1e-6)
    assert found["bank_error_pct"] == pytest.approx(100 * 9.0 / DEVICE_FF, rel=1e-6)


def test_every_value_is_reported(tmp_path, helpers):
    result = helpers.run("layout_caps.py", write(tmp_path, netlist()))
    helpers.figures(result)
    for name in LINES + BANKS:
        assert f"{name}: " in result.stderr


@pytest.mark.parametrize("lines", [{"int0": 7.2}, {"int7_b": 7.2}, {"int0": 5.0, "int7_b": 6.2}])
def test_unequal_lines_fail(tmp_path, helpers, lines):
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, netlist(lines))), "integrate lines differ")


@pytest.mark.parametrize("banks, worst", [
    ({"xbank_top0_p": 11.0, "xbank_top7_m": 9.0}, "xbank_top0_p"),
    ({"xbank_top0_p": 9.0, "xbank_top7_m": 11.0}, "xbank_top7_m"),
])
def test_bank_off_its_value_fails(tmp_path, helpers, banks, worst):
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, netlist(banks=banks))), worst, "device value")


def test_limits_are_options(tmp_path, helpers):
    path = write(tmp_path, netlist({"int0": 7.2}, {"xbank_top0_p": 11.0}))
    found = helpers.figures(helpers.run("layout_caps.py", path, "--line-spread", "1.5", "--bank-error", "0.6"))
    assert found["int_spread_ff"] == pytest.approx(1.2, abs=1e-6)


def test_two_capacitors_on_one_top_are_one_bank(tmp_path, helpers):
    text = netlist().replace("X0 xbank_top0_p", "X0 xbank_top0_m")
    result = helpers.run("layout_caps.py", write(tmp_path, text))
    assert helpers.figures(result)["bank_error_pct"] == pytest.approx(100 * 8.0 / DEVICE_FF, rel=1e-6)
    assert "xbank_top0_m: 4007.30 fF against 3999.30 fF" in result.stderr


def test_missing_netlist_fails(tmp_path, helpers):
    helpers.fails(helpers.run("layout_caps.py", tmp_path / "core_flat.spice"), "cannot read")


def test_missing_line_fails(tmp_path, helpers):
    text = "".join(line + "\n" for line in netlist().splitlines() if " int3 " not in line)
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, text)), "no capacitance on int3")


def test_missing_bank_fails(tmp_path, helpers):
    text = netlist().replace("X5 xbank_top5_p vss sky130_fd_pr__cap_mim_m3_1", "* dropped")
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, text)), "15 bank capacitors")


def test_capacitor_without_size_fails(tmp_path, helpers):
    text = netlist().replace("+ l=31.47 w=31.47", "+ l=31.47", 1)
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, text)), "no w or l")


def test_garbled_value_fails(tmp_path, helpers):
    path = write(tmp_path, netlist(extra=["C99 int2 vss 0.3x5f"]))
    helpers.fails(helpers.run("layout_caps.py", path), "line", "0.3x5f")


def test_empty_netlist_fails(tmp_path, helpers):
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, "* nothing\n")), "no parasitic capacitance")


def test_known_coupling_difference(tmp_path, helpers):
    couplings = {("share_a", "outm"): 0.85, ("int6_b", "out_p"): 0.80}
    result = helpers.run("layout_caps.py", write(tmp_path, netlist(couplings=couplings)))
    assert helpers.figures(result)["pm_difference_ff"] == pytest.approx(0.1, abs=1e-6)
    assert "share_a: 0.100 fF more to outm (0.850 fF) than to outp (0.750 fF)" in result.stderr
    assert "int6_b: 0.050 fF more to out_p (0.800 fF) than to out_m (0.750 fF)" in result.stderr
    assert "worst switching line: share_a, 0.100 fF more to outm than to outp" in result.stderr


def test_every_switching_line_is_judged(tmp_path, helpers):
    result = helpers.run("layout_caps.py", write(tmp_path, netlist()))
    helpers.figures(result)
    for line in LINES + CONTROLS:
        assert f"{line}: 0.000 fF more to " in result.stderr


@pytest.mark.parametrize("couplings, words", [
    ({("share_a", "outm"): 1.0}, ["share_a couples 0.250 fF more to outm than to outp"]),
    ({("reset_b_b", "outp"): 1.0}, ["reset_b_b couples 0.250 fF more to outp than to outm"]),
    ({("int2", "out_m"): 0.5}, ["int2 couples 0.250 fF more to out_p than to out_m"]),
    ({("int5_b", "out_p"): 0.5}, ["int5_b couples 0.250 fF more to out_m than to out_p"]),
    ({("share_b_b", "outp"): None}, ["share_b_b couples 0.750 fF more to outm than to outp"]),
])
def test_unequal_coupling_fails(tmp_path, helpers, couplings, words):
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, netlist(couplings=couplings))), *words, "0.2 fF")


def test_worst_pair_of_a_line_is_judged(tmp_path, helpers):
    extra = ["C90 reset_a xbank_top4_p 0.40f", "C91 reset_a xbank_top4_m 0.70f"]
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, netlist(extra=extra))),
                  "reset_a couples 0.300 fF more to xbank_top4_m than to xbank_top4_p")


def test_bank_top_pairs_are_judged(tmp_path, helpers):
    extra = ["C90 int3_b xbank_top3_p 0.36f", "C91 int3_b xbank_top3_m 0.30f"]
    result = helpers.run("layout_caps.py", write(tmp_path, netlist(extra=extra)))
    assert helpers.figures(result)["pm_difference_ff"] == pytest.approx(0.06, abs=1e-6)
    assert "int3_b: 0.060 fF more to xbank_top3_p (0.360 fF) than to xbank_top3_m (0.300 fF)" in result.stderr


def test_coupling_limit_is_an_option(tmp_path, helpers):
    path = write(tmp_path, netlist(couplings={("share_b", "outp"): 1.0}))
    helpers.fails(helpers.run("layout_caps.py", path), "share_b couples")
    found = helpers.figures(helpers.run("layout_caps.py", path, "--pm-difference", "0.3"))
    assert found["pm_difference_ff"] == pytest.approx(0.25, abs=1e-6)


def test_missing_switching_line_fails(tmp_path, helpers):
    text = "".join(line + "\n" for line in netlist().splitlines() if " reset_b " not in line)
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, text)), "no capacitance on reset_b")


def test_line_without_twins_fails(tmp_path, helpers):
    couplings = {("share_a_b", "outp"): None, ("share_a_b", "outm"): None}
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, netlist(couplings=couplings))),
                  "share_a_b couples to no pair of p and m nets")


def test_garbled_switching_value_fails(tmp_path, helpers):
    path = write(tmp_path, netlist(extra=["C99 share_b outm 0.2.1f"]))
    helpers.fails(helpers.run("layout_caps.py", path), "line", "0.2.1f")


def test_short_capacitor_fails(tmp_path, helpers):
    path = write(tmp_path, netlist(extra=["C99 reset_a outp"]))
    helpers.fails(helpers.run("layout_caps.py", path), "two nets and a value")


def test_net_without_twin_is_left_to_lvs(tmp_path, helpers):
    text = netlist(extra=["C90 int0 xbank_top0_m 0.36f", "C91 int0 a_39664_3257# 0.21f"])
    text = text.replace("X0 xbank_top0_p", "X0 xbank_top0_m").replace("C0d xbank_top0_p", "C0d xbank_top0_m")
    text = text.replace("C0e xbank_top0_p", "C0e a_39664_3257#")
    result = helpers.run("layout_caps.py", write(tmp_path, text))
    assert helpers.figures(result)["pm_difference_ff"] == pytest.approx(0.0, abs=1e-6)
    assert "xbank_top0_m has no twin in the netlist" in result.stderr
    assert "int0: 0.210 fF to unnamed nets" in result.stderr


def test_runs_as_a_command(tmp_path, helpers):
    result = helpers.process("layout_caps.py", write(tmp_path, netlist()))
    assert list(helpers.figures(result)) == ["int_spread_ff", "bank_error_pct", "pm_difference_ff"]
