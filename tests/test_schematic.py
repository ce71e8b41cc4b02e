"""Netlister tests."""

import pytest

from plisk import schematic

CASES = schematic.kit.ROOT / "tests" / "cases" / "schematic"


def test_buffer_netlist_has_symbol_ports(tmp_path):
    path = schematic.netlist("plk_cmlbuf_1", tmp_path)
    subckt = schematic.read(path, "plk_cmlbuf_1")
    assert subckt.ports == ["A", "A_N", "X", "X_N", "VBN", "VDD", "VSS"]
    assert subckt.devices["XM4"].nodes == ["tail", "VBN", "VSS", "VSS"]
    assert subckt.devices["XR1"].model == "rppd"


def test_bias_netlist_has_symbol_ports(tmp_path):
    path = schematic.netlist("plk_bias_1", tmp_path)
    assert schematic.read(path, "plk_bias_1").ports == ["VBN", "VDD", "VSS"]


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.NetlistError, match="no schematic"):
        schematic.netlist("plk_nocell_1", tmp_path)


def test_garbled_schematic_fails(tmp_path):
    with pytest.raises(schematic.NetlistError, match="no ports"):
        schematic.netlist("garbled", tmp_path, source=CASES / "garbled.sch")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(schematic.NetlistError, match="no netlist"):
        schematic.read(tmp_path / "none.spice", "plk_cmlbuf_1")


def test_netlist_without_ends_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt plk_cmlbuf_1 A X VSS\nXM1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(schematic.NetlistError, match="no .ends"):
        schematic.read(path, "plk_cmlbuf_1")


def test_other_subckt_is_not_taken(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt plk_cmlbuf_10 A X VSS\nXM1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(schematic.NetlistError, match="holds no .subckt"):
        schematic.read(path, "plk_cmlbuf_1")


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(schematic.NetlistError, match="not on PATH"):
        schematic.netlist("plk_cmlbuf_1", tmp_path)
