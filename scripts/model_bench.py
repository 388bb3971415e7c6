#!/usr/bin/env python3
"""The model bench: the front end, the integrator and a short run of transfers simulated at the
corner that signoff sets, their figures gathered into model_params.json, and the model run on them."""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model
import subckt
import waves

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = {
    "model_frontend": ["frontend_op.txt", "frontend_ac.dat", "frontend_harmonics.dat", "frontend_baseband.dat",
                       "frontend_tran.dat"],
    "model_integrator": ["integrator_op.txt", "ota_gm.txt", "integrator_ac.dat", "integrator_noise.dat"],
    "model_transfer": ["transfer_tran.dat"],
}
# Delay from a clock edge to the sampling edge at the channel's delay code (8), as the phases bench
# measured it in the CI run of commit 514a7c8. The model samples the taps there.
SAMPLING_DELAY = {"tt": 4.3e-9, "ss_cold": 4.3e-9, "ff_hot": 3.2e-9}
CLOCK = 20e6
# averaging windows of the front end's run, 32 clock periods at the end of each light segment
LIGHT_WINDOWS = {"dark": (1.41e-6, 3.01e-6), "unmod": (3.51e-6, 5.11e-6), "mod": (5.61e-6, 7.21e-6)}
# noise groups of the front end, by the instance path of the device
FRONT_GROUPS = (("keep_alive_sink", "xdem.xmk."), ("input_device", "xdem.xmi."), ("bias_lines", "xbias."),
                ("steering", "xdem.xma."), ("steering", "xdem.xmb."), ("steering", "xdrv."))
# the integrator's noise at the OTA's inputs counts the OTA and its bias block; the switches'
# noise is the transfer's kT/C, which the model adds itself
OTA_PREFIXES = ("xo.", "xbias.")
CAPACITOR_NETS = {"cs_a_p": {"ra_ap", "la_ap"}, "cs_b_p": {"ra_bp", "la_bp"}, "cf_p": {"inn", "outp"},
                  "cs_a_n": {"ra_an", "la_an"}, "cs_b_n": {"ra_bn", "la_bn"}, "cf_n": {"inp", "outn"}}
MIM = "sky130_fd_pr__cap_mim_m3_1"
TAP_RESISTOR = "sky130_fd_pr__res_high_po"
CHECK_TRANSFERS = 8
# points of the folded clock period, 0.25 ns apart
FOLD_POINTS = 200
CHECK_SKEW = 1e-6
FAILURES = re.compile(r"^\s*error|aborted|timestep too small|no convergence|singular matrix", re.IGNORECASE)


class BenchError(Exception):
    pass


# decks

def fill(template, values):
    text = template
    for name, value in values.items():
        text = text.replace(f"${name}", value)
    left = re.findall(r"\$[A-Z_]+", text)
    if left:
        raise BenchError(f"no value for {', '.join(sorted(set(left)))} in the deck")
    return text


def run_deck(name, folder, values):
    """Runs one deck with ngspice in folder; a failed run, an error in its log or a missing output fails."""
    for output in OUTPUTS[name]:
        Path(folder, output).unlink(missing_ok=True)
    deck = Path(folder, f"{name}.sp")
    deck.write_text(fill((ROOT / "benches" / f"{name}.sp").read_text(), values))
    log = Path(folder, f"{name}.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    bad = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURES.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name} failed (exit {done.returncode}): {'; '.join(bad[:3]) or 'see ' + log.name}")
    missing = [output for output in OUTPUTS[name] if not Path(folder, output).is_file()]
    if missing:
        raise BenchError(f"{name} wrote no {', '.join(missing)}")


# reading what the decks wrote

def read_prints(path):
    """{name: value} from ngspice's 'name = value' print lines; any other line is an error."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2:
            raise BenchError(f"{path}: '{line}' is not a 'name = value' line")
        try:
            values[parts[0].strip()] = float(parts[1])
        except ValueError:
            raise BenchError(f"{path}: '{parts[1].strip()}' is not a number") from None
    if not values:
        raise BenchError(f"{path} holds no value")
    return values


def read_table(path, scale):
    """Every column of a wrdata table, by its vector name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    wanted = [name for name in dict.fromkeys(names[1:]) if name != scale]
    return waves.read(path, wanted, scale=scale)


