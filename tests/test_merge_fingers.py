"""Tests of the finger merge of extracted netlists."""

import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
SCRIPT = TESTS.parent / "tools" / "merge_fingers.py"
FLAT = TESTS / "cases" / "fingers_flat.spice"
SCHEMATIC = TESTS / "cases" / "fingers_schematic.spice"


def merge(tmp_path, netlist=FLAT, schematic=SCHEMATIC):
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(output), "--schematic", str(schematic),
                             "--name", "core"], capture_output=True, text=True, timeout=60)
    return result, output


def devices(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines() if line.startswith("X")}


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_device(tmp_path):
    result, output = merge(tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(output)
    assert sorted(found) == ["X0", "X2", "X3", "X4", "X5", "X6"]
    merged = parameters(found["X0"])
    assert float(merged["w"]) == pytest.approx(4)
    assert merged["nf"] == "2"


def test_swapped_finger_keeps_its_source_and_drain_areas(tmp_path):
    _, output = merge(tmp_path)
    merged = parameters(devices(output)["X0"])
    # X1 runs top0_p to outp, so its drain area joins X0's source side
    assert float(merged["ad"]) == pytest.approx(0.58 + 0.58)
    assert float(merged["as"]) == pytest.approx(1.16 + 0.58)


def test_other_model_or_length_stays_apart(tmp_path):
    _, output = merge(tmp_path)
    found = devices(output)
    assert found["X2"][5] == "sky130_fd_pr__nfet_01v8"
    assert parameters(found["X4"])["l"] == "0.3"


def test_capacitors_resistors_and_ports_kept(tmp_path):
    _, output = merge(tmp_path)
    text = output.read_text()
    assert ".subckt core outp out_p top0_p share_a int0 vcm vss vbias gate_p\n" in text
    assert "C0 outp vcm 24.451f" in text
    assert "X5 top0_p vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47" in text
    assert "X6 vbias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=1.50011k" in text


def test_missing_netlist_fails(tmp_path):
    result, output = merge(tmp_path, netlist=tmp_path / "absent.spice")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not output.exists()


def test_garbled_parameter_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(FLAT.read_text().replace("w=2 l=0.3", "w=2x l=0.3"))
    result, _ = merge(tmp_path, netlist=garbled)
    assert result.returncode == 1
    assert "cannot read the number '2x'" in result.stderr


def test_schematic_without_the_subcircuit_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt bias a b\n.ends bias\n")
    result, _ = merge(tmp_path, schematic=other)
    assert result.returncode == 1
    assert "no subcircuit core" in result.stderr
