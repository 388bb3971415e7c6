==========================================
hark-lockin lock-in optical receiver channel
==========================================

hark-lockin is a lock-in receiver channel for a laser gas detector, built as a hard macro on the
SKY130 process. A photodiode current that is modulated at the 20 MHz clock rides on an unmodulated
background. The channel turns the modulated part into a differential output voltage and rejects
the background. It sleeps between measurement bursts and is ready for a frame within 1.5 us of
waking.

Function
========

The photodiode drives the source of a common-gate input device, whose gate is held by the bias
block and whose drain is steered between two taps by the complementary clocks g1 and g2. A
keep-alive sink of about 50 uA keeps the input node's time constant near 3 ns, so that about 0.7
of the modulated current reaches the taps as a difference. Each tap is an RC low-pass
(res_high_po to VDDA, MIM capacitor to VSS) with its corner near 1.3 MHz.

A fully differential switched-capacitor integrator samples the tap difference twice in each
modulation period, on Cs_a at the end of phi1 and on Cs_b at the end of phi1d, half a period
later. Unmodulated light leaves a ripple between the taps that inverts every half period, so each
sample pair cancels it, while the modulated part adds. phi2 transfers both samples into Cf every
200 ns, and a frame of ``cycles`` transfers builds up the output

.. math::

   V_{out} = N \cdot \frac{C_{s,a} + C_{s,b}}{C_f} \cdot \Delta V_{tap} + V_{offset},

with N the number of transfers. The sample pair is placed by a delay line of standard cells, whose
tap is chosen by ``code``. The pair starts on alternate halves of the modulation period on
successive transfers, so errors that depend on the order of the pair cancel over a frame.

::

    clk ──────────────────────► dmdrv ──► g1, g2
     │                                      │
     │   photodiode ──► demod ──► tap_a, tap_b ──► integrator (intsw, intcap, ota) ──► vop, von
     │                  CG input,  lpf: R to VDDA,    ▲ phi1, phi1e, phi1d, phi1de, phi2, rt, cm1, cm2
     │                  steering   C to VSS           │
     ├──► control (seq, phasectl) ── rise_en, fall_en, arm, phi2, rt, cm1, cm2 ──► phasegen
     │         ▲ rst_n, sleep, start, cycles     │ en, ready          (pulser, delay line, tap mux,
     │                                           ▼                     pair flops, drivers)  ▲ code
     bias (constant gm, start-up, vcg servo, sleep) ──► demod, ota, vcm

The OTA is a folded cascode with an NMOS input pair and switched-capacitor common-mode feedback.
The OTA, the integrator's switches and the capacitor array are drawn (figure 4); the other analog
blocks exist as schematics.

Pins
====

====================  =========  =======  =====================================================
Pin                   Direction  Domain   Description
====================  =========  =======  =====================================================
VDDA                  supply              analog supply, 1.62 to 1.98 V
VDDD                  supply              supply of the sequencer and phase generator, equal to VDDA
VSS                   ground              the one ground, which also taps the substrate
pd_in                 analog in  VDDA     photodiode cathode, held near 0.6 V
clk                   input      VDDD     20 MHz clock and demodulation clock
rst_n                 input      VDDD     asynchronous reset, active low
sleep                 input      VDDD     1 puts the channel to sleep
start                 input      VDDD     starts a frame from hold
code[3:0]             input      VDDD     delay code of the sample pair
cycles[7:0]           input      VDDD     transfers in a frame
vop, von              analog out VDDA     integrator outputs
ready                 output     VDDD     the frame is done and the output is held
====================  =========  =======  =====================================================

Operating conditions
====================

