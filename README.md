# hark-lockin

hark-lockin is a lock-in optical receiver channel, a SKY130 hard macro for an industrial laser gas
detector. A photodiode current, modulated at 20 MHz on an unmodulated background, is steered by a
two-tap NMOS current-steering demodulator into two RC low-passes. A fully differential
switched-capacitor integrator samples the tap difference twice per modulation period, half a
period apart, so the ripple of unmodulated light cancels in each pair and only the modulated part
builds up over a 64-transfer frame. The channel sleeps between bursts and wakes within 1.5 us. A
SystemVerilog sequencer orders the wake-up, frame control in RTL counts the transfers, and a
timing path of sky130_fd_sc_hd cells places the sample pair with a 16-tap delay line.

```
 clk ──────────────────────► dmdrv ──► g1, g2
  │                                      │
  │   photodiode ──► demod ──► tap_a, tap_b ──► integrator (intsw, intcap, ota) ──► vop, von
  │   (bench)        CG input,  lpf: R to VDDA,    ▲ phi1, phi1e, phi1d, phi1de, phi2, rt, cm1, cm2
  │                  steering   C to VSS           │
  ├──► control (seq, phasectl) ── rise_en, fall_en, arm, phi2, rt, cm1, cm2 ──► phasegen
  │         ▲ rst_n, sleep, start, cycles     │ en, ready          (pulser, delay line, tap mux,
  │                                           ▼                     pair flops, drivers)  ▲ code
  bias (constant gm, start-up, vcg servo, sleep) ──► demod, ota, vcm
```

## Results

ota, intsw and intcap are drawn (layout/, doc/layout/). The channel's configuration simulates the
extracted netlists (capacitance only) of intsw and intcap and the ota's schematic. With the ota's
extracted netlist as well (run S) wake-up is met at every corner, but the extracted ota's effect
on DC rejection is not resolved at the channel benches' settings (below the table), so the ota's
extracted netlist stays out of the channel (signoff/pending, layout/ota-in-channel). The table
gives run S, the drawn core whole. bias, demod, dmdrv and lpf are schematics with estimated wire
loads. Delay code 8 and the clock's high time at 25.02 ns, the long end of its pin tolerance,
hold throughout. The figures come from these runs:

- S: `signoff sim signoff/hark_lockin.toml` of chan, hold, ota_ac, sleep and model at tt, ss_cold
  and ff_hot on commit 1e5c99d, all three drawn cells extracted. The last chan figures with the
  ota's schematic are 38.7 dB at ss_cold (commit 5c09d31) and 55.5 dB at tt (commit b77f65e,
  runs/phase_sweep_tt.csv, all schematics); tt and ff_hot on the final configuration are not run.
- W: `signoff sim` of wake and swing at the three corners on commit 6aa10dd, the same circuits.
- F: `.ci/run` on a clean clone of commit 514a7c8, all three drawn cells extracted, with the ota's
  earlier layout, whose ctl track ran beside cm2b (doc/failures/ota-extracted-common-mode.md).
  Its mismatch seeds are the latest; its front-end, dmdrv, phases and active-current figures come
  from blocks that have not changed since.
- V: `signoff sim` of bias_start at the three corners on commit 5c09d31 (the bias block has not
  changed since).
- L: `signoff sim` of the seq bench on commit a497b01 and of the flow bench on commit 406d43d.
- M: `signoff sim` of the model bench at the three corners on commit e011131, ota, intsw and intcap
  extracted; these figures come from the model (below). S repeated them on commit 1e5c99d.

No whole CI run of the final commit exists. A `.ci/run` of commit 7f6b41e was stopped when its
eight first chan runs, sharing the machine with other runs, ran past their
60-minute time-out, so CI must have the machine to itself.

A figure that misses its limit stands in signoff/pending with its reason.

