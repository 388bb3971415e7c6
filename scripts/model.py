#!/usr/bin/env python3
"""Model of the channel along its signal path, with its parameters from the model bench's block
simulations (model_params.json). Its noise is an estimate from .noise and kT/C, because ngspice
has no periodic noise analysis and its devices are silent in transient."""
import argparse
import json
import math
import sys

import numpy as np
from scipy.linalg import expm

BOLTZMANN = 1.380649e-23
Q = 1.602176634e-19
MEAN_LIGHT = 1e-6
TRANSFERS = 64
HALF = 25e-9
PERIOD = 2 * HALF
# The pair connects through a flop and the phase generator after its clock edge; 1 ns is assumed.
CONNECT_DELAY = 1e-9
# clock periods of reset simulated before a frame, enough for the taps to settle
RESET_PERIODS = 40
# a switch time constant below this is taken as this, so that the steps stay well posed
MIN_SWITCH_TAU = 1e-12
# relative step of the taps' resistors and capacitors for the held differences' sensitivity
SENSITIVITY_STEP = 1e-3
# phi2 keeps at least this gap to the phases beside it, so its width is counted without it
PHASE_GAP = 5e-9
# The OTA's flicker noise is integrated from 1 Hz: the frame has no offset cancellation of its
# own, so slower drift is offset. Each decade lower adds about 11% to the flicker variance at tt.
LOWEST_FREQUENCY = 1.0
# odd harmonics of the clock whose noise the steering folds to baseband
HARMONICS = np.arange(1, 50, 2)
# highest frequency of the noise integrals; above it the densities have fallen away
TAP_TOP = 4e8
OTA_TOP = 3e8
CAPACITORS = ("cs_a_p", "cs_b_p", "cf_p", "cs_a_n", "cs_b_n", "cf_n")


class ModelError(Exception):
    pass


# front end

def input_efficiency(tau, half=HALF):
    """Share of a fully modulated square-wave current that the steering keeps, for a first-order
    input node of time constant tau."""
    if tau <= 0:
        return 1.0
    return 1 - (2 * tau / half) * math.tanh(half / (2 * tau))


def fold_weights(harmonics=HARMONICS):
    """Weight of each odd harmonic's noise density in the baseband of a +-1 square wave."""
    return 8 / (math.pi ** 2 * harmonics.astype(float) ** 2)


def folded_density(harmonic_density):
    """One-sided baseband current density (A^2/Hz) of the steered difference, from the densities at
    the odd harmonics; the weight beyond the last harmonic goes with the last one."""
    density = np.asarray(harmonic_density, dtype=float)
    if density.shape != HARMONICS.shape:
        raise ModelError(f"{density.size} harmonic densities, not {HARMONICS.size}")
    weights = fold_weights()
    weights[-1] += 1 - fold_weights().sum()
    return float(np.sum(weights * density))


# schedule of a frame: two transfers make 16 half periods

