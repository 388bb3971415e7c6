import numpy as np
import pytest

import swing_figures
import waves
from wavegen import write

VDD = 1.8
SPLIT = 11e-6


def staircase(step_up=0.02, top=0.6, step_down=-0.02, bottom=-0.5, leak=0.0, dt=1e-9):
    """Output that moves by one step at each phi2 end, less leak times the level, and compresses by
    5% a step past top and bottom."""
    t = np.arange(0, 21.5e-6, dt)
    ends = np.concatenate((0.6e-6 + 200e-9 * np.arange(50), 11.6e-6 + 200e-9 * np.arange(48)))
    phi2 = np.zeros_like(t)
    for end in ends:
        phi2[(t > end - 90e-9) & (t <= end)] = VDD
    levels = []
    for frame_ends, step, limit in ((ends[:50], step_up, top), (ends[50:], step_down, bottom)):
        level, shrink = 0.0, 1.0
        for _ in frame_ends:
            if abs(level) >= abs(limit) - 1e-12:
                shrink *= 0.95
            level += step * shrink - leak * step * abs(level)
            levels.append(level)
    differential = np.zeros_like(t)
    for end, level in zip(ends, levels):
        differential[t > end] = level
    differential[(t > 11e-6) & (t <= ends[50])] = 0
    return {"time": t, "v(vop)": 0.9 + differential / 2, "v(von)": 0.9 - differential / 2, "v(phi2)": phi2}


def test_known_range():
    result = swing_figures.figures(staircase(), VDD, SPLIT)
    # the mean of three steps sees the first short step one step early
    assert result["swing_top_v"] == pytest.approx(0.58, abs=1e-6)
    assert result["swing_bottom_v"] == pytest.approx(-0.48, abs=1e-6)
    assert result["linear_range_v"] == pytest.approx(1.06, abs=1e-6)
    assert result["swing_step_mv"] == pytest.approx(20, rel=1e-6)


def test_linear_leak_sets_no_range():
    result = swing_figures.figures(staircase(leak=0.05), VDD, SPLIT)
    assert result["linear_range_v"] == pytest.approx(1.06, abs=0.03)
    assert result["swing_leak_pct_per_v"] == pytest.approx(5, abs=0.2)


def test_unequal_sides_in_both_orders():
    low_top = swing_figures.figures(staircase(top=0.3, bottom=-0.7), VDD, SPLIT)
    low_bottom = swing_figures.figures(staircase(top=0.7, bottom=-0.3), VDD, SPLIT)
    assert (low_top["swing_top_v"], low_top["swing_bottom_v"]) == pytest.approx((0.28, -0.68), abs=1e-6)
    assert (low_bottom["swing_top_v"], low_bottom["swing_bottom_v"]) == pytest.approx((0.68, -0.28), abs=1e-6)


def test_one_stray_step_does_not_end_the_range():
    data = staircase()
    t, phi2 = data["time"], data["v(phi2)"]
    ends = t[1:][(phi2[:-1] > 0.9) & (phi2[1:] < 0.9)]
    stray = (t > ends[14]) & (t < 11e-6)
    data["v(vop)"] = data["v(vop)"] + np.where(stray, 0.0004, 0) / 2
    data["v(von)"] = data["v(von)"] - np.where(stray, 0.0004, 0) / 2
    assert swing_figures.figures(data, VDD, SPLIT)["swing_top_v"] == pytest.approx(0.58, abs=1e-3)


def test_swapped_polarity_fails():
    with pytest.raises(waves.WaveError):
        swing_figures.figures(staircase(step_up=-0.02, top=-0.6, step_down=0.02, bottom=0.5), VDD, SPLIT)


def test_range_never_reached_fails():
    with pytest.raises(waves.WaveError):
        swing_figures.figures(staircase(top=5, bottom=-5), VDD, SPLIT)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(str(tmp_path / "swing.dat"), swing_figures.COLUMNS)
    path = tmp_path / "swing.dat"
    data = staircase(dt=5e-9)
    del data["v(phi2)"]
    write(path, data)
    with pytest.raises(waves.WaveError):
        waves.read(str(path), swing_figures.COLUMNS)