def falls_to(frequency, magnitude, level, what):
    """First frequency at which magnitude falls through level, interpolated on log scales."""
    below = np.flatnonzero(magnitude < level)
    if not below.size or below[0] == 0:
        raise BenchError(f"{what} does not fall through {level:.3g} inside the sweep")
    pair = [below[0] - 1, below[0]]
    return float(np.exp(np.interp(math.log(level), np.log(magnitude[pair][::-1]), np.log(frequency[pair][::-1]))))


def complex_column(table, name):
    return table[f"real({name})"] + 1j * table[f"imag({name})"]


def device_path(vector):
    """Instance path of a noise vector's device: onoise.m.xdem.xmk.msky130... gives xdem.xmk.msky130..."""
    name = vector[len("onoise") + 1:]
    head, _, rest = name.partition(".")
    return rest if len(head) == 1 and rest else name


def device_totals(names):
    """Noise vectors of whole devices, without the vectors of their parts (name.id, name_thermal)."""
    noise = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(noise)
    parts = {name for name in noise for cut in range(len(name)) if name[cut] in "._" and name[:cut] in known}
    return [name for name in noise if name not in parts]


def flicker_part(table, device):
    for suffix in (".1overf", "_1overf"):
        if device + suffix in table:
            return table[device + suffix]
    return np.zeros_like(table[device])


def grouped_noise(table, groups, default=None):
    """{group: density in V^2/Hz (or A^2/Hz)} summed over the devices whose path starts with the
    group's prefix; devices of no group go to default, or are left out where default is None.
    The groups must add up to the total that ngspice gives when default takes the rest."""
    totals = {}
    for device in device_totals(table):
        path = device_path(device)
        group = next((name for name, prefix in groups if path.startswith(prefix)), default)
        if group is not None:
            totals[group] = totals.get(group, 0) + table[device] ** 2
    if default is not None:
        whole = table["onoise_spectrum"] ** 2
        summed = sum(totals.values())
        if np.any(np.abs(summed - whole) > 0.01 * whole):
            raise BenchError("the devices' noise does not add up to the total that ngspice gives")
    return totals


# the front end

def clock_edges(data, vddd):
    rises = waves.crossings(data["time"], data["v(clk)"], vddd / 2, rising=True)
    falls = waves.crossings(data["time"], data["v(clk)"], vddd / 2, rising=False)
    if rises.size < 100 or falls.size < 100:
        raise BenchError("the front end's clock has too few edges")
    return rises, falls


def fold_currents(data, rises, falls):
    """Current that the steering pulls from each tap over one clock period, from a rising edge,
    averaged over the periods of each light window; with the period and the falling edge's place.

    Each step of the period takes the charge that passed in it, because the current through a
    voltage source rings from one time point to the next under trapezoidal integration."""
    t = data["time"]
    period = float(np.mean(np.diff(rises)))
    later = falls[falls > rises[0]]
    count = min(later.size, rises.size)
    fall = float(np.mean(later[:count] - rises[:count]))
    if not 0.3 * period < fall < 0.7 * period:
        raise BenchError(f"the clock's falling edge sits at {fall / period:.2f} of its period")
    bounds = np.arange(FOLD_POINTS + 1) * period / FOLD_POINTS
    charge = {}
    for tap in ("a", "b"):
        current = -data[f"i(vsense_{tap})"]
        charge[tap] = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(t))))
    currents = {}
    for kind, (start, stop) in LIGHT_WINDOWS.items():
        inside = rises[(rises >= start) & (rises + period <= stop)]
        if inside.size < 16:
            raise BenchError(f"{kind} window holds {inside.size} clock periods")
        currents[kind] = {tap: (np.mean([np.diff(np.interp(edge + bounds, t, charge[tap])) for edge in inside], axis=0)
                                / np.diff(bounds)).tolist() for tap in ("a", "b")}
    return currents, period, fall


