import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "model.py"
KT = model.BOLTZMANN * 300.15


def ideal_params():
    """A channel whose taps recover at once, with no settling loss and an OTA of unbounded gain, so
    that each transfer adds (Cs_a + Cs_b) / Cf = 2/3 of the tap difference (2 mV dark, 10 mV under
    modulated light); its noise sources are nearly silent but for kT/C and the OTA's white noise."""
    silent = [1e-40] * model.HARMONICS.size

    def steady(a, b):
        return {"a": [a] * 4, "b": [b] * 4}

    return {
        "corner": "tt", "temp": 27.0, "delay": 4.3e-9,
        "frontend": {
            "r_tap": 100.0, "c_tap": 10e-12, "c_total": 11.4e-12, "tau_in": 3e-9, "tap_current": 260e-6,
            "period": 50e-9, "fall": 25e-9,
            "currents": {"dark": steady(270e-6, 250e-6), "unmod": steady(270e-6, 250e-6),
                         "mod": steady(350e-6, 250e-6)},
            "harmonic_noise": {"keep_alive_sink": silent},
            "resistor_noise": {"frequency": [1.0, 1e9], "density": [1e-40, 1e-40]},
            "input_response": [1.0] * model.HARMONICS.size,
        },
        "integrator": {
            "cs_a_p": 0.7e-12, "cs_b_p": 0.7e-12, "cf_p": 2.1e-12, "cs_a_n": 0.7e-12, "cs_b_n": 0.7e-12,
            "cf_n": 2.1e-12, "c_switched": 0.7e-12, "c_node": 2.1e-12, "ota_gain": 1e12, "tau_transfer": 1e-15,
            "switch_tau": [0.0, 0.0],
            "noise": {"frequency": [1.0, 1e9], "thermal": [1e-16, 1e-16], "flicker": [1e-40, 1e-40]},
        },
        "transfer": {"injection_step": 1e-4},
        "mismatch": {"capacitor_unit": 3.6e-4, "tap_resistor": 1.2e-3, "tap_capacitor": 1.5e-4, "ota_offset": 0.5e-3},
        "units": {"cs_a_p": 2, "cs_b_p": 2, "cf_p": 6, "cs_a_n": 2, "cs_b_n": 2, "cf_n": 6},
    }


def test_input_efficiency_of_a_first_order_node():
    assert model.input_efficiency(0) == 1
    assert model.input_efficiency(3e-9) == pytest.approx(1 - 0.24 * math.tanh(25 / 6), rel=1e-9)
    assert model.input_efficiency(3e-9) == pytest.approx(0.760, abs=0.001)
    assert model.input_efficiency(6e-9) < model.input_efficiency(3e-9)


def test_folding_keeps_white_noise_and_weighs_the_fundamental_by_8_over_pi_squared():
    white = np.full(model.HARMONICS.size, 4e-24)
    assert model.folded_density(white) == pytest.approx(4e-24)
    fundamental = np.zeros(model.HARMONICS.size)
    fundamental[0] = 1.0
    assert model.folded_density(fundamental) == pytest.approx(8 / math.pi ** 2)
    with pytest.raises(model.ModelError):
        model.folded_density([1.0, 2.0])


def test_schedule_of_two_transfers():
    plan = model.schedule(4, 4.3e-9)
    assert plan["sample_a"][0] == pytest.approx(29.3e-9)
    assert plan["sample_b"][0] == pytest.approx(54.3e-9)
    assert plan["connect"][1] == pytest.approx(225e-9 + model.CONNECT_DELAY)
    assert plan["sample_a"][1] == pytest.approx(254.3e-9)
    assert plan["sample_b"][1] == pytest.approx(279.3e-9)
    assert plan["connect"][2] == pytest.approx(400e-9 + model.CONNECT_DELAY)
    late = model.schedule(2, 4.3e-9, fall=25.02e-9)
    assert late["sample_a"][0] == pytest.approx(29.32e-9)
    assert late["sample_b"][1] == pytest.approx(279.32e-9)
    assert plan["transfer_end"][:2] == pytest.approx([195e-9, 395e-9])
    assert plan["transfer_width"][:2] == pytest.approx([90e-9, 65e-9])


