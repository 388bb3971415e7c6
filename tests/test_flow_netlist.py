from pathlib import Path

import flow_netlist

CASES = Path(__file__).parent / "cases"


def strip(tmp_path, source, top):
    output, pins = tmp_path / f"{top}.v", tmp_path / f"{top}.pins"
    code = flow_netlist.main(["--top", top, str(source), "-o", str(output), "--pins", str(pins)])
    return code, output, pins


def test_supplies_become_constants(tmp_path):
    code, output, pins = strip(tmp_path, CASES / "cell_netlist" / "tiny.sv", "tiny")
    assert code == 0
    text = output.read_text()
    assert "module tiny(a, b, y);" in text
    assert ".RESET_B(1'h1)" in text
    for supply in ("VPWR", "VGND", "VPB", "VNB", "VDDD", "VSS"):
        assert supply not in text
    assert pins.read_text().splitlines() == [
        "flop sky130_fd_sc_hd__dfrtp_1 CLK mid[0] -",
        "flop sky130_fd_sc_hd__dfrtp_1 D mid[1] -",
        "flop sky130_fd_sc_hd__dfrtp_1 Q y output:y",
        "flop sky130_fd_sc_hd__dfrtp_1 RESET_B constant1 -",
        "gate sky130_fd_sc_hd__nand2_1 A a[0] input:a[0]",
        "gate sky130_fd_sc_hd__nand2_1 B b input:b",
        "gate sky130_fd_sc_hd__nand2_1 Y mid[0] -",
        "invert sky130_fd_sc_hd__inv_1 A a[1] input:a[1]",
        "invert sky130_fd_sc_hd__inv_1 Y mid[1] -",
    ]


def test_keep_survives(tmp_path):
    code, output, _ = strip(tmp_path, CASES / "flow" / "kept.sv", "kept")
    assert code == 0
    lines = output.read_text().splitlines()
    load = next(number for number, line in enumerate(lines) if "sky130_fd_sc_hd__dfrtp_1 load" in line)
    assert "keep" in lines[load - 1]


def test_cell_on_the_wrong_supply_fails(tmp_path, capsys):
    code, output, pins = strip(tmp_path, CASES / "cell_netlist" / "supply.sv", "supply")
    assert code != 0
    assert "not on its supply" in capsys.readouterr().err
    assert not output.exists() and not pins.exists()


def test_missing_source_fails(tmp_path, capsys):
    code, output, _ = strip(tmp_path, tmp_path / "absent.sv", "absent")
    assert code != 0
    assert "does not exist" in capsys.readouterr().err
    assert not output.exists()