def frontend(folder, vdd, vddd):
    data = waves.read(Path(folder, "frontend_tran.dat"),
                      ["v(tap_a)", "v(tap_b)", "i(vtap)", "v(clk)", "i(vsense_a)", "i(vsense_b)"])
    t = data["time"]
    mean = {kind: {name: waves.mean(t, data[name], *window) for name in data if name != "time"}
            for kind, window in LIGHT_WINDOWS.items()}
    tap_current = -mean["dark"]["i(vtap)"]
    if tap_current <= 0:
        raise BenchError(f"the taps draw no current in the dark ({tap_current:.4g} A)")
    r_dc = (2 * vdd - mean["dark"]["v(tap_a)"] - mean["dark"]["v(tap_b)"]) / tap_current
    difference = {kind: values["v(tap_b)"] - values["v(tap_a)"] for kind, values in mean.items()}
    currents, period, fall = fold_currents(data, *clock_edges(data, vddd))

    # input response and tap impedance from the ac run under 1 uA of steady light
    ac = read_table(Path(folder, "frontend_ac.dat"), "frequency")
    frequency = ac["frequency"]
    drain = complex_column(ac, "i(vsense_b)")
    response = np.abs(drain)
    if response[0] <= 0:
        raise BenchError("no current reaches the tap in the ac run")
    corner = falls_to(frequency, response, response[0] / math.sqrt(2), "the input response")
    admittance = drain / complex_column(ac, "v(tap_b)")
    band = (frequency > 1e6) & (frequency < 1e7)
    if not band.any():
        raise BenchError("the ac run has no point between 1 and 10 MHz")
    c_total = float(np.median(admittance[band].imag / (2 * math.pi * frequency[band])))
    r_tap = float(1 / admittance[0].real)
    harmonics = model.HARMONICS * CLOCK
    input_response = np.interp(np.log(harmonics), np.log(frequency), response / response[0])

    # steered current noise at the odd harmonics, and the tap resistors at baseband
    noise = read_table(Path(folder, "frontend_harmonics.dat"), "frequency")
    if noise["frequency"].size != harmonics.size or np.any(np.abs(noise["frequency"] - harmonics) > 1):
        raise BenchError("the harmonic noise run is not at the clock's odd harmonics")
    harmonic_noise = {group: density.tolist()
                      for group, density in grouped_noise(noise, FRONT_GROUPS, default="other").items()}
    baseband = read_table(Path(folder, "frontend_baseband.dat"), "frequency")
    resistors = grouped_noise(baseband, (("tap_resistors", "xlpf."),))
    if "tap_resistors" not in resistors or not np.all(resistors["tap_resistors"] > 0):
        raise BenchError("the tap resistors make no noise in .noise")

    return {
        "r_tap": r_tap,
        "r_dc": r_dc,
        "c_total": c_total,
        "tau_in": 1 / (2 * math.pi * corner),
        "efficiency": float(np.mean(np.subtract(currents["mod"]["a"], currents["mod"]["b"])
                                    - np.subtract(currents["unmod"]["a"], currents["unmod"]["b"]))) / model.MEAN_LIGHT,
        "tap_current": tap_current / 2,
        "mean_difference": difference,
        "currents": currents,
        "period": period,
        "fall": fall,
        "input_response": input_response.tolist(),
        "harmonic_noise": harmonic_noise,
        "resistor_noise": {"frequency": baseband["frequency"].tolist(),
                           "density": resistors["tap_resistors"].tolist()},
    }


# the integrator

def ota_classes(netlist):
    """OTA devices whose threshold mismatch reaches the differential output: the input pair, the
    folding current sources and the output sinks, each with the side whose output it moves."""
    classes = []
    for device in subckt.instances(netlist, "ota"):
        if "fet" not in device["model"] or len(device["nets"]) != 4:
            continue
        drain, gate, source, _ = device["nets"]
        ends = {drain, source}
        if gate in ("inp", "inn"):
            role = "pair"
        elif gate == "vbp" and ends & {"foldp", "foldn"}:
            role = "source"
        elif gate == "ctl" and ends & {"sinkp", "sinkn"}:
            role = "sink"
        else:
            continue
        side = "p" if ends & {"foldp", "sinkp"} else "n"
        if subckt.copies(device) != 1:
            raise BenchError(f"ota device {device['name']} has copies, whose mismatch the model cannot split")
        classes.append({"name": device["name"].lower(), "model": device["model"], "role": role, "side": side,
                        "area": subckt.size(device, "w") * subckt.size(device, "l") * subckt.size(device, "mult", 1.0)})
    roles = {item["role"] for item in classes}
    if roles != {"pair", "source", "sink"}:
        raise BenchError(f"the ota's pair, sources and sinks are not all found (found {sorted(roles)})")
    return classes