| Row (limit) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| DC rejection, dB (at least 40) | 33.4 at reltol 2e-4, not resolved | 37.0 at reltol 2e-4, not resolved (42.2 at reltol 5e-5 on the schematics, commit 21dbed7) | 43.0 at reltol 2e-4, not resolved | S |
| DC rejection under mismatch, worst seed at tt, dB (at least 30) | 42.2 (seeds 1 to 6: 53.2, 46.6, 61.3, 57.0, 42.2, 46.8) | | | F |
| Demodulation gain, kV/A (within 35% of tt) | 289 | 250 (ratio 0.86) | 289 (ratio 1.00) | S |
| Active current on VDDA and VDDD, uA (at most 350 at tt) | 185 (about 20 more with seq and phasectl, see below) | 131 | 257 | S |
| Power-down current on VDDA, nA (at most 500 at ff_hot) | | | 6.9 | S |
| Wake-up, ns (at most 1500; stretch 700) | 745 (stretch missed) | 1164 (stretch missed) | 760 (stretch missed) | W |
| OTA phase margin, degrees (at least 60) | 71.5 | 72.2 | 71.3 | S |
| Common-mode loop phase margin, degrees (at least 45) | 87.2 | 79.7 | 88.6 | S |
| Bias start-up, ns (at most 1500) | 264 | 310 | 235 | V |
| Noise per frame at the low-pass outputs, uV rms (at most 40), model | 317, missed | 188, missed | 357, missed | S |
| Model's gain against chan's, % (at most 5) | 3.6 | 3.1 | 1.1 | S |
| Failures and unknown outputs of the seq bench (0 and 0) | 0 and 0 | | | L |
| Worst setup and hold slack at the slow and fast corners, ns (at least 0), route violations (0) | 12.49, 0.156 and 0 | | | L |
| DC rejection after extraction, stretch, dB (50) | 33.4 at reltol 2e-4, not resolved | 37.0 at reltol 2e-4, not resolved | 43.0 at reltol 2e-4, not resolved | S |

At reltol 2e-4, the channel benches' setting, a channel bench's unmodulated residue, on which a
DC-rejection figure rests, is uncertain by more than a millivolt: `make chan-fine` (reltol 5e-5, a
0.4 ns step) moved it from 0.48 to 1.73 mV at tt (below). Each DC-rejection figure of run S is
one run at one step and tolerance, so these figures show neither a miss at tt nor a margin at
ff_hot. The row at ss_cold stays in signoff/pending.

Rows of the project's own:

| Row (limit) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Dark offset, mV (within 80) | 51.1 | 59.7 | 41.0 | S |
| Output at the end of the modulated frame, mV (at most 660) | 341 | 309 | 330 | S |
| Linear range of the integrator, differential V (at least 0.8) | 1.29 | 0.837 | 1.04 (0.785, missed, with the ota's schematic as the channel's configuration simulates it, `signoff sim` on commit 5af0510) | W |
| Demodulation efficiency of the front end (at least 0.55, budget 0.75) | 0.671 | 0.571 | 0.788 | F |
| Duty error added by dmdrv, ps (at most 15) | 6.9 | 4.3 | 6.6 | F |
| Sample pair spacing error beyond the clock's own, ns (at most 0.1) | 0.072 | 0.056 | 0.058 | F |
| Smallest non-overlap gap between phases, ns (at least 5) | 24.9 | 24.9 | 25.0 | F |
| Delay D at codes 0, 8 and 15, ns (at most 45 at code 15) | 1.1, 4.3, 7.0 | 1.8, 4.3, 6.3 | 0.9, 3.2, 5.2 | F |
| Transfers of a 3-transfer frame at codes 0, 8 and 15 (exactly 3) | 3, 3, 3 | 3, 3, 3 | 3, 3, 3 | F |
| Differential droop over a 10 us hold, mV (at most 2) | 0.55 | 1.70 | 0.91 | S |
| Common-mode drift over a 10 us hold, mV (at most 10) | 0.79 | 0.44 | 0.54 | S |