def test_sharing_limits_and_first_kick():
    r_tap, c_tap, cs = 12e3, 10e-12, 0.7e-12
    assert np.allclose(model.sharing(1e-3, c_tap, cs, cs, 4.3e-9, 6), 1)
    stuck = model.sharing(1e18, c_tap, cs, cs, 4.3e-9, 3)
    kept = c_tap / (c_tap + 2 * cs)
    assert stuck[0] == pytest.approx([1, 1])
    assert stuck[1] == pytest.approx([kept, kept])
    assert stuck[2] == pytest.approx([kept ** 2, kept ** 2])
    shares = model.sharing(r_tap, c_tap, cs, cs, 4.3e-9, 6)
    # the first transfer's pair began in reset, so the second transfer starts from a settled tap
    plan = model.schedule(2, 4.3e-9)
    recovery = plan["sample_a"][1] - plan["connect"][1]
    first_kick = 1 - (1 - kept) * math.exp(-recovery / (r_tap * (c_tap + 2 * cs)))
    assert shares[1, 0] == pytest.approx(first_kick, rel=1e-5)
    assert np.all(shares[1:, 1] > shares[1:, 0])
    later = model.sharing(r_tap, c_tap, cs, cs, 8e-9, 6)
    assert np.all(later[1:] > shares[1:])


def test_transfer_terms_with_finite_gain():
    assert model.transfer_terms(0.7, 0.7, 2.1, 3.5, 1e15) == pytest.approx((1 / 3, 1 / 3, 1))
    gain_a, gain_b, leak = model.transfer_terms(0.7, 0.7, 2.1, 3.5, 1000)
    assert gain_a == pytest.approx(0.7 / (2.1 * 1.001 + 0.0035))
    assert leak == pytest.approx((2.1 * 1.001 + 2.1 / 1000) / (2.1 * 1.001 + 0.0035))
    assert 1 - leak == pytest.approx(1.4 / (1000 * 2.1), rel=0.01)


def test_pairs_of_sides():
    assert model.series_pair(0.7, 0.7) == pytest.approx(0.7)
    assert model.feedback_pair(2.1, 2.1) == pytest.approx(2.1)
    assert model.series_pair(0.6, 0.8) < 0.7 < model.feedback_pair(0.6, 1.2) + 0.1


def test_taps_hold_the_falling_half_on_even_transfers():
    # tap_a carries 1 V of drop while clk is high and none while it is low, and follows at once
    high = [1.0] * 100 + [0.0] * 100
    currents = (high, [0.0] * 200)
    samples_a, samples_b = model.tap_frame(currents, [(1.0, 1e-16)] * 2, [[1e-15, 1e-15], [1e-15, 1e-15]],
                                           4.3e-9, 4)
    assert samples_a == pytest.approx([0, 1, 0, 1], abs=1e-6)
    assert samples_b == pytest.approx([1, 0, 1, 0], abs=1e-6)


def test_a_sampling_capacitor_follows_its_tap_through_its_switches():
    tap = model.Tap([1.0] * 10, 1.0, 1.0, [1e-12, 1e-12], [2e-9, 0.0], 50e-9)
    state = tap.run(np.array([1.0, 0.0, 0.0]), 0.0, 10e-9, (True, False))
    assert state[0] == pytest.approx(1.0, abs=1e-9)
    assert state[1] == pytest.approx(1 - math.exp(-5), rel=1e-6)
    assert state[2] == 0.0
    # with no current and no resistor to speak of, the charge is shared and kept
    tap = model.Tap([0.0] * 10, 1e15, 10e-12, [1e-12, 1e-12], [1e-9, 1e-9], 50e-9)
    state = tap.run(np.array([1.0, 0.0, 0.0]), 0.0, 40e-9, (True, False))
    assert state == pytest.approx([10 / 11, 10 / 11, 0.0], rel=1e-6)


def test_taps_turn_a_steady_current_difference_into_its_drop():
    currents = ([27e-6] * 8, [25e-6] * 8)
    samples_a, samples_b = model.tap_frame(currents, [(12e3, 10e-12)] * 2, [[0.7e-12] * 2] * 2, 4.3e-9, 6)
    shares = model.sharing(12e3, 10e-12, 0.7e-12, 0.7e-12, 4.3e-9, 6)
    assert samples_a == pytest.approx(2e-6 * 12e3 * shares[:, 0], rel=1e-6)
    assert samples_b == pytest.approx(2e-6 * 12e3 * shares[:, 1], rel=1e-6)
    swapped_a, _ = model.tap_frame(currents[::-1], [(12e3, 10e-12)] * 2, [[0.7e-12] * 2] * 2, 4.3e-9, 6)
    assert swapped_a == pytest.approx(-samples_a, rel=1e-6)


def test_frame_output_sums_the_samples_with_their_gains():
    samples = (np.array([1.0, 2.0]), np.array([10.0, 20.0]))
    gains = (np.array([0.5, 1.0]), np.array([0.0, 1.0]))
    assert model.frame_output(samples, gains, 0, 1) == pytest.approx(0.5 + 2 + 20)
    # the per-transfer step leaks like the samples do
    assert model.frame_output((np.zeros(2), np.zeros(2)), gains, 0.5, 0.5) == pytest.approx(0.75)


