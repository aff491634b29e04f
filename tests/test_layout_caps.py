"""Tests of the integrate-line and bank capacitance report."""

import pytest

LINES = [f"int{bank}" for bank in range(8)] + [f"int{bank}_b" for bank in range(8)]
CONTROLS = ["share_a", "share_a_b", "share_b", "share_b_b", "reset_a", "reset_a_b", "reset_b", "reset_b_b"]
BANKS = [f"xbank_top{bank}_{side}" for side in "pm" for bank in range(8)]
DEVICE_FF = 2 * (31.47 + 0.15) ** 2


def netlist(lines=None, banks=None, extra=(), couplings=None, gm=None):
    """A flat extracted netlist: each integrate line on vss, out_p and out_m, each share and reset line
    on vss, outp and outm, each bank with its parasitic to vss. `couplings` sets a line's coupling to
    one net in fF, or drops it when None; `gm` adds couplings of top plates and share buses to the gm
    outputs in fF."""
    lines = lines or {}
    banks = banks or {}
    couplings = couplings or {}
    gm = gm or {}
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
    for index, ((net, output), farads) in enumerate(gm.items()):
        text.append(f"C{index}g {net} {output} {farads:.6g}f")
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


def own_side(value, **changed):
    """Every top plate's coupling to its own side's gm output, with some changed."""
    found = {(top, f"out_{top[-1]}"): value for top in BANKS}
    found.update({(top, f"out_{top[-1]}"): farads for top, farads in changed.items()})
    return found


def test_known_gm_couplings(tmp_path, helpers):
    gm = own_side(0.74, xbank_top6_m=0.746)
    gm.update({("outm", "out_m"): 0.02, ("xbank_top3_p", "out_m"): 0.03, ("outp", "out_m"): 0.01})
    result = helpers.run("layout_caps.py", write(tmp_path, netlist(gm=gm)))
    found = helpers.figures(result)
    assert found["top_gm_ff"] == pytest.approx(0.746, abs=1e-6)
    assert found["other_gm_ff"] == pytest.approx(0.03, abs=1e-6)
    assert found["group_spread_ff"] == pytest.approx(0.006, abs=1e-6)
    assert "xbank_top6_m: 0.746 fF to out_m, 0.000 fF to out_p" in result.stderr
    assert "xbank_top3_p: 0.740 fF to out_p, 0.030 fF to out_m" in result.stderr
    assert "outm: 0.020 fF to out_m, 0.000 fF to out_p" in result.stderr
    assert "outp: 0.000 fF to out_p, 0.010 fF to out_m" in result.stderr
    assert "worst top plate: xbank_top6_m, 0.746 fF to out_m" in result.stderr
    assert "worst other pair: xbank_top3_p, 0.030 fF to out_m" in result.stderr


def test_every_gm_coupling_is_reported(tmp_path, helpers):
    result = helpers.run("layout_caps.py", write(tmp_path, netlist()))
    assert helpers.figures(result)["top_gm_ff"] == 0
    for net in BANKS + ["outp", "outm"]:
        assert f"{net}: 0.000 fF to out_" in result.stderr
    for group in "ab":
        for side in "pm":
            assert f"group {group}, side {side}: banks couple 0.000 to 0.000 fF to out_{side}" in result.stderr


@pytest.mark.parametrize("changed, words", [
    ({"xbank_top0_p": 0.80, "xbank_top7_m": 0.79}, "xbank_top0_p couples 0.800 fF to out_p, more than 0.75 fF"),
    ({"xbank_top0_p": 0.79, "xbank_top7_m": 0.80}, "xbank_top7_m couples 0.800 fF to out_m, more than 0.75 fF"),
])
def test_top_plate_over_its_limit_fails(tmp_path, helpers, changed, words):
    path = write(tmp_path, netlist(gm=own_side(0.75, **changed)))
    helpers.fails(helpers.run("layout_caps.py", path), words)


