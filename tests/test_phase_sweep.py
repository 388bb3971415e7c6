import pytest

import phase_sweep


def test_rows_in_code_order_with_failures():
    with open("tests/cases/phase_sweep.log") as handle:
        table = phase_sweep.rows(handle.read())
    assert [row[1] for row in table] == [0, 1, 2]
    assert table[0][2:8] == ["45.1", "3.3e+05", "-8.25", "1.8", "210.1", "ran"]
    assert table[1][2] == "38.2"
    assert table[2][-1].startswith("failed: the post of bench chan")
    assert "," not in table[2][-1]


def test_no_run_fails():
    with pytest.raises(ValueError):
        phase_sweep.rows("row function_typ, not measured\n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        phase_sweep.main(["phase_sweep", str(tmp_path / "none.log")])


def test_corners_apart(tmp_path):
    text = ("chan ss_cold code=3: dc_rejection_db=36.0, gain_vpa=2.5e+05, offset_mv=50, unmod_change_mv=6.4, idd_active_ua=150\n"
            "chan tt code=3: dc_rejection_db=50.0, gain_vpa=2.9e+05, offset_mv=58, unmod_change_mv=0.9, idd_active_ua=184\n")
    table = phase_sweep.rows(text)
    assert [(row[0], row[2]) for row in table] == [("ss_cold", "36.0"), ("tt", "50.0")]