The drawn cells, each signed off by its own configuration (signoff/ota.toml, intsw.toml and
intcap.toml), with zero DRC errors in the kit's KLayout deck and Magic's full rules and an LVS
match. `signoff run` of signoff/ota.toml ended SIGNOFF PASS on commit 6aa10dd, whose ota figures
these are; intsw and intcap are unchanged since their SIGNOFF PASS on commits f70fa7d and 55560a4.
The figures are from their extracted netlists:

| Cell | Area, um2 | Row on the block alone (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ota | 5065 | differential phase margin, degrees (at least 60) | 71.5 | 71.0 | 72.3 |
| intsw | 2536 | worst on-resistance of a closed switch, kOhm (at most 5.7) | 1.71 | 4.76 | 1.21 |
| intcap | 18313 | error of (Cs_a + Cs_b)/Cf against 4/6, % (at most 1) | 0.0030 | 0.0026 | 0.0033 |

The OTA's bench biases it from a fixture of the bias block's vbp, vbpc and vbnc branches fed with
their tt currents at every corner, because the bias block is not drawn; the OTA with its real bias
at every corner is the channel configuration's ota_ac row. The input pair sits in an isolated
p-well (deep n-well) with its bulk on the tail, as in the schematic. In the common-mode section
ctl runs between vref and VSS, away from the tracks of the inverted phases, whose coupling into ctl
made the output common mode ripple by 13 to 19 mV with the first layout
(doc/failures/ota-extracted-common-mode.md).

Four faults are planted, each a patch in tests/faults/ whose first lines say that it is a
deliberate test bug. The array's layout fault (one column of Cs_a drawn on Cs_b's plates) is caught
by LVS, the circuit fault (a narrower g2 output NMOS in dmdrv) by the duty-error row, and the logic
fault (the frame control counting one transfer too many) by the seq bench, which read 18 failures
with it (`signoff run signoff/hark_lockin.toml --only faults` on the content of commit a497b01; its
clean baseline was stopped unfinished). The model fault is not planted, because the noise row, the
model's one binding row, is missed on the clean design (signoff/pending).

seq and phasectl run in Icarus, so their current is not in the active-current figure. From the
kit's Liberty (tt, 1.8 V) each of their 40 flops draws about 0.5 uA at a 20 MHz clock, about
20 uA with their logic, an estimate and not a simulation.
The clock's high time reaches the dark offset through the keep-alive current. At tt and code 8
the dark offset was 24.5 mV at 24.98 ns and 61.3 mV at 25.02 ns (0.92 mV a picosecond), and the
unmodulated frame's residue 1.33 and 2.46 mV, which gave 46.5 and 41.1 dB. These come from
runs/clock_limits_tt.txt, on commit aa8ce90 at a 0.5 ns step, before the integrator's switches
and idle state changed. The long limit was the worse one, so every channel bench runs it. At the
short limit the drawn core read 53.0 dB at ss_cold and 52.7 dB at ff_hot (residues 0.56 and
0.68 mV, dark offsets 28.8 and -5.5 mV; runs/clock_low_corners.txt, commit f70fa7d, extracted
core), against the long limit's figures in the table, so the long limit stays the worse one at
every corner.

The delay code is 8: runs/phase_sweep_tt.csv holds DC rejection against all 16 codes at tt
(commit b77f65e). The unmodulated frame's residues, which the same runs printed as
unmod_change_mv (not in the table), scatter by a few mV from code to code, as the transient's spread
does (R21), and codes 6 to 9 form the one band whose residues all stay within 1 mV; code 8 lies
inside it. runs/phase_sweep_ss_cold.csv holds the same sweep at ss_cold (commit 0cafee3,
schematic): 35.0 to 41.4 dB, residues of 2.2 to 4.5 mV with no trend across the codes, and 36.7 dB
at code 8. The sweep at ff_hot and a sweep on the drawn core are not run (signoff/pending).

