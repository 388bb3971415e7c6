import numpy as np
import pytest

import recovery_figures
import waves
from wavegen import ramp_steps

VDD = 1.8


def frames(first, second, ready_edges=(53e-6, 68e-6), step=5e-9):
    t = np.arange(0, 69e-6, step)
    ready = ramp_steps(t, list(ready_edges), 0, VDD)
    if len(ready_edges) == 2:
        ready = np.where(t > 54e-6, ramp_steps(t, [ready_edges[1]], 0, VDD), ready)
    differential = np.where(t < 54e-6, first, second)
    common = np.where(t < 54e-6, 0.95, 0.90)
    return {"time": t, "v(vop)": common + differential / 2, "v(von)": common - differential / 2, "v(ready)": ready}


def test_known_outputs_in_frame_order():
    result = recovery_figures.figures(frames(0.62, 0.34), VDD)
    assert result["saturated_out_mv"] == pytest.approx(620, abs=0.5)
    assert result["after_out_mv"] == pytest.approx(340, abs=0.5)
    assert result["saturated_cm_mv"] == pytest.approx(950, abs=0.5)
    assert result["after_cm_mv"] == pytest.approx(900, abs=0.5)
    swapped = recovery_figures.figures(frames(-0.34, -0.62), VDD)
    assert swapped["saturated_out_mv"] == pytest.approx(-340, abs=0.5)
    assert swapped["after_out_mv"] == pytest.approx(-620, abs=0.5)


def test_one_frame_fails():
    with pytest.raises(waves.WaveError):
        recovery_figures.figures(frames(0.62, 0.34, ready_edges=(53e-6,)), VDD)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises((OSError, waves.WaveError)):
        recovery_figures.main(["recovery_figures", str(tmp_path)])
