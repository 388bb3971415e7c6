from pathlib import Path

import pytest

import subckt

CASES = Path(__file__).parent / "cases" / "model"


def cells():
    return (CASES / "cells.spice").read_text()


def test_instances_read_nets_models_and_sizes():
    ota = subckt.instances(cells(), "ota")
    first = ota[0]
    assert first["name"] == "X0"
    assert first["nets"] == ["foldn", "inp", "tail", "tail"]
    assert first["model"] == "sky130_fd_pr__nfet_01v8_lvt"
    assert subckt.size(first, "w") == 10 and subckt.size(first, "l") == 2
    wires = [item for item in ota if item["model"] == "c"]
    assert wires[0]["nets"] == ["VSS", "outp"] and subckt.number(wires[0]["params"]["value"]) == 7.1e-14


def test_quoted_expressions_and_continuation_lines():
    sink = subckt.instances(cells(), "demod")[0]
    assert sink["nets"] == ["pd_in", "vbk", "VSS", "VSS"]
    assert sink["params"]["pd"] == "2*int((nf+1)/2) * (W/nf + 0.29)"
    assert subckt.copies(sink) == 25


def test_copies_and_scale_suffixes():
    assert subckt.copies({"name": "x", "params": {"m": "5"}}) == 5
    assert subckt.copies({"name": "x", "params": {}}) == 1
    assert subckt.number("1.5p") == pytest.approx(1.5e-12)
    assert subckt.number("2meg") == pytest.approx(2e6)
    assert subckt.number("3m") == pytest.approx(3e-3)


def test_garbled_values_fail():
    with pytest.raises(subckt.NetlistError):
        subckt.number("nine")
    with pytest.raises(subckt.NetlistError):
        subckt.size({"name": "x", "params": {"w": "wide"}}, "w")
    with pytest.raises(subckt.NetlistError):
        subckt.size({"name": "x", "params": {}}, "w")


def test_missing_or_broken_subcircuits_fail():
    with pytest.raises(subckt.NetlistError, match="no subcircuit"):
        subckt.instances(cells(), "bias")
    with pytest.raises(subckt.NetlistError, match="no .ends"):
        subckt.instances(".subckt lpf a b\nR1 a b 1k\n", "lpf")
    with pytest.raises(subckt.NetlistError, match="not read"):
        subckt.instances(".subckt lpf a b\nL1 a b 1n\n.ends\n", "lpf")
    with pytest.raises(subckt.NetlistError, match="twice"):
        subckt.instances(".subckt lpf a b\n.ends\n.subckt lpf a b\n.ends\n", "lpf")


def test_kit_parameters_from_the_header_includes(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.param MC_MM_SWITCH=0\n.include {CASES / 'kit_global.spice'}\n.temp 27\n")
    values = subckt.kit_parameters(header)
    assert values["sw_mm_cmim"] == pytest.approx(4.7e-3)
    assert values["sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"] == pytest.approx(5.456e-3)
    assert "sw_corner" not in values


def test_a_header_without_includes_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(subckt.NetlistError):
        subckt.kit_parameters(header)
