import math

import numpy as np
import pytest

import chan_figures
import waves
from wavegen import ramp_steps, write

VDD = 1.8


def channel(changes, supply_ua=200.0, step=1e-9):
    """Three frames: reset, then the output moves by changes[k] over the frame, then ready."""
    t = np.arange(0, 30e-6, step)
    starts = [1e-6, 11e-6, 21e-6]
    rt = ramp_steps(t, [0.5e-6, starts[0], 10.5e-6, starts[1], 20.5e-6, starts[2]], 0, VDD)
    ready = ramp_steps(t, [9e-6, 10.5e-6, 19e-6, 20.5e-6, 29e-6], 0, VDD)
    phi2 = np.zeros_like(t)
    for start in starts:
        for k in range(40):
            on = start + 75e-9 + 200e-9 * k
            phi2 = np.maximum(phi2, ramp_steps(t, [on, on + 100e-9], 0, VDD))
    differential = np.zeros_like(t)
    for start, change in zip(starts, changes):
        frame = (t >= start) & (t < start + 9.5e-6)
        differential[frame] = change * np.clip((t[frame] - start - 75e-9) / 8e-6, 0, 1)
    vop, von = 0.9 + differential / 2, 0.9 - differential / 2
    return {"time": t, "v(vop)": vop, "v(von)": von, "v(ready)": ready, "v(xchan.rt)": rt,
            "v(xchan.phi2)": phi2, "i(vdda)": np.full_like(t, -supply_ua * 0.8e-6),
            "i(vddd)": np.full_like(t, -supply_ua * 0.2e-6)}


def test_known_frames():
    result = chan_figures.figures(channel([0.02, 0.0236, 0.37]), VDD)
    signal = 0.37 - 0.02
    residue = 0.0236 - 0.02
    assert result["gain_vpa"] == pytest.approx(signal / 1e-6, rel=1e-3)
    assert result["dc_rejection_db"] == pytest.approx(20 * math.log10(signal / residue), abs=0.05)
    assert result["offset_mv"] == pytest.approx(20, rel=1e-3)
    assert result["mod_out_mv"] == pytest.approx(370, rel=1e-3)
    assert result["idd_active_ua"] == pytest.approx(200.0, rel=1e-6)
    assert result["shot_noise_pa_rthz"] == pytest.approx(0.566, abs=0.001)


def test_sign_of_gain_follows_the_output():
    result = chan_figures.figures(channel([-0.02, -0.0236, -0.37]), VDD)
    assert result["gain_vpa"] < 0
    assert result["offset_mv"] < 0
    assert result["mod_out_mv"] == pytest.approx(-370, rel=1e-3)


def test_frames_in_the_wrong_order_give_another_answer():
    right = chan_figures.figures(channel([0.02, 0.0236, 0.37]), VDD)
    swapped = chan_figures.figures(channel([0.02, 0.37, 0.0236]), VDD)
    assert swapped["dc_rejection_db"] < 1
    assert right["dc_rejection_db"] > 35


def test_a_missing_frame_fails():
    data = channel([0.02, 0.0236, 0.37])
    data["v(ready)"] = ramp_steps(data["time"], [9e-6, 10.5e-6, 19e-6], 0, VDD)
    with pytest.raises(waves.WaveError):
        chan_figures.figures(data, VDD)


def test_a_frame_without_transfers_fails():
    data = channel([0.02, 0.0236, 0.37])
    data["v(xchan.phi2)"][data["time"] > 20e-6] = 0
    with pytest.raises(waves.WaveError):
        chan_figures.figures(data, VDD)


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    write(tmp_path / "chan.dat", channel([0.02, 0.0236, 0.37], step=5e-9))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    chan_figures.main(["chan_figures", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_vpa"]) == pytest.approx(0.35e6, rel=1e-3)
    assert float(printed["dc_rejection_db"]) == pytest.approx(39.8, abs=0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "chan.dat", chan_figures.COLUMNS)


def test_garbled_file_fails():
    with pytest.raises(waves.WaveError):
        waves.read("tests/cases/garbled.dat", chan_figures.COLUMNS)


def test_missing_column_fails(tmp_path):
    data = channel([0.02, 0.0236, 0.37], step=20e-9)
    del data["i(vddd)"]
    write(tmp_path / "chan.dat", data)
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "chan.dat", chan_figures.COLUMNS)