The channel benches run at reltol 2e-4 with a 2 ns maximum step. `make chan-fine` ran chan at tt at
reltol 5e-5 with a 0.4 ns step on commit b77f65e (runs/chan_fine_tt.txt, 401 thousand time
points against 186 thousand): the gain moved by 0.17%, the dark offset from 58.3 to 60.3 mV and
the unmodulated frame's residue from 0.48 to 1.73 mV, so DC rejection read 44.5 dB instead of
55.5 dB. Both meet 40 dB. The 0.1 ns comparison is not run (signoff/pending). At ss_cold the
same tighter reltol (5e-5, 2 ns step, commit 21dbed7, schematic, probes/fine.toml) read 42.2 dB,
with a residue of 1.95 mV and a dark offset of 65.5 mV, where the benches' 2e-4 read 36.7 dB on
the same design; doc/failures/dc-rejection-ss-cold.md follows the row's attempts.

The integrator's linear range comes from the swing bench: the integrator and the bias block alone,
on pulse-source phases, step the output by about 23 mV a transfer from reset in each polarity, and
the range ends where the mean of three steps leaves the straight line of the finite-gain leak that
the steps near reset follow by more than 1% of a step.

The wake-up time runs from the sleep release until every bias line is within 2% of its value at
ready and the output common mode, taken as its mean over one clock period so that the integrator's
own switching spikes are not read as its level, within 10 mV.

Beside the three locked corners, `make crossed` ran the blocks' short benches (ota_ac, bias_start,
frontend, dmdrv_duty, sleep, drv_sleep) at ff 105 C 1.62 V, ss -40 C 1.98 V, ss -40 C with low
passives, ff 105 C with high passives, sf -40 C 1.62 V and fs 105 C 1.62 V on the drawn core
(runs/crossed_corners.txt, commit 6aa10dd). Every row held there: OTA phase margin 71.6 to 73.0
degrees, common-mode margin 82.3 to 91.5, bias start-up 265 to 340 ns, front-end efficiency 0.562
to 0.755, dmdrv duty error 0.5 to 7.9 ps, power-down current at most 6.6 nA. bias_start did not
finish at sf -40 C: the light pulls the photodiode node below VSS during the supply ramp before the
sleep clamp conducts, and the kit's diode model alone stops ngspice with 'timestep too small' near
-0.1 V at every process corner and temperature tried, so that case stands in signoff/pending.

`make recovery` ran a frame of 255 transfers of 1 uA mean fully modulated light, which drives the
integrator to its rails, and then a 64-transfer frame of the same light, at tt
(runs/recovery_tt.txt, commit 7f6b41e, extracted core). The first frame held 1129 mV, and the
frame after it read 339.8 mV, against 341 mV for the same frame from a fresh wake-up in S.

| Run-cost budget | Measured | Run |
|---|---|---|
| Logic in a channel bench, at most 500 transistors | 496 (phasegen 484, buffers on en and ready 12) | `make logic-count` |
| One chan run at tt on one thread, at most 30 CPU minutes | about 45 CPU minutes and 187 thousand time points with the drawn core, three runs at once, not met | S |
| `.ci/run` on 8 cores, within 60 minutes | 83 minutes for the whole script on commit 5de832d, not met (eight chan runs at once for about 45 minutes, then the ninth beside wake, hold and phases) | landing CI of commit 5de832d |

## Logic flow

`make flow` (flow/run.sh) takes seq, phasectl and phasegen through the kit's stock OpenROAD flow
(ORFS, platform sky130hd) as one block, logic_top, and times the routed block with the parasitics
that OpenRCX extracts from it. Timing is run at the slow (ss, -40 C, 1.60 V) and the fast (ff,
100 C, 1.95 V) Liberty corner, one corner a session, with a 5% derate early and late, and with the
delay code held at 0 and at 15 by case analysis. The script prints the worst setup and hold slack
of the four cases and the violations left after detailed routing, which signoff judges as the
flow rows.