def gm_probe(device):
    return f"@m.xo.{device['name']}.m{device['model']}[gm]"


def ota_offset(classes, gm, kit):
    """Input-referred sigma of the OTA's differential offset from its devices' threshold mismatch."""
    pair = {side: sum(gm[gm_probe(item)] for item in classes if item["role"] == "pair" and item["side"] == side)
            for side in "pn"}
    if min(pair.values()) <= 0:
        raise BenchError("the ota's input pair has no transconductance")
    variance = 0.0
    for item in classes:
        coefficient = kit.get(f"sw_mm_vth0_{item['model']}")
        if coefficient is None:
            raise BenchError(f"the kit gives no threshold mismatch for {item['model']}")
        variance += (gm[gm_probe(item)] * coefficient / math.sqrt(item["area"])) ** 2
    return math.sqrt(variance) / ((pair["p"] + pair["n"]) / 2)


def integrator(folder):
    ac = read_table(Path(folder, "integrator_ac.dat"), "frequency")
    frequency = ac["frequency"]
    at_1mhz = int(np.argmin(np.abs(frequency - 1e6)))
    omega = 2 * math.pi * frequency[at_1mhz]
    caps = {}
    for name, probe in (("cs_a_p", "ap"), ("cs_b_p", "bp"), ("cf_p", "fp"), ("cs_a_n", "an"), ("cs_b_n", "bn"),
                        ("cf_n", "fn")):
        caps[name] = float(abs(complex_column(ac, f"i(vs_{probe})")[at_1mhz]) / omega)
    plates = [float(abs(complex_column(ac, f"i(vd_{probe})")[at_1mhz]) / omega) for probe in ("ap", "an", "bp", "bn")]

    # charge at each input: +1 A into inn and -1 A into inp
    inn, inp = complex_column(ac, "v(inn)"), complex_column(ac, "v(inp)")
    outp, outn = complex_column(ac, "v(outp)"), complex_column(ac, "v(outn)")
    jw = 2j * math.pi * frequency
    node_p = (1 / jw - caps["cf_p"] * (inn - outp)) / inn
    node_n = (-1 / jw - caps["cf_n"] * (inp - outn)) / inp
    c_node = float((node_p[at_1mhz].real + node_n[at_1mhz].real) / 2)
    gain = -(outp - outn) / (inn - inp)
    cf = model.feedback_pair(caps["cf_p"], caps["cf_n"])
    loop = gain * cf / (cf + c_node)
    crossover = falls_to(frequency, np.abs(loop), 1.0, "the transfer phase's loop gain")

    # each sampling capacitor follows the tap difference through its two switches; the held
    # difference against the taps' gives their time constant
    band = (frequency > 5e6) & (frequency < 2e7)
    taps = complex_column(ac, "v(sta)") - complex_column(ac, "v(stb)")
    switch_tau = []
    for cap in ("a", "b"):
        held = sum(sign * (complex_column(ac, f"v(sla_{cap}{side})") - complex_column(ac, f"v(sra_{cap}{side})"))
                   for sign, side in ((1, "p"), (-1, "n")))
        switch_tau.append(float(np.median(((taps / held - 1).imag / (2 * math.pi * frequency))[band])))
    if not all(0 < value < 20e-9 for value in switch_tau):
        raise BenchError(f"the sampling switches' time constants ({switch_tau}) are out of reach")
    phase = np.unwrap(np.angle(loop))
    margin = 180 + math.degrees(float(np.interp(math.log(crossover), np.log(frequency), phase)))

    noise = read_table(Path(folder, "integrator_noise.dat"), "frequency")
    thermal, flicker = np.zeros_like(noise["frequency"]), np.zeros_like(noise["frequency"])
    for device in device_totals(noise):
        if device_path(device).startswith(OTA_PREFIXES):
            part = flicker_part(noise, device) ** 2
            flicker += part
            thermal += noise[device] ** 2 - part
    if not np.all(thermal > 0) or not np.all(flicker > 0):
        raise BenchError("the ota gives no thermal or no flicker noise")

    return {**caps, "c_switched": float(np.mean(plates)), "c_node": c_node, "ota_gain": float(abs(gain[0])),
            "ota_gain_frequency": float(frequency[0]), "tau_transfer": 1 / (2 * math.pi * crossover),
            "crossover": crossover, "phase_margin": margin, "switch_tau": switch_tau,
            "noise": {"frequency": noise["frequency"].tolist(), "thermal": thermal.tolist(),
                      "flicker": flicker.tolist()}}