===============================================  ===============================================================================
Condition                                        Value
===============================================  ===============================================================================
Supply VDDA = VDDD                               1.62 to 1.98 V
Temperature                                      -40 to 105 C
Clock                                            20 MHz, high time 25 ns within 20 ps, edges of 0.5 ns (0 to 100%) from 50 ohm
Photodiode                                       5 pF, 1 uA mean (characterised)
Load on vop and von                              1 pF each (the detector's ADC)
Delay code                                       8, chosen once at typical
===============================================  ===============================================================================

The demodulation duty follows the clock's high time, and no later stage can tell a duty error
from signal. Each 50 ps of high-time error moves the dark offset by about 43 mV at typical, so the
clock pin's tolerance is part of the operating conditions. The dark offset and DC rejection also
depend on the clock's edge rate. The channel's and the front end's figures here were simulated
with the clock of the table (dmdrv's duty error behind a kit clock buffer fed with the same
0.5 ns edges), and no other edge rate is characterised.

Frame sequence
==============

While ``sleep`` is high every analog block is off, pd_in is clamped to VSS and the clock is gated
at the input of dmdrv. When ``sleep`` falls the sequencer raises ``en`` and waits 500 ns for the
bias (a precharge window drives vcm during this time). A frame then runs in three parts:

#. Reset, 1.1 us. rt shorts the feedback capacitors, the OTA sits in unity feedback and the
   common-mode feedback capacitors are set. The sampling capacitors already follow the taps.
#. Integration, ``cycles`` transfers of 200 ns each. In every transfer phi1 and phi1d end on two
   successive delayed clock edges, half a period apart, and phi2 follows with gaps of at least
   5 ns. cm1 and cm2 alternate, so the output common mode is refreshed twice a transfer.
#. Hold. ``ready`` rises and the output is held until ``start`` asks for the next frame or
   ``sleep`` rises. The output is specified for a hold of at most 10 us.

``cycles = 0`` gives a reset and an empty frame. A ``start`` during a frame restarts it after
400 ns.

Full-scale input
================

The integrator's output must stay within its linear range, which the swing bench measured as
0.381 V above and 0.404 V below the reset level at ff_hot, its worst corner with the ota's schematic
(`signoff sim` on commit 5af0510). Less the dark offset of up to 80 mV, about 0.30 V is left for
signal in either polarity. With the highest gain of the three corners, 289 kV/A over 64 transfers
(run S), the largest modulated current (mean of a fully modulated input) that stays in range is

=================  ================================
cycles             full-scale input, uA
=================  ================================
16                 4.2 (the front end was characterised at 1 uA mean)
32                 2.1
64                 1.0
128                0.52
255                0.26
=================  ================================

These are computed from the figures above, not simulated at each count. A frame that saturates
the integrator is cleared by the next frame's reset; the recovery run (``make recovery``) ran a
255-transfer frame of 1 uA mean fully modulated followed by a 64-transfer frame at tt. The
first frame held 1129 mV and the second read 339.8 mV, against 341 mV for the same frame from
a fresh wake-up (runs/recovery_tt.txt, commit 7f6b41e, extracted core).

Characteristics
===============

Delay code 8, clock high time 25.02 ns (the long end of its tolerance), 1 uA mean light. Each
figure names its run, and every run simulated the drawn ota, intsw and intcap from their extracted
netlists and the other blocks from their schematics, except the noise and the model's gain, which
come from the model. The runs are those of the README's results: S is `signoff sim` on commit
1e5c99d, W on commit 6aa10dd, V on commit 5c09d31, F the CI run of commit 514a7c8 (the ota's earlier
layout), L the logic benches on commits a497b01 and 406d43d. The channel's own configuration
simulates the ota's schematic, because the extracted ota's effect on DC rejection is not resolved
at the benches' settings (below the table); with the ota's schematic the last figures are 55.5 dB
at tt (commit b77f65e, all schematics) and 38.7 dB at ss_cold (commit 5c09d31), both at reltol
2e-4.

.. list-table::
   :header-rows: 1

   * - Parameter (limit)
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - DC rejection, dB (at least 40)
     - 33.4 at reltol 2e-4, not resolved
     - 37.0 at reltol 2e-4, not resolved (42.2 at reltol 5e-5 on the schematics, commit 21dbed7)
     - 43.0 at reltol 2e-4, not resolved
     - S
   * - DC rejection, worst of six mismatch seeds at tt, dB (at least 30)
     - 42.2
     -
     -
     - F
   * - Demodulation gain, kV/A (within 35% of tt)
     - 289
     - 250
     - 289
     - S
   * - Active current, VDDA and VDDD, uA (at most 350 at tt)
     - 185
     - 131
     - 257
     - S
   * - Power-down current on VDDA, nA (at most 500 at ff_hot)
     -
     -
     - 6.9
     - S
   * - Wake-up, ns (at most 1500)
     - 745
     - 1164
     - 760
     - W
   * - Noise per frame at the low-pass outputs, uV rms (at most 40), model estimate from .noise
     - 317, missed
     - 188, missed
     - 357, missed
     - S
   * - Model's gain against the transistors', % (at most 5)
     - 3.6
     - 3.1
     - 1.1
     - S
   * - OTA phase margin, degrees (at least 60)
     - 71.5
     - 72.2
     - 71.3
     - S
   * - Common-mode loop phase margin, degrees (at least 45)
     - 87.2
     - 79.7
     - 88.6
     - S
   * - Bias start-up, ns (at most 1500)
     - 264
     - 310
     - 235
     - V
   * - Dark offset, mV (within 80)
     - 51.1
     - 59.7
     - 41.0
     - S
   * - Output of the modulated frame, mV (at most 660)
     - 341
     - 309
     - 330
     - S
   * - Linear range, differential V (at least 0.8)
     - 1.29
     - 0.837
     - 1.04 (0.785 with the ota's schematic, missed)
     - W
   * - Droop and common-mode drift over a 10 us hold, mV (at most 2 and 10)
     - 0.55, 0.79
     - 1.70, 0.44
     - 0.91, 0.54
     - S
   * - Demodulation efficiency of the front end (at least 0.55)
     - 0.671
     - 0.571
     - 0.788
     - F
   * - Duty error added by dmdrv, ps (at most 15)
     - 6.9
     - 4.3
     - 6.6
     - F
   * - Sample pair spacing error, ns (at most 0.1)
     - 0.072
     - 0.056
     - 0.058
     - F
   * - Seq bench failures and unknown outputs (0 and 0)
     - 0, 0
     -
     -
     - L
   * - Worst setup and hold slack, ns, and route violations (at least 0, 0)
     - 12.49, 0.156, 0
     -
     -
     - L

At reltol 2e-4, the channel benches' setting, a channel bench's unmodulated residue, on which a
DC-rejection figure rests, is uncertain by more than a millivolt: ``make chan-fine`` (reltol 5e-5, a
0.4 ns step) moved it from 0.48 to 1.73 mV at tt (runs/chan_fine_tt.txt, commit b77f65e,
schematics). Each DC-rejection figure of run S is one run at one step and tolerance, so these
figures show neither a miss at tt nor a margin at ff_hot.

Rows that are missed or not resolved stand in the project's list of open items (signoff/pending)
with their reasons: DC rejection at ss_cold, the extracted ota's effect on DC rejection, the
linear range at ff_hot with the ota's schematic, and the noise, which the bias block's vcg line
dominates (about 23 uV without it).

Plots
=====

The plots are generated by ``make plots`` (scripts/datasheet_plots.py) from the recorded runs named
in each plot's title.

.. figure:: plots/corners.png

   Figure 1. Demodulation gain and DC rejection at the three locked corners, run S (ota, intsw and
   intcap extracted). The DC-rejection bars are at reltol 2e-4 and not resolved (Characteristics).

.. figure:: plots/phase_sweep.png

   Figure 2. DC rejection against the delay code at tt (commit b77f65e) and ss_cold (commit 0cafee3),
   both on the schematics. The sweep at ff_hot and a sweep on the drawn core are not run.

.. figure:: plots/wake.png

   Figure 3. Wake-up into a dark frame, then a modulated frame, at tt.

.. figure:: layout/ota.png

   Figure 4a. The OTA (5065 um2).

.. figure:: layout/intsw.png

   Figure 4b. The integrator's switches and their drivers (2536 um2).

.. figure:: layout/intcap.png

   Figure 4c. The capacitor array, 20 active units in a common centroid with a ring of 28 dummies
   (18313 um2).