def test_frame_weights_leak_towards_the_start():
    shares = np.ones((3, 2))
    weight_a, weight_b = model.frame_weights((2.0, 1.0, 0.5), shares, np.ones(3), 3)
    assert weight_a == pytest.approx([0.5, 1.0, 2.0])
    assert weight_b == pytest.approx([0.25, 0.5, 1.0])


def variance(frequency, density, times, weights):
    transfer = model.sampled_transfer(frequency, np.array(times), np.array(weights))
    return np.trapezoid(density * transfer, frequency)


def test_sampled_variance_of_white_and_lorentzian_noise():
    grid = model.frequency_grid(4e8)
    white = np.full(grid.size, 1e-16)
    assert variance(grid, white, [0.0], [1.0]) == pytest.approx(1e-16 * 4e8, rel=1e-3)
    corner, lag = 1e6, 100e-9
    lorentz = 1e-16 / (1 + (grid / corner) ** 2)
    spread = 1e-16 * corner * math.atan(4e8 / corner)
    expected = 0.5 * spread * (1 + math.exp(-2 * math.pi * corner * lag))
    found = variance(grid, lorentz, [0.0, lag], [0.5, 0.5])
    assert found == pytest.approx(expected, rel=0.01)


def test_interpolated_density_is_log_log_and_flat_outside():
    density = model.interpolate_density(np.array([0.5, 10, 1000]), [1, 100], [1e-12, 1e-14])
    assert density == pytest.approx([1e-12, 1e-13, 1e-14])
    with pytest.raises(model.ModelError):
        model.interpolate_density(np.array([1.0]), [100, 1], [1e-12, 1e-14])


def test_ideal_channel_gain_offset_and_ktc():
    figures = model.Channel(ideal_params()).figures()
    assert figures["gain_vpa"] == pytest.approx(64 * 2 / 3 * 0.008 / 1e-6, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(1e3 * (64 * 2 / 3 * 0.002 + 64 * 1e-4), rel=1e-6)
    assert figures["noise_ktc_uv"] == pytest.approx(1e6 * math.sqrt(4 * KT / (64 * 1.4e-12)), rel=1e-6)
    assert figures["noise_ktc_uv"] == pytest.approx(13.6, abs=0.05)


def test_gain_turns_over_with_the_light():
    params = ideal_params()
    params["frontend"]["currents"]["mod"] = {"a": [250e-6] * 4, "b": [310e-6] * 4}
    assert model.Channel(params).figures()["gain_vpa"] == pytest.approx(64 * 2 / 3 * -0.008 / 1e-6, rel=1e-6)


def test_white_ota_noise_of_the_ideal_channel():
    figures = model.Channel(ideal_params()).figures()
    # 64 samples of 1/64 each, and (Cf + Cp) / Cf = 4/3 of v_x at the end less at the start
    ends = (4 / 3) / (64 * 2 / 3)
    squares = 63 / 64 ** 2 + (1 / 64 + ends) ** 2 + ends ** 2
    assert figures["noise_ota_thermal_uv"] == pytest.approx(1e6 * math.sqrt(1e-16 * 3e8 * squares), rel=0.03)


def test_drawn_frames_agree_with_the_estimates():
    params = ideal_params()
    estimate = model.Channel(params).figures()
    gains, darks, noises = model.run_frames(params, 400, seed=3)
    assert np.mean(gains) == pytest.approx(estimate["gain_vpa"], rel=0.002)
    assert np.std(noises) == pytest.approx(1e-6 * estimate["noise_uv"], rel=0.15)
    assert np.std(darks) == pytest.approx(1e-3 * estimate["offset_sigma_mv"], rel=0.15)
    again, _, _ = model.run_frames(params, 5, seed=3)
    assert again == pytest.approx(gains[:5])


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_command_prints_the_frames(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(ideal_params()))
    done = run_cli(path, "--frames", 20, "--seed", 1)
    assert done.returncode == 0, done.stderr
    assert "nominal 341.3)" in done.stdout
    assert "estimate from .noise" in done.stdout


def test_command_fails_on_missing_or_garbled_parameters(tmp_path):
    assert run_cli(tmp_path / "none.json").returncode != 0
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"corner\": ")
    assert run_cli(garbled).returncode != 0
    partial = copy.deepcopy(ideal_params())
    del partial["frontend"]["currents"]
    path = tmp_path / "partial.json"
    path.write_text(json.dumps(partial))
    done = run_cli(path, "--frames", 5)
    assert done.returncode != 0 and "currents" in done.stderr