# eight transfers

def transfer(folder, vdd):
    data = waves.read(Path(folder, "transfer_tran.dat"), ["v(zop)", "v(zon)", "v(sop)", "v(son)", "v(phi2)"])
    t = data["time"]
    rises = waves.crossings(t, data["v(phi2)"], vdd / 2, rising=True)
    falls = waves.crossings(t, data["v(phi2)"], vdd / 2, rising=False)
    if rises.size != CHECK_TRANSFERS or falls.size != CHECK_TRANSFERS:
        raise BenchError(f"the transfer run has {rises.size} transfers, not {CHECK_TRANSFERS}")
    change = {}
    for name in ("z", "s"):
        output = data[f"v({name}op)"] - data[f"v({name}on)"]
        change[name] = waves.at(t, output, falls[-1] + 2e-9) - waves.at(t, output, rises[0] - 1e-9)
    return {"injection_step": change["z"] / CHECK_TRANSFERS,
            "measured_step": (change["s"] - change["z"]) / CHECK_TRANSFERS}


# mismatch from the kit's coefficients and the drawn sizes

def mismatch(netlist, kit, ota_sigma):
    units, sizes = {}, set()
    for device in subckt.instances(netlist, "intcap"):
        if device["model"] != MIM:
            continue
        nets = set(device["nets"])
        name = next((key for key, pair in CAPACITOR_NETS.items() if nets == pair), None)
        if name is None:
            continue
        units[name] = units.get(name, 0) + int(subckt.copies(device))
        sizes.add((subckt.size(device, "w"), subckt.size(device, "l"), subckt.size(device, "mult", 1.0)))
    if set(units) != set(CAPACITOR_NETS):
        raise BenchError(f"intcap has no unit of {', '.join(sorted(set(CAPACITOR_NETS) - set(units)))}")
    if len(sizes) != 1:
        raise BenchError("the sampling and feedback units are not all of one size")
    width, length, mult = sizes.pop()

    lpf = subckt.instances(netlist, "lpf")
    resistors = [device for device in lpf if device["model"] == TAP_RESISTOR]
    capacitors = [device for device in lpf if device["model"] == MIM]
    if len(resistors) != 2 or len(capacitors) != 2:
        raise BenchError("lpf does not hold one resistor and one capacitor for each tap")

    def relative(device, coefficient):
        return coefficient / math.sqrt(subckt.size(device, "w") * subckt.size(device, "l")
                                       * subckt.size(device, "mult", 1.0))

    return units, {
        "capacitor_unit": kit["sw_mm_cmim"] / math.sqrt(width * length * mult),
        "tap_resistor": max(relative(device, kit["sw_mm_sky130_fd_pr__res_high_po"]) for device in resistors),
        "tap_capacitor": max(relative(device, kit["sw_mm_cmim"]) for device in capacitors),
        "ota_offset": ota_sigma,
    }


