"""Tests of the startup bench's search for the gm gates."""

import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "benches"))

import startup  # noqa: E402


def test_schematic_gates():
    nets = startup.gate_nets(TESTS / "cases" / "startup_gates_schematic.spice")
    assert nets == {"gate_p": "xdut.xcore.xgm.gate_p", "gate_m": "xdut.xcore.xgm.gate_m"}


def test_extracted_gates():
    nets = startup.gate_nets(TESTS / "cases" / "startup_gates_extracted.spice")
    assert nets == {"gate_p": "xdut.xcore.a_10728_7734#", "gate_m": "xdut.xcore.a_10728_n8166#"}


def test_netlist_without_gates_fails(tmp_path):
    path = tmp_path / "core.spice"
    text = (TESTS / "cases" / "startup_gates_extracted.spice").read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("X198")) + "\n")
    with pytest.raises(SystemExit, match="exactly one gm gate"):
        startup.gate_nets(path)
