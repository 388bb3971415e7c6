import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model_bench
import subckt
import waves
from test_model import ideal_params
from wavegen import write

CASES = Path(__file__).parent / "cases" / "model"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "model_bench.py"


def kit():
    return {"sw_mm_vth0_sky130_fd_pr__nfet_01v8": 3.356e-3, "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
            "sw_mm_vth0_sky130_fd_pr__pfet_01v8": 5.856e-3, "sw_mm_cmim": 4.7e-3,
            "sw_mm_sky130_fd_pr__res_high_po": 2.06e-2}


def test_fill_leaves_no_placeholder():
    assert model_bench.fill(".include \"$SIGNOFF_HEADER\"", {"SIGNOFF_HEADER": "/a/h.spice"}) == ".include \"/a/h.spice\""
    with pytest.raises(model_bench.BenchError, match="SAMPLING_DELAY"):
        model_bench.fill(".param delay=$SAMPLING_DELAY", {"SIGNOFF_HEADER": "x"})


def test_read_prints(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(pd_in) = 6.254761e-01\n@m.xo.x0.msky130_fd_pr__nfet_01v8_lvt[gm] = 1.5e-05\n")
    assert model_bench.read_prints(path) == {"v(pd_in)": 0.6254761, "@m.xo.x0.msky130_fd_pr__nfet_01v8_lvt[gm]": 1.5e-5}
    path.write_text("v(pd_in) = nine\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_prints(path)
    path.write_text("Error: no such vector\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_prints(path)
    path.write_text("")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_prints(path)


def noise_table():
    frequency = np.array([1e3, 1e6])
    sink = np.array([3e-12, 3e-12])
    sink_flicker = np.array([1e-12, 0.0])
    resistor = np.array([2e-12, 2e-12])
    diode = np.array([1e-13, 1e-13])
    return {
        "frequency": frequency,
        "onoise.m.xdem.xmk.msky130_fd_pr__nfet_01v8": sink,
        "onoise.m.xdem.xmk.msky130_fd_pr__nfet_01v8.id": np.sqrt(sink ** 2 - sink_flicker ** 2),
        "onoise.m.xdem.xmk.msky130_fd_pr__nfet_01v8.1overf": sink_flicker,
        "onoise_r.xlpf.xra.rbody": resistor,
        "onoise_r.xlpf.xra.rbody_thermal": resistor,
        "onoise_d.xpd.dsky130_fd_pr__diode_pw2nd_05v5": diode,
        "onoise_spectrum": np.sqrt(sink ** 2 + resistor ** 2 + diode ** 2),
    }


def test_noise_vectors_of_whole_devices_and_their_groups():
    table = noise_table()
    totals = model_bench.device_totals(table)
    assert sorted(totals) == ["onoise.m.xdem.xmk.msky130_fd_pr__nfet_01v8", "onoise_d.xpd.dsky130_fd_pr__diode_pw2nd_05v5",
                              "onoise_r.xlpf.xra.rbody"]
    assert model_bench.device_path("onoise.m.xdem.xmk.msky130_fd_pr__nfet_01v8") == "xdem.xmk.msky130_fd_pr__nfet_01v8"
    assert model_bench.device_path("onoise_r.xlpf.xra.rbody") == "xlpf.xra.rbody"
    groups = model_bench.grouped_noise(table, (("sink", "xdem.xmk."), ("resistors", "xlpf.")), default="other")
    assert groups["sink"] == pytest.approx([9e-24, 9e-24])
    assert groups["resistors"] == pytest.approx([4e-24, 4e-24])
    assert groups["other"] == pytest.approx([1e-26, 1e-26])
    assert model_bench.flicker_part(table, "onoise.m.xdem.xmk.msky130_fd_pr__nfet_01v8") == pytest.approx([1e-12, 0])


def test_groups_that_miss_part_of_the_total_fail():
    table = noise_table()
    table["onoise_spectrum"] = table["onoise_spectrum"] * 1.1
    with pytest.raises(model_bench.BenchError, match="add up"):
        model_bench.grouped_noise(table, (("sink", "xdem.xmk."),), default="other")


def test_falls_to_finds_a_first_order_corner():
    frequency = np.logspace(3, 9, 241)
    magnitude = 1 / np.sqrt(1 + (frequency / 3.7e6) ** 2)
    assert model_bench.falls_to(frequency, magnitude, 1 / math.sqrt(2), "it") == pytest.approx(3.7e6, rel=0.01)
    with pytest.raises(model_bench.BenchError):
        model_bench.falls_to(frequency, np.ones_like(frequency), 0.5, "it")


def front_end_run(path, step=0.5e-9, stop=7.3e-6):
    """Clock of 50 ns from 10 ns, and tap_a pulled with 40 uA while clk is high and 10 uA while it
    is low, through a current that rings by 5 uA from one time point to the next."""
    t = np.arange(0, stop, step)
    phase = (t - 10e-9) % 50e-9
    high = (t >= 10e-9) & (phase < 25e-9)
    ringing = 5e-6 * np.where(np.arange(t.size) % 2 == 0, 1, -1)
    columns = {"time": t, "v(tap_a)": np.full(t.size, 1.5), "v(tap_b)": np.full(t.size, 1.5),
               "i(vtap)": np.full(t.size, -50e-6), "v(clk)": np.where(high, 1.8, 0.0),
               "i(vsense_a)": -(np.where(high, 40e-6, 10e-6) + ringing), "i(vsense_b)": np.full(t.size, -25e-6)}
    write(path, columns)
    return waves.read(path, [name for name in columns if name != "time"])


def test_folded_currents_keep_each_half_and_drop_the_ringing(tmp_path):
    data = front_end_run(tmp_path / "frontend_tran.dat")
    currents, period, fall = model_bench.fold_currents(data, *model_bench.clock_edges(data, 1.8))
    assert period == pytest.approx(50e-9, rel=1e-6)
    assert fall == pytest.approx(25e-9, abs=0.6e-9)
    folded = np.array(currents["mod"]["a"])
    assert np.mean(folded) == pytest.approx(25e-6, rel=0.02)
    assert folded[40] == pytest.approx(40e-6, rel=1e-3)
    assert folded[140] == pytest.approx(10e-6, rel=1e-3)
    assert currents["dark"]["b"] == pytest.approx([25e-6] * model_bench.FOLD_POINTS)


def test_a_clock_with_too_few_edges_fails(tmp_path):
    data = front_end_run(tmp_path / "frontend_tran.dat", stop=3e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.clock_edges(data, 1.8)


def write_integrator(folder, a0=5000.0, pole=3e3):
    """The transfer phase of an OTA with one pole, C_node 3.5 pF and Cf 2.1 pF, sampling switches of
    3 and 3.2 ns, and a noise table with one OTA device (thermal and flicker) and one switch."""
    frequency = np.logspace(2, 9.5, 151)
    jw = 2j * math.pi * frequency
    gain = a0 / (1 + 1j * frequency / pole)
    inn = 1 / (jw * (3.5e-12 + 2.1e-12 * (1 + gain)))
    columns = {"frequency": frequency}

    def put(name, value):
        columns[f"real({name})"] = value.real
        columns[f"imag({name})"] = value.imag

    put("v(inn)", inn)
    put("v(inp)", -inn)
    put("v(outp)", -gain * inn)
    put("v(outn)", gain * inn)
    for probe, value in (("ap", 0.7e-12), ("bp", 0.7e-12), ("fp", 2.1e-12), ("an", 0.7e-12), ("bn", 0.7e-12),
                         ("fn", 2.1e-12)):
        put(f"i(vs_{probe})", jw * value)
    for probe in ("ap", "an", "bp", "bn"):
        put(f"i(vd_{probe})", jw * 0.74e-12)
    put("v(sta)", np.full(frequency.size, 0.5 + 0j))
    put("v(stb)", np.full(frequency.size, -0.5 + 0j))
    for cap, lag in (("a", 3e-9), ("b", 3.2e-9)):
        for side, sign in (("p", 1), ("n", -1)):
            put(f"v(sla_{cap}{side})", sign * 0.5 / (1 + jw * lag))
            put(f"v(sra_{cap}{side})", np.zeros(frequency.size, dtype=complex))
    write(folder / "integrator_ac.dat", columns)

    noise_frequency = np.logspace(0, 9, 91)
    flicker = 1e-6 / np.sqrt(noise_frequency)
    write(folder / "integrator_noise.dat", {
        "frequency": noise_frequency,
        "onoise.m.xo.x0.msky130_fd_pr__nfet_01v8_lvt": np.sqrt(flicker ** 2 + 1e-16),
        "onoise.m.xo.x0.msky130_fd_pr__nfet_01v8_lvt.1overf": flicker,
        "onoise.m.xsw.x1.msky130_fd_pr__nfet_01v8": np.full(noise_frequency.size, 1e-7),
        "onoise_spectrum": np.sqrt(flicker ** 2 + 1e-16 + 1e-14),
    })


def test_integrator_capacitors_node_gain_and_loop(tmp_path):
    write_integrator(tmp_path)
    found = model_bench.integrator(tmp_path)
    assert found["cs_a_p"] == pytest.approx(0.7e-12, rel=1e-6)
    assert found["cf_n"] == pytest.approx(2.1e-12, rel=1e-6)
    assert found["c_switched"] == pytest.approx(0.74e-12, rel=1e-6)
    assert found["c_node"] == pytest.approx(3.5e-12, rel=1e-3)
    assert found["ota_gain"] == pytest.approx(5000, rel=1e-3)
    beta = 2.1 / 5.6
    assert found["crossover"] == pytest.approx(3e3 * math.sqrt((5000 * beta) ** 2 - 1), rel=0.01)
    assert found["phase_margin"] == pytest.approx(90, abs=1)
    assert found["switch_tau"] == pytest.approx([3e-9, 3.2e-9], rel=1e-6)
    noise = found["noise"]
    assert noise["thermal"][0] == pytest.approx(1e-16, rel=1e-3)
    assert noise["flicker"][0] == pytest.approx(1e-12, rel=1e-3)


def test_an_integrator_without_a_flicker_part_fails(tmp_path):
    write_integrator(tmp_path)
    path = tmp_path / "integrator_noise.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(".1overf", ".rd")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.BenchError, match="flicker"):
        model_bench.integrator(tmp_path)


def write_transfers(path, transfers, injection=-60e-6, signal=7.2e-3):
    t = np.arange(0, 2.25e-6, 0.5e-9)
    starts = 0.6e-6 + np.array([(k // 2) * 400e-9 + (105e-9 if k % 2 == 0 else 330e-9) for k in range(transfers)])
    phi2 = np.zeros(t.size)
    done = np.zeros(t.size)
    for start in starts:
        phi2[(t >= start) & (t < start + 65e-9)] = 1.8
        done += np.clip((t - start) / 20e-9, 0, 1)
    write(path, {"time": t, "v(zop)": 0.9 + injection * done / 2, "v(zon)": 0.9 - injection * done / 2,
                 "v(sop)": 0.9 + (injection + signal) * done / 2, "v(son)": 0.9 - (injection + signal) * done / 2,
                 "v(phi2)": phi2})


def test_transfer_steps(tmp_path):
    write_transfers(tmp_path / "transfer_tran.dat", 8)
    found = model_bench.transfer(tmp_path, 1.8)
    assert found["injection_step"] == pytest.approx(-60e-6, rel=1e-6)
    assert found["measured_step"] == pytest.approx(7.2e-3, rel=1e-6)


def test_a_transfer_run_of_the_wrong_length_fails(tmp_path):
    write_transfers(tmp_path / "transfer_tran.dat", 7)
    with pytest.raises(model_bench.BenchError, match="7 transfers"):
        model_bench.transfer(tmp_path, 1.8)


def test_ota_classes_and_offset():
    classes = model_bench.ota_classes((CASES / "cells.spice").read_text())
    roles = {item["name"]: (item["role"], item["side"]) for item in classes}
    assert roles == {"x0": ("pair", "n"), "x1": ("pair", "p"), "x2": ("source", "p"), "x3": ("source", "n"),
                     "x4": ("sink", "p"), "x5": ("sink", "n")}
    gm = {model_bench.gm_probe(item): {"pair": 1e-4, "source": 5e-5, "sink": 2e-5}[item["role"]] for item in classes}
    expected = math.sqrt(2 * (1e-4 * 5.456e-3 / math.sqrt(20)) ** 2 + 2 * (5e-5 * 5.856e-3 / math.sqrt(8)) ** 2
                         + 2 * (2e-5 * 3.356e-3 / math.sqrt(4)) ** 2) / 1e-4
    assert model_bench.ota_offset(classes, gm, kit()) == pytest.approx(expected, rel=1e-9)
    sources = [item for item in classes if item["role"] == "source"]
    gm[model_bench.gm_probe(sources[0])] = 2e-4
    assert model_bench.ota_offset(classes, gm, kit()) > expected


def test_an_ota_without_its_sinks_fails():
    text = (CASES / "cells.spice").read_text().replace("sinkp", "nodep").replace("sinkn", "noden")
    with pytest.raises(model_bench.BenchError, match="sink"):
        model_bench.ota_classes(text)


def test_mismatch_of_the_units_and_the_taps():
    units, sigma = model_bench.mismatch((CASES / "cells.spice").read_text(), kit(), 7e-4)
    assert units == {"cs_a_p": 2, "cs_b_p": 2, "cf_p": 6, "cs_a_n": 2, "cs_b_n": 2, "cf_n": 6}
    assert sigma["capacitor_unit"] == pytest.approx(4.7e-3 / 13)
    assert sigma["tap_resistor"] == pytest.approx(2.06e-2 / math.sqrt(2.85 * 104))
    assert sigma["tap_capacitor"] == pytest.approx(4.7e-3 / 32)
    assert sigma["ota_offset"] == 7e-4


def test_a_missing_capacitor_fails():
    text = (CASES / "cells.spice").read_text().replace("ra_bn la_bn", "ra_bn VSS")
    with pytest.raises(model_bench.BenchError, match="cs_b_n"):
        model_bench.mismatch(text, kit(), 7e-4)


def test_a_failing_deck_fails(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "broken.sp").write_text("broken deck\nv1 a 0 1\nr1 a 0 {undefined_resistance}\n.control\nop\n"
                                       "print v(a) > broken.txt\n.endc\n.end\n")
    (benches / "silent.sp").write_text("silent deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    monkeypatch.setitem(model_bench.OUTPUTS, "broken", ["broken.txt"])
    monkeypatch.setitem(model_bench.OUTPUTS, "silent", ["silent.txt"])
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(model_bench.BenchError, match="broken failed"):
        model_bench.run_deck("broken", run, {})
    with pytest.raises(model_bench.BenchError, match="wrote no silent.txt"):
        model_bench.run_deck("silent", run, {})


def bench_params():
    params = ideal_params()
    params["integrator"].update({"crossover": 11e6, "phase_margin": 68.0})
    params["frontend"]["efficiency"] = 0.64
    params["transfer"]["measured_step"] = 2 / 3 * 1e-6 * 100
    return params


def test_figures_from_gathered_parameters(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(bench_params()))
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(lines["gain_vpa"]) == pytest.approx(341333, rel=1e-4)
    assert float(lines["step_check_pct"]) == pytest.approx(0, abs=0.01)
    assert "estimate from .noise" in done.stdout


def test_garbled_parameters_fail(tmp_path):
    params = bench_params()
    del params["integrator"]["crossover"]
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(params))
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode != 0 and "crossover" in done.stderr