def schedule(transfers, delay, period=PERIOD, fall=HALF):
    """Instants of a frame that starts on a rising clock edge at 0; fall is the falling edge's
    place in the clock period.

    Each transfer connects both sampling capacitors to the taps at its start, ends Cs_a at the
    next clock edge and Cs_b at the edge after it, each plus delay, and transfers on phi2. Even
    transfers start on a rising edge and odd ones on a falling edge, 9 and 7 half periods apart."""
    connect, sample_a, sample_b, ends, widths = [], [], [], [], []
    for k in range(transfers):
        base = (k // 2) * 8 * period
        if k % 2 == 0:
            connect.append(base + CONNECT_DELAY)
            sample_a.append(base + fall + delay)
            sample_b.append(base + period + delay)
            ends.append(base + 4 * period - PHASE_GAP)
            widths.append(2 * period - 2 * PHASE_GAP)
        else:
            connect.append(base + 4 * period + fall + CONNECT_DELAY)
            sample_a.append(base + 5 * period + delay)
            sample_b.append(base + 5 * period + fall + delay)
            ends.append(base + 8 * period - PHASE_GAP)
            widths.append(1.5 * period - 2 * PHASE_GAP)
    return {"connect": np.array(connect), "sample_a": np.array(sample_a), "sample_b": np.array(sample_b),
            "transfer_end": np.array(ends), "transfer_width": np.array(widths), "reset_end": -period}


# taps

def advance(level, start, stop, current, r_tap, c_node, period):
    """Voltage drop across a tap resistor at stop, from its value at start, for the node's
    capacitance c_node and a periodic current held over equal steps of the period."""
    tau = r_tap * c_node
    step = period / len(current)
    first, last = math.floor(start / step), math.ceil(stop / step)
    edges = np.clip(np.arange(first, last + 1) * step, start, stop)
    span = np.diff(edges)
    drive = r_tap * np.asarray(current)[np.arange(first, last) % len(current)]
    gained = drive * -np.expm1(-span / tau) * np.exp(-(stop - edges[1:]) / tau)
    return level * math.exp(-(stop - start) / tau) + float(np.sum(gained))


class Tap:
    """One tap through a frame: its resistor to VDDA, its own capacitance, the current that the
    steering pulls from it, and the two sampling capacitors that reach it through their switches.

    The state is the drop across the resistor and the drop held on each sampling capacitor's
    left plate (its right plate sits on vcm). Steps are exact for a current held over each step."""

    def __init__(self, current, r_tap, c_tap, plates, switches, period):
        self.current = np.asarray(current, dtype=float)
        self.r_tap, self.c_tap = r_tap, c_tap
        self.plates = plates
        self.resistance = [max(lag, MIN_SWITCH_TAU) / plate for lag, plate in zip(switches, plates)]
        self.step = period / self.current.size
        self.cache = {}

    def matrices(self, connected, span):
        key = (connected, round(span * 1e15))
        if key not in self.cache:
            system = np.zeros((4, 4))
            system[0, 0] = -1 / (self.r_tap * self.c_tap)
            system[0, 3] = 1 / self.c_tap
            for index in range(2):
                if connected[index]:
                    conductance = 1 / self.resistance[index]
                    system[0, 0] -= conductance / self.c_tap
                    system[0, 1 + index] += conductance / self.c_tap
                    system[1 + index, 0] += conductance / self.plates[index]
                    system[1 + index, 1 + index] -= conductance / self.plates[index]
            jump = expm(system * span)
            self.cache[key] = (jump[:3, :3], jump[:3, 3])
        return self.cache[key]

    def run(self, state, start, stop, connected):
        """State at stop, from its value at start, with the sampling capacitors connected as given."""
        edge = start
        while edge < stop - 1e-18:
            cell = math.floor(edge / self.step + 1e-9)
            end = min((cell + 1) * self.step, stop)
            transition, drive = self.matrices(connected, end - edge)
            state = transition @ state + drive * self.current[cell % self.current.size]
            edge = end
        return state


def tap_frame(currents, taps, plates, delay, transfers, period=PERIOD, fall=HALF, switches=(0.0, 0.0)):
    """Tap difference (tap_b less tap_a, as the integrator takes it) held by each sampling
    capacitor in a frame.

    In reset both sampling capacitors follow the taps. In the frame they leave at their samples,
    have their left plates shorted in pairs on phi2, and come back to the taps with that common
    level. plates holds the switched capacitance of Cs_a and Cs_b on each side: [[a on tap_a,
    a on tap_b], [b on tap_a, b on tap_b]]; switches holds the time constant through which Cs_a
    and Cs_b follow their taps. Returns (samples of Cs_a, samples of Cs_b)."""
    plan = schedule(transfers, delay, period, fall)
    plates = np.asarray(plates, dtype=float)
    sides = [Tap(currents[side], taps[side][0], taps[side][1], plates[:, side], switches, period) for side in (0, 1)]
    states = []
    for tap in sides:
        drop = tap.r_tap * float(np.mean(tap.current))
        drop = advance(drop, -RESET_PERIODS * period, -2 * period, tap.current, tap.r_tap,
                       tap.c_tap + tap.plates.sum(), period)
        states.append(tap.run(np.array([drop, drop, drop]), -2 * period, 0.0, (True, True)))
    now = 0.0
    samples_a, samples_b = [], []
    for k in range(transfers):
        if k > 0:
            states = [tap.run(state, now, plan["connect"][k], (False, False)) for tap, state in zip(sides, states)]
            shorted = [np.dot(plates[index], [states[0][1 + index], states[1][1 + index]]) / plates[index].sum()
                       for index in (0, 1)]
            for state in states:
                state[1:] = shorted
            now = plan["connect"][k]
        states = [tap.run(state, now, plan["sample_a"][k], (True, True)) for tap, state in zip(sides, states)]
        states = [tap.run(state, plan["sample_a"][k], plan["sample_b"][k], (False, True))
                  for tap, state in zip(sides, states)]
        now = plan["sample_b"][k]
        samples_a.append(states[0][1] - states[1][1])
        samples_b.append(states[0][2] - states[1][2])
    return np.array(samples_a), np.array(samples_b)


def sharing(r_tap, c_tap, c_a, c_b, delay, transfers):
    """Tap difference at each sample as a share of its unloaded value, for a steady current
    difference; returns an array of [a, b] for each transfer."""
    currents = ([1 / r_tap], [0.0])
    plates = [[c_a, c_a], [c_b, c_b]]
    samples_a, samples_b = tap_frame(currents, [(r_tap, c_tap)] * 2, plates, delay, transfers)
    return np.column_stack((samples_a, samples_b))


# integrator

def series_pair(positive, negative):
    """Differential capacitance of a matched pair of sides (their series value doubled)."""
    return 2 * positive * negative / (positive + negative)


def feedback_pair(positive, negative):
    return 2 / (1 / positive + 1 / negative)


def transfer_terms(cs_a, cs_b, cf, c_node, gain):
    """Charge transfer with finite OTA gain: the gain of each sampling capacitor per volt and the
    share of the output that survives a transfer.

    c_node is all the capacitance on an OTA input during phi2 besides Cf; between transfers only
    its parasitic part (c_node less the sampling capacitors) stays there."""
    denominator = cf * (1 + 1 / gain) + c_node / gain
    parasitic = c_node - cs_a - cs_b
    return cs_a / denominator, cs_b / denominator, (cf * (1 + 1 / gain) + parasitic / gain) / denominator


def settled_share(tau, width, cs_total, c_node, cf):
    """Share of a transfer's charge that reaches Cf: the residue at the end of phi2 stays on the
    sampling capacitors and is lost when they return to the taps."""
    return 1 - cs_total / (c_node + cf) * np.exp(-np.asarray(width) / tau)


def frame_weights(terms, shares, settled, transfers):
    """Output per volt of each sample (a, b of every transfer), after the frame's leak."""
    gain_a, gain_b, leak = terms
    remaining = leak ** (transfers - 1 - np.arange(transfers))
    weight_a = remaining * settled * gain_a * shares[:, 0]
    weight_b = remaining * settled * gain_b * shares[:, 1]
    return weight_a, weight_b


def frame_output(samples, gains, step, leak):
    """Frame output from the tap difference at each sample and the gain of each sample."""
    samples_a, samples_b = samples
    gain_a, gain_b = gains
    remaining = leak ** (len(samples_a) - 1 - np.arange(len(samples_a)))
    return float(np.sum(gain_a * samples_a + gain_b * samples_b) + step * np.sum(remaining))


# noise

def frequency_grid(top):
    """Log-spaced below 20 kHz, then 10 kHz steps, fine enough for the frame's 78 kHz lobes."""
    low = np.logspace(math.log10(LOWEST_FREQUENCY), math.log10(2e4), 400)
    high = np.arange(2e4 + 1e4, top, 1e4)
    return np.concatenate((low[:-1], [2e4], high))


def sampled_transfer(frequency, times, weights):
    """|sum(weights * exp(-j 2 pi f times))|^2: the power gain of a weighted set of samples."""
    total = np.zeros(frequency.size)
    for start in range(0, frequency.size, 4000):
        part = frequency[start:start + 4000]
        total[start:start + 4000] = np.abs(np.exp(-2j * math.pi * np.outer(part, times)) @ weights) ** 2
    return total


def interpolate_density(frequency, known_frequency, known_density):
    """Log-log interpolation, flat beyond the known ends."""
    known_frequency = np.asarray(known_frequency, dtype=float)
    known_density = np.maximum(np.asarray(known_density, dtype=float), 1e-60)
    if known_frequency.size < 2 or np.any(np.diff(known_frequency) <= 0):
        raise ModelError("a noise density needs two or more rising frequencies")
    logs = np.interp(np.log(frequency), np.log(known_frequency), np.log(known_density))
    return np.exp(logs)


def tap_impedance(frequency, r_tap, c_total):
    return r_tap / np.abs(1 + 2j * math.pi * frequency * r_tap * c_total)


# the whole channel

class Channel:
    """The channel at one corner, from the bench's parameters."""

    def __init__(self, params, transfers=TRANSFERS):
        self.params = params
        self.transfers = transfers
        front, integrator = params["frontend"], params["integrator"]
        self.delay = params["delay"]
        self.temperature = params["temp"] + 273.15
        self.period, self.fall = front["period"], front["fall"]
        self.switches = tuple(integrator["switch_tau"])
        self.taps = [(front["r_tap"], front["c_tap"])] * 2
        self.caps = {name: integrator[name] for name in CAPACITORS}
        self.c_node = integrator["c_node"]
        self.ota_gain = integrator["ota_gain"]
        self.tau_transfer = integrator["tau_transfer"]
        # parasitic capacitance that switches with each sampling capacitor (its left plate)
        self.c_plate = integrator["c_switched"] - (integrator["cs_a_p"] + integrator["cs_a_n"]) / 2
        self.plan = schedule(transfers, self.delay, self.period, self.fall)
        self._tap_transfer = self._ota_transfer = None

    def differential(self, caps=None):
        caps = caps or self.caps
        return (series_pair(caps["cs_a_p"], caps["cs_a_n"]), series_pair(caps["cs_b_p"], caps["cs_b_n"]),
                feedback_pair(caps["cf_p"], caps["cf_n"]))

    def terms(self):
        """Transfer gains and leak, the taps' shares of a steady difference at each sample, the
        settled share of each transfer, and the differential capacitors."""
        cs_a, cs_b, cf = self.differential()
        terms = transfer_terms(cs_a, cs_b, cf, self.c_node, self.ota_gain)
        r_tap, c_tap = self.taps[0]
        shares = sharing(r_tap, c_tap, cs_a + self.c_plate, cs_b + self.c_plate, self.delay, self.transfers)
        settled = settled_share(self.tau_transfer, self.plan["transfer_width"], cs_a + cs_b, self.c_node, cf)
        return terms, shares, settled, (cs_a, cs_b, cf)

    def sample_gains(self, caps=None):
        """Output per volt of each sample as it is held on its capacitor, and the leak."""
        cs_a, cs_b, cf = self.differential(caps)
        gain_a, gain_b, leak = transfer_terms(cs_a, cs_b, cf, self.c_node, self.ota_gain)
        settled = settled_share(self.tau_transfer, self.plan["transfer_width"], cs_a + cs_b, self.c_node, cf)
        remaining = leak ** (self.transfers - 1 - np.arange(self.transfers))
        return (remaining * settled * gain_a, remaining * settled * gain_b), leak

    def plates(self, caps=None):
        caps = caps or self.caps
        return [[caps["cs_a_p"] + self.c_plate, caps["cs_a_n"] + self.c_plate],
                [caps["cs_b_p"] + self.c_plate, caps["cs_b_n"] + self.c_plate]]

    def weights(self):
        """Output per volt of each sample of a steady tap difference, the taps' share included."""
        terms, shares, settled, _ = self.terms()
        return frame_weights(terms, shares, settled, self.transfers)

    def volt_gain(self):
        """Frame output per volt of steady tap difference."""
        weight_a, weight_b = self.weights()
        return float(np.sum(weight_a) + np.sum(weight_b))

    def samples(self, kind, taps=None):
        """Held tap differences (Cs_a, Cs_b) through a frame under a light of the front end's run
        (dark, unmod or mod)."""
        currents = self.params["frontend"]["currents"][kind]
        return tap_frame((currents["a"], currents["b"]), taps or self.taps, self.plates(), self.delay,
                         self.transfers, self.period, self.fall, self.switches)

    def output(self, kind, caps=None, samples=None, step=None):
        """Frame output for a light of the front end's run."""
        gains, leak = self.sample_gains(caps)
        if samples is None:
            samples = self.samples(kind)
        if step is None:
            step = self.params["transfer"]["injection_step"]
        return frame_output(samples, gains, step, leak)

    def figures(self):
        dark, mod = self.output("dark"), self.output("mod")
        terms, shares, settled, _ = self.terms()
        noise = self.noise()
        result = {
            "gain_vpa": (mod - dark) / MEAN_LIGHT,
            "noise_uv": 1e6 * math.sqrt(sum(noise.values())),
            "offset_mv": 1e3 * dark,
            "offset_sigma_mv": 1e3 * self.offset_sigma(),
            "shot_noise_uv": 1e6 * math.sqrt(self.shot_noise()),
            "volt_gain": self.volt_gain(),
            "transfer_gain": terms[0] + terms[1],
            "leak_pct": 100 * (1 - terms[2]),
            "sharing_loss_pct": 100 * (1 - float(np.mean(shares))),
            "settling_loss_pct": 100 * (1 - float(np.mean(settled))),
            "efficiency_from_tau": input_efficiency(self.params["frontend"]["tau_in"]),
        }
        result.update({f"noise_{name}_uv": 1e6 * math.sqrt(value) for name, value in noise.items()})
        return result

    # noise, referred to the steady tap difference

    def tap_samples(self):
        """Instants of the tap samples and their share of the frame."""
        weight_a, weight_b = self.weights()
        times = np.concatenate((self.plan["sample_a"], self.plan["sample_b"]))
        return times, np.concatenate((weight_a, weight_b)) / self.volt_gain()

    def tap_density(self, current_density):
        """Tap-difference density from a steered current density, through the taps' impedance."""
        front = self.params["frontend"]
        return lambda grid: current_density * tap_impedance(grid, front["r_tap"], front["c_total"]) ** 2

    def tap_noise(self, density):
        if self._tap_transfer is None:
            grid = frequency_grid(TAP_TOP)
            self._tap_transfer = grid, sampled_transfer(grid, *self.tap_samples())
        grid, transfer = self._tap_transfer
        return float(np.trapezoid(density(grid) * transfer, grid))

    def ota_samples(self):
        """v_x at the end of each phi2 adds to the frame as much as a tap sample with the sampling
        capacitors' own gain, and Cf and the input's parasitic capacitance add v_x at the frame's end
        less v_x at the end of reset."""
        terms, _, settled, (cs_a, cs_b, cf) = self.terms()
        remaining = terms[2] ** (self.transfers - 1 - np.arange(self.transfers))
        ends = (cf + self.c_node - cs_a - cs_b) / cf
        weights = np.concatenate(([-ends], remaining * settled * (terms[0] + terms[1])))
        weights[-1] += ends
        times = np.concatenate(([self.plan["reset_end"]], self.plan["transfer_end"]))
        return times, weights / self.volt_gain()

    def ota_noise(self, density):
        if self._ota_transfer is None:
            grid = frequency_grid(OTA_TOP)
            self._ota_transfer = grid, sampled_transfer(grid, *self.ota_samples())
        grid, transfer = self._ota_transfer
        ota = self.params["integrator"]["noise"]
        return float(np.trapezoid(interpolate_density(grid, ota["frequency"], density) * transfer, grid))

    def ktc_weights(self):
        """Share of the frame of a noise voltage that lands on each sampling capacitor itself, after
        the taps' share."""
        terms, shares, settled, (cs_a, cs_b, _) = self.terms()
        remaining = terms[2] ** (self.transfers - 1 - np.arange(self.transfers))
        volt_gain = self.volt_gain()
        return remaining * settled * terms[0] / volt_gain, remaining * settled * terms[1] / volt_gain, cs_a, cs_b

    def ktc_noise(self):
        """Sampling and transfer each leave kT/C on both sides of every sampling capacitor."""
        weight_a, weight_b, cs_a, cs_b = self.ktc_weights()
        kt = BOLTZMANN * self.temperature
        return float(np.sum(weight_a ** 2) * 4 * kt / cs_a + np.sum(weight_b ** 2) * 4 * kt / cs_b)

    def noise(self):
        front, ota = self.params["frontend"], self.params["integrator"]["noise"]
        result = {"ktc": self.ktc_noise()}
        for group, harmonic_density in front["harmonic_noise"].items():
            result[group] = self.tap_noise(self.tap_density(folded_density(harmonic_density)))
        resistor = front["resistor_noise"]
        result["tap_resistors"] = self.tap_noise(
            lambda grid: interpolate_density(grid, resistor["frequency"], resistor["density"]))
        result["ota_thermal"] = self.ota_noise(ota["thermal"])
        result["ota_flicker"] = self.ota_noise(ota["flicker"])
        return result

    def shot_noise(self):
        """Photon shot noise of the light, 2 q I, through the input node to the taps."""
        response = np.asarray(self.params["frontend"]["input_response"], dtype=float)
        return self.tap_noise(self.tap_density(folded_density(2 * Q * MEAN_LIGHT * response ** 2)))

    # mismatch

    def offset_sigma(self):
        """Sigma of the dark output from the tap resistors and the OTA's devices; the capacitors'
        mismatch moves the gain and leaves the offset nearly alone."""
        sigma = self.params["mismatch"]
        front = self.params["frontend"]
        terms = self.terms()[0]
        tap = front["tap_current"] * front["r_tap"] * sigma["tap_resistor"] * math.sqrt(2) * self.volt_gain()
        remaining = terms[2] ** (self.transfers - 1 - np.arange(self.transfers))
        ota = sigma["ota_offset"] * (terms[0] + terms[1]) * float(np.sum(remaining))
        return math.hypot(tap, ota)


# frames with mismatch and noise drawn

def covariance(frequency, density, times):
    """Covariance matrix of x(times) for a stationary x of one-sided density."""
    lags = np.abs(times[:, None] - times[None, :])
    unique, index = np.unique(np.round(lags * 1e12), return_inverse=True)
    values = np.zeros(unique.size)
    for start in range(0, unique.size, 100):
        part = unique[start:start + 100] * 1e-12
        values[start:start + 100] = np.trapezoid(density * np.cos(2 * math.pi * np.outer(part, frequency)),
                                                 frequency, axis=1)
    return values[index].reshape(lags.shape)


def root(matrix):
    """A square root of a covariance matrix, robust to its smallest eigenvalues going negative."""
    values, vectors = np.linalg.eigh(matrix)
    return vectors * np.sqrt(np.clip(values, 0, None))


def run_frames(params, frames, seed):
    """Gain, dark output and input-referred noise of each frame; every frame is drawn as its own
    chip (mismatch) with its own noise."""
    channel = Channel(params)
    rng = np.random.default_rng(seed)
    sigma = params["mismatch"]
    front = params["frontend"]
    transfers = channel.transfers

    # noise as joint draws of the samples that a frame takes
    tap_times, _ = channel.tap_samples()
    grid = frequency_grid(TAP_TOP)
    density = sum(channel.tap_density(folded_density(value))(grid) for value in front["harmonic_noise"].values())
    resistor = front["resistor_noise"]
    density = density + interpolate_density(grid, resistor["frequency"], resistor["density"])
    tap_root = root(covariance(grid, density, tap_times))
    ota_times, _ = channel.ota_samples()
    ota = params["integrator"]["noise"]
    ota_grid = frequency_grid(OTA_TOP)
    ota_density = (interpolate_density(ota_grid, ota["frequency"], ota["thermal"])
                   + interpolate_density(ota_grid, ota["frequency"], ota["flicker"]))
    ota_root = root(covariance(ota_grid, ota_density, ota_times))
    kt = BOLTZMANN * channel.temperature

    # the noise is drawn through the nominal weights; mismatch moves them by parts in a thousand
    weight_a, weight_b = channel.weights()
    volt_gain = float(np.sum(weight_a) + np.sum(weight_b))
    terms, _, settled, (cs_a, cs_b, cf) = channel.terms()
    remaining = terms[2] ** (transfers - 1 - np.arange(transfers))
    per_transfer = remaining * settled * (terms[0] + terms[1])
    ends = (cf + channel.c_node - cs_a - cs_b) / cf
    ktc = (remaining * settled * terms[0] * math.sqrt(4 * kt / cs_a), remaining * settled * terms[1] * math.sqrt(4 * kt / cs_b))

    # the taps' mismatch moves the held differences in proportion, so it enters through their
    # sensitivity to each tap's resistor and capacitor
    nominal, slopes = {}, {}
    for kind in ("dark", "mod"):
        nominal[kind] = np.array(channel.samples(kind))
        slopes[kind] = []
        for side in (0, 1):
            for item in (0, 1):
                taps = [list(tap) for tap in channel.taps]
                taps[side][item] *= 1 + SENSITIVITY_STEP
                slopes[kind].append((np.array(channel.samples(kind, taps)) - nominal[kind]) / SENSITIVITY_STEP)

    gains, darks, noises = [], [], []
    for _ in range(frames):
        caps = {name: channel.caps[name] * float(np.mean(1 + sigma["capacitor_unit"] * rng.standard_normal(count)))
                for name, count in params["units"].items()}
        taps = np.column_stack((sigma["tap_resistor"] * rng.standard_normal(2),
                                sigma["tap_capacitor"] * rng.standard_normal(2))).ravel()
        offset = sigma["ota_offset"] * rng.standard_normal()

        # the OTA's offset is transferred like a tap sample
        step = params["transfer"]["injection_step"] + offset * float(np.sum(per_transfer)) / float(np.sum(remaining))
        outputs = {kind: channel.output(kind, caps, nominal[kind] + sum(draw * slope for draw, slope in
                                                                         zip(taps, slopes[kind])), step)
                   for kind in ("dark", "mod")}

        tap = tap_root @ rng.standard_normal(tap_times.size)
        vx = ota_root @ rng.standard_normal(ota_times.size)
        noise = (weight_a @ tap[:transfers] + weight_b @ tap[transfers:]
                 + ktc[0] @ rng.standard_normal(transfers) + ktc[1] @ rng.standard_normal(transfers)
                 + per_transfer @ vx[1:] + ends * (vx[-1] - vx[0]))

        gains.append((outputs["mod"] - outputs["dark"]) / MEAN_LIGHT)
        darks.append(outputs["dark"] + noise)
        noises.append(noise / volt_gain)
    return np.array(gains), np.array(darks), np.array(noises)


def report(params, frames, seed):
    gains, darks, noises = run_frames(params, frames, seed)
    estimate = Channel(params).figures()
    lines = [
        f"model of the channel at {params['corner']}: {frames} frames, seed {seed}, each frame with its own "
        "mismatch and noise; the noise is an estimate from .noise and kT/C",
        f"gain_kvpa = {np.mean(gains) / 1e3:.4g} (sigma {np.std(gains) / 1e3:.3g}, nominal {estimate['gain_vpa'] / 1e3:.4g})",
        f"residual_offset_mv = {1e3 * np.mean(darks):.4g} (sigma {1e3 * np.std(darks):.3g}, nominal {estimate['offset_mv']:.4g})",
        f"noise_uv = {1e6 * np.std(noises):.4g} (input-referred rms of the drawn frames, estimate {estimate['noise_uv']:.4g})",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("--frames", type=int, default=750)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    if args.frames < 2:
        raise ModelError("at least two frames are needed for a spread")
    with open(args.params) as handle:
        params = json.load(handle)
    print(report(params, args.frames, args.seed))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