@pytest.mark.parametrize("gm, words", [
    ({("outp", "out_p"): 0.08, ("xbank_top4_m", "out_p"): 0.06}, "outp couples 0.080 fF to out_p"),
    ({("outp", "out_p"): 0.06, ("xbank_top4_m", "out_p"): 0.08}, "xbank_top4_m couples 0.080 fF to out_p"),
    ({("outm", "out_p"): 0.07}, "outm couples 0.070 fF to out_p"),
])
def test_other_pair_over_its_limit_fails(tmp_path, helpers, gm, words):
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, netlist(gm=gm))), words, "more than 0.05 fF")


@pytest.mark.parametrize("changed, words", [
    ({"xbank_top1_p": 0.72, "xbank_top6_m": 0.685}, "banks 1 and 0 of group a on side p couple to out_p 0.020 fF apart"),
    ({"xbank_top1_p": 0.685, "xbank_top6_m": 0.72}, "banks 6 and 4 of group b on side m couple to out_m 0.020 fF apart"),
])
def test_unequal_banks_of_a_group_fail(tmp_path, helpers, changed, words):
    path = write(tmp_path, netlist(gm=own_side(0.70, **changed)))
    helpers.fails(helpers.run("layout_caps.py", path), words, "more than 0.01 fF")


def test_gm_limits_are_options(tmp_path, helpers):
    gm = own_side(0.75, xbank_top2_p=0.80, xbank_top5_p=0.77)
    gm[("outm", "out_m")] = 0.09
    path = write(tmp_path, netlist(gm=gm))
    helpers.fails(helpers.run("layout_caps.py", path), "xbank_top2_p couples")
    found = helpers.figures(helpers.run("layout_caps.py", path, "--top-coupling", "0.9", "--gm-coupling", "0.1",
                                        "--group-spread", "0.06"))
    assert found["top_gm_ff"] == pytest.approx(0.80, abs=1e-6)
    assert found["other_gm_ff"] == pytest.approx(0.09, abs=1e-6)
    assert found["group_spread_ff"] == pytest.approx(0.05, abs=1e-6)


def test_miswired_top_plate_is_left_to_lvs(tmp_path, helpers):
    gm = own_side(0.74)
    gm[("xbank_top0_m", "out_m")] = 1.34
    gm[("xbank_top0_m", "out_p")] = 0.6
    text = netlist(gm=gm).replace("X0 xbank_top0_p", "X0 xbank_top0_m")
    result = helpers.run("layout_caps.py", write(tmp_path, text))
    assert helpers.figures(result)["top_gm_ff"] == pytest.approx(0.74, abs=1e-6)
    assert "xbank_top0_m carries 2 bank capacitors, so its couplings are left to LVS" in result.stderr
    assert "xbank_top0_p carries 0 bank capacitors, so its couplings are left to LVS" in result.stderr


def test_group_without_two_wired_banks_fails(tmp_path, helpers):
    text = netlist()
    for bank in (5, 6, 7):
        text = text.replace(f"xbank_top{bank}_m vss sky130", "xbank_top4_p vss sky130")
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, text)),
                  "group b on side m has fewer than two banks wired to one capacitor")


@pytest.mark.parametrize("net", ["out_p", "out_m", "outp", "outm"])
def test_missing_gm_net_fails(tmp_path, helpers, net):
    text = "".join(line + "\n" for line in netlist().splitlines() if f" {net} " not in line)
    helpers.fails(helpers.run("layout_caps.py", write(tmp_path, text)), f"no capacitance on {net}")


def test_garbled_gm_value_fails(tmp_path, helpers):
    path = write(tmp_path, netlist(extra=["C99 xbank_top2_p out_p 0.7.4f"]))
    helpers.fails(helpers.run("layout_caps.py", path), "line", "0.7.4f")


def test_runs_as_a_command(tmp_path, helpers):
    result = helpers.process("layout_caps.py", write(tmp_path, netlist()))
    assert list(helpers.figures(result)) == ["int_spread_ff", "bank_error_pct", "pm_difference_ff", "top_gm_ff",
                                             "other_gm_ff", "group_spread_ff"]