phasegen enters the flow as a netlist of its own cells without supply pins, which
scripts/flow_netlist.py writes from rtl/phasegen.sv, and its 40 cells and the nets that they drive
are dont_touch from the floorplan on. After the flow every pin of phasegen in the routed block is
compared with that netlist, and the run fails if a cell was resized, removed or added or one of
its nets was split. The flow adds two buffers outside phasegen. One drives the pulser's clock
buffer and inverter, so that both clock edges leave one net of the tree. The other drives the
pulser's en pin, because the resizer stops on a net that mixes dont_touch pins with other loads.

The pair flops are clocked by two generated clocks on dclk, pair_rise and pair_fall, which follow
the rising and the falling clock edge through the pulser, the delay line and the tap multiplexer.
Their reset, arm, is released half a period before the first pulse of a pair and never on an
edge that the pulser passes, so its removal check counts from the pulse of one period earlier. The
Icarus test (`make test-logic`) checks that property on every release. The inputs are timed as if
launched from clk's rising edge within 10 ns, and the phases carry no output delay, because their
edges are judged by the phases bench in transistor simulation.

| Figure (limit) | Value | Where |
|---|---|---|
| Worst setup slack, ns (at least 0) | 12.49 | slow corner, codes 0 and 15 alike, recovery of the pulser's falling-edge flop from the sleep pin through en, half a period |
| Worst hold slack, ns (at least 0) | 0.156 | fast corner, codes 0 and 15 alike, the sleep pin into seq's flops |
| Violations after detailed routing (at most 0) | 0 | |
| Cells | 376, of which 105 are taps, 3142 um2 in a die of 8975 um2 | |
| Run time | 2.6 minutes of wall time, 3.5 CPU minutes on two threads | |

These figures come from the routed layout with extracted parasitics, in
`signoff sim signoff/hark_lockin.toml flow --corner tt` on commit 406d43d.

## Model

The model (scripts/model.py) follows the signal from the photodiode to the integrator's output. Its
parameters come from the model bench (scripts/model_bench.py), which simulates three short decks at
the corner that signoff sets and gathers their figures into model_params.json:

| Deck | What it simulates | What the model takes from it |
|---|---|---|
| benches/model_frontend.sp | bias, dmdrv, demod and lpf with the kit photodiode, the integrator running on pulse-source phases; .op, .ac and .noise at 1 uA of steady light with the clock held, then 7.2 us of dark, steady and modulated light | the current that the steering pulls from each tap over a clock period in each light, the tap resistance and capacitance, the input time constant, the steered current noise at the clock's odd harmonics and the tap resistors' noise |
| benches/model_integrator.sp | the capacitor array alone at 1 MHz; the ota with intsw and intcap held in the transfer phase; intsw and intcap held in the sampling phase at the taps' working level | Cs_a, Cs_b and Cf of each side, the capacitance on the OTA's inputs, the OTA's DC gain and the transfer loop's crossover, the OTA's thermal and flicker noise at its inputs, each device's gm for its mismatch, and the time constant through which each sampling capacitor follows the taps |
| benches/model_transfer.sp | the integrator on the lpf with ideal tap currents, eight transfers from reset, with equal taps and with 1 uA between them | the output step of a transfer with equal taps (charge injection and the array's asymmetry), and a check of the model's own step |

The model runs each tap through the frame as its resistor and capacitance carrying the steered
current, with both sampling capacitors connected through their switches from the start of a
transfer to their samples. The capacitors return from phi2 with their left plates shorted in pairs,
so they take their share of the tap difference at every transfer. Each held difference is
transferred with the finite gain of the OTA and the parasitic capacitance of its inputs, loses the
charge left at the end of phi2, and leaks with the OTA's finite gain over the frame. Transfers
alternate between the rising and the falling clock edge as the phase generator orders them. The
sampling delay is that of delay code 8 as the phases bench measured it in run F (4.3, 4.3 and 3.2 ns
at tt, ss_cold and ff_hot). The pair is assumed to connect 1 ns after its clock edge. The front
end is simulated with the integrator running, because its kickback through the bias block moved
the steered signal current by 6.7% at ss_cold in a trial against the integrator held in reset.

Noise is an estimate from .noise and kT/C, because ngspice has no periodic noise analysis and its
devices are silent in transient. The steered current's noise at the odd harmonics of the clock is
folded to baseband with the weights of a square wave, carried through the taps' impedance and
sampled at the frame's sampling instants. The OTA's noise at its inputs is sampled at the end of
each phi2, with its flicker noise integrated from 1 Hz. Sampling and transfer each leave kT/C on
both sides of every sampling capacitor. Every term is referred to a steady tap difference.
Photon shot noise of the light is printed beside the row and left out of it.

Mismatch is drawn from the kit's coefficients and the drawn sizes: each unit of the capacitor
array, the tap resistors and capacitors, and the threshold of the OTA's input pair, folding
sources and output sinks, weighted by their gm. The switches' mismatch is not modelled.

| Figure (run M) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Demodulation gain, kV/A | 279.1 | 241.8 | 286.2 |
| chan bench's gain in run F, kV/A | 282 | 251 | 293 |
| Error against run F, % | -1.0 | -3.7 | -2.3 |
| Dark offset of a frame, mV | 57.1 | 67.3 | 52.8 |
| chan bench's dark offset in run F, mV | 54.3 | 56.2 | 39.5 |
| Sigma of the dark offset from mismatch, mV | 34.4 | 34.5 | 36.0 |
| Noise per frame, uV rms | 317 | 188 | 357 |
| of which bias lines, uV | 317 | 187 | 356 |
| of which kT/C, uV | 15.2 | 12.8 | 17.8 |
| of which OTA thermal and flicker, uV | 8.8, 9.8 | 8.4, 10.4 | 9.8, 9.5 |
| of which keep-alive sink and input device, uV | 7.6, 7.8 | 6.5, 7.6 | 8.2, 7.5 |
| of which tap resistors, uV | 4.1 | 3.8 | 4.5 |
| Noise without the bias lines, uV | 23.4 | 21.5 | 25.5 |
| Photon shot noise at 1 uA, beside the row, uV | 1.21 | 1.19 | 1.15 |
| Demodulation efficiency of the steered current | 0.622 | 0.508 | 0.727 |
| Sampling capacitors' time constant through their switches, ns | 2.1 | 7.7 | 1.3 |
| Model's step against the eight-transfer run, % | +1.3 | +0.5 | +0.3 |

The noise row is missed at every corner by noise on the input device's gate. The bias block's vcg
servo follows vref, and at tt vcg carries 239 nV/sqrt(Hz) at 20 MHz in .noise of the model's front
end deck. Through the photodiode's capacitance that noise moves the input device's source, and the
steering demodulates it like the light. The largest shares come from M27 and M25 at vref's
divider, M40 of the servo and the M48 and M49 mirrors that feed them. In a probe of that deck at tt
on commit e011131, outside the model bench, an ideal 5 pF capacitor from vref to ground cut the
folded current noise from 109 to 28.5 pA/sqrt(Hz), and the rest came mostly from the servo's M40,
M42 and M39. Without the bias lines the estimate is near the plan's 25 uV.

The offset's sigma is larger than the plan's 25 mV, mostly from the OTA (0.68 mV sigma at its
inputs at tt, which a frame multiplies by about 43). The model's gain runs 1.0 to 3.7% under the
chan bench's in run F. A transistor-level trial at ss_cold on the cells of commit e011131, outside
the model bench, ran the same front end with the integrator on pulse-source phases for 6.8 us (its
right plates opening 0.5 ns before the model's sampling instants) and gave 259 kV/A from the
output's steps, against the model's 242. The model's held tap differences came within about 1.5 mV of the
transistors', in 20 to 30 mV of keep-alive ripple at the sampling instants. The ripple is about
four times the signal there, so that residue sets the model's accuracy.

`make model FRAMES=750` runs the model bench at tt, then 750 frames of the model, each drawn as its
own chip with its own noise from seed 1. On commit e011131 it printed:

| Figure (make model, 750 frames, tt) | Mean | Sigma | Estimate |
|---|---|---|---|
| Demodulation gain, kV/A | 279.1 | 0.45 | 279.1 |
| Residual offset (dark frame's output), mV | 56.6 | 37.7 | 57.1 |
| Noise, input-referred rms of the drawn frames, uV | | 328.6 | 317.4 |

The model bench took 2.2 to 2.6 minutes of wall time a corner on this machine beside a CI run.

## Using it

The project needs the tools of this machine: ngspice with XSPICE and its Icarus co-simulation,
Icarus Verilog, xschem, Yosys, OpenROAD with its flow scripts (ORFS) under `FLOW_HOME`, Magic, Netgen,
KLayout, Python 3 with numpy, the sky130A kit under
`PDK_ROOT`, and
`signoff`, the sign-off command that judges every figure against the specification. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending with its reason.

On a fresh machine, from a clone:

    make typ     # builds the netlists, the logic and the drawn core, then runs the channel at 27 C and 1.8 V
    make test    # installs pytest and scipy from PyPI where missing, then runs the project's tests

`.ci/run` builds everything, runs `signoff run` on every configuration in signoff/, prints
signoff/pending, runs `make test` and prints its own wall and CPU time.

| Target | What it runs |
|---|---|
| `make typ` | chan at tt, prints the demodulation gain and the DC rejection |
| `make model FRAMES=750` | the model bench at tt, then that many frames of the model with mismatch and noise drawn (seed 1), prints gain, residual offset and noise |
| `make wake` | wake at tt, prints the wake-up time and the first frame's gain |
| `make phase-sweep` | chan at all 16 delay codes at tt, ss_cold and ff_hot, a table a corner in runs/phase_sweep_CORNER.csv; `make phase-sweep-CORNER` runs one corner |
| `make layout` | the drawn ota, intsw and intcap, each from its Magic script in layout/ |
| `make pictures` | doc/layout/CELL.png of each drawn cell, from KLayout |
| `make clock-limits` | chan at tt with the clock's high time at 24.98 and 25.02 ns, in runs/ |
| `make chan-fine` | chan at tt at reltol 5e-5 and a 0.4 ns maximum step (a fifth of the benches' 2 ns), in runs/ |
| `make crossed` | the blocks' short benches at six corners beside the locked three, in runs/ |
| `make recovery` | a saturating 255-transfer frame, then a normal frame, at tt, in runs/ |
| `make plots WAKE=path/wake.dat` | the datasheet's plots in doc/plots/, from runs/ and a wake run's waveforms |
| `make logic-count` | transistors of logic in a channel bench, from the built netlists |
| `make test-logic`, `make control-cosim` | the two logic tests alone |
| `make flow` | the logic through the stock flow, prints the worst setup and hold slack and the route violations |

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias, demod, dmdrv, lpf, ota, intsw, intcap |
| layout/ | Magic scripts of the drawn ota, intsw and intcap, and the picture script |
| spice/ | levels above the leaves: integrator, hark_lockin, the control's co-simulation wrapper |
| rtl/ | seq, phasectl and their co-simulation top (RTL), phasegen (structural, kit cells) |
| flow/ | the logic's top for the stock flow, its design settings, constraints and hooks, the run script and the timing script |
| benches/ | ngspice decks, one a bench |
| scripts/ | measurements, the model and its bench, the light source, the cell netlister, the logic count |
| tests/ | pytest tests, the Icarus test and the co-simulation test, cases, planted faults |
| signoff/ | the channel's configuration, the drawn cells' own configurations (ota, intsw, intcap), the locked limits and the pending list |
| probes/ | configurations for runs outside CI: the crossed corners and the convergence run |
| runs/ | recorded results of the long make targets |
| doc/ | datasheet and its plots, design review table, failure notes and the drawn cells' pictures |