def params(folder, netlist_path, header, corner, vdd, vddd, temp):
    if corner not in SAMPLING_DELAY:
        raise BenchError(f"no sampling delay is recorded for corner {corner}")
    delay = SAMPLING_DELAY[corner]
    netlist = Path(netlist_path).read_text()
    kit = subckt.kit_parameters(header)
    classes = ota_classes(netlist)
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist_path), "ROOT": str(ROOT),
              "SAMPLING_DELAY": f"{delay:.4g}", "CONNECT_DELAY": f"{model.CONNECT_DELAY:.4g}",
              "OTA_PROBES": "print " + " ".join(gm_probe(item) for item in classes) + " > ota_gm.txt"}
    run_deck("model_frontend", folder, values)
    front = frontend(folder, vdd, vddd)
    values["TAP_CURRENT"] = f"{front['tap_current']:.6g}"
    run_deck("model_integrator", folder, values)
    run_deck("model_transfer", folder, values)

    gm = read_prints(Path(folder, "ota_gm.txt"))
    missing = [gm_probe(item) for item in classes if gm_probe(item) not in gm]
    if missing:
        raise BenchError(f"no gm printed for {', '.join(missing[:3])}")
    units, sigma = mismatch(netlist, kit, ota_offset(classes, gm, kit))
    result = {"corner": corner, "vdd": vdd, "temp": temp, "delay": delay,
              "frontend": front, "integrator": integrator(folder),
              "transfer": transfer(folder, vdd), "mismatch": sigma, "units": units}
    # the front end's taps carried both sampling capacitors, held, besides their own capacitance
    result["frontend"]["c_tap"] = result["frontend"]["c_total"] - 2 * result["integrator"]["c_switched"]
    for name, value in read_prints(Path(folder, "frontend_op.txt")).items():
        result["frontend"][f"op_{name}"] = value
    return result


def check_step(params):
    """The model's mean step over the transfer run's eight transfers, for its taps' currents."""
    channel = model.Channel(params, transfers=CHECK_TRANSFERS)
    current = params["frontend"]["tap_current"]
    samples = model.tap_frame(([current + CHECK_SKEW / 2], [current - CHECK_SKEW / 2]), channel.taps,
                              channel.plates(), channel.delay, CHECK_TRANSFERS, switches=channel.switches)
    return channel.output("dark", samples=samples, step=0.0) / CHECK_TRANSFERS


def figures(params):
    """Everything that the bench prints, from the gathered parameters."""
    result = model.Channel(params).figures()
    front, integrator_values, check = params["frontend"], params["integrator"], params["transfer"]
    result.update({
        "efficiency": front["efficiency"],
        "tau_in_ns": 1e9 * front["tau_in"],
        "rtap_kohm": front["r_tap"] / 1e3,
        "ctap_pf": 1e12 * front["c_tap"],
        "cs_a_ff": 1e15 * model.series_pair(integrator_values["cs_a_p"], integrator_values["cs_a_n"]),
        "cs_b_ff": 1e15 * model.series_pair(integrator_values["cs_b_p"], integrator_values["cs_b_n"]),
        "cf_ff": 1e15 * model.feedback_pair(integrator_values["cf_p"], integrator_values["cf_n"]),
        "cnode_ff": 1e15 * integrator_values["c_node"],
        "ota_gain_db": 20 * math.log10(integrator_values["ota_gain"]),
        "transfer_loop_mhz": integrator_values["crossover"] / 1e6,
        "transfer_loop_pm_deg": integrator_values["phase_margin"],
        "injection_uv": 1e6 * check["injection_step"],
        "step_check_pct": 100 * (check["measured_step"] / check_step(params) - 1),
        "ota_offset_sigma_uv": 1e6 * params["mismatch"]["ota_offset"],
    })
    return result


def main(argv):
    if len(argv) > 1:
        params_data = json.loads(Path(argv[1]).read_text())
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD") or vdd)
        params_data = params(folder, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_CORNER"], vdd, vddd, float(os.environ["SIGNOFF_TEMP"]))
        Path(folder, "model_params.json").write_text(json.dumps(params_data, indent=1))
    values = figures(params_data)
    print("model: the noise figures are an estimate from .noise and kT/C, because ngspice has no periodic "
          "noise analysis and its devices are silent in transient")
    for name, value in values.items():
        print(waves.figure(name, value))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, model.ModelError, subckt.NetlistError, waves.WaveError, KeyError, ValueError,
            OSError) as error:
        sys.exit(f"model_bench: {error}")
