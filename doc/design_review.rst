Design review
=============

The plan was reviewed before circuit work, and again after the phase generator was split and after
the first cut was simulated. Each finding gives the failing case, its severity, the fix that the
design now carries or the reason for none, and the test or run that covers it. Where that test is
not built yet, the item stands in signoff/pending. Numbers in the failing cases are those of the
review (hand estimates from the kit's Liberty and model files for R1 to R16, simulations of the
first cut for R17 to R21), not results of the design as built.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - phi1 ended on one edge of the delayed clock and phi1d on the other, so the pair spacing took
       every rise and fall difference of the delay line and multiplexer (0.5 ns at tt, up to
       3.8 ns at ss_cold), which leaves 34 to 41 dB of rejection.
     - blocks dc_rejection
     - Each sampling instant is the leading edge of a short pulse made at a clock edge. Both
       pulses pass the same line, multiplexer and buffer, and end the pair through identical
       flops, gates and drivers with equal loads.
     - phases (pair_spacing at codes 0, 8 and 15, both clock limits, every corner); chan at every
       corner; phase sweep at tt
   * - R2
     - Three frames after one reset piled up the dark offset (0.99 V at ss_cold) and turned the
       starting offset into a false DC response through finite OTA gain.
     - blocks dc_rejection and gain
     - rt precedes every frame. The dark, unmodulated and modulated frames each start from their
       own reset.
     - chan, wake
   * - R3
     - Gain without the dark frame put up to 0.15 V of dark offset inside a 0.14 V gain window.
     - blocks gain and model agreement
     - Gain is the modulated frame's change less the dark frame's, over 1 uA.
     - chan (scripts/chan_figures.py and its tests); model agreement in signoff/pending
   * - R4
     - The current-proportional part of the dark offset acts on the light too, scaled by 1/50, so
       a 0.15 V allowance gives 42.5 dB. OTA offset and tap-resistor mismatch were missing.
     - costs margin, can block dc_rejection
     - Systematic dark offset at most 80 mV (after R14), 25 mV at 1 sigma from mismatch. Tap
       resistors of 296 um2 each, OTA input pair of 320 um2 for sigma(Vos) under 0.5 mV.
     - chan prints offset_mv at every corner; chan with 6 mismatch seeds
   * - R5
     - Charge sharing of Cs with the taps loses 7.5% of gain and leaves a residue of the ripple at
       the first sampling instant, 41 to 44 dB at the worst phase.
     - costs margin
     - The pair starts on alternate halves on successive transfers, so the residue and the
       order-dependent spacing errors change sign and cancel over an even count. Ctap/Cs is 15.
     - chan at every corner; model agreement in signoff/pending
   * - R6
     - The delay line is about twice as slow at ss_cold. A window launched on clk and captured on
       the delayed clock had no setup margin, and phi1d ended within 3 ns of phi2.
     - blocks flow_setup or flow_hold
     - Superseded by R12: nothing is sampled across the two domains, and phi2 waits two half
       periods after the edge that ends phi1d.
     - phases (gap_min_ns, d_c15_ns at every corner); flow rows in signoff/pending
   * - R7
     - Asleep with light on, pd_in fell below VSS and the input device drew the photocurrent from
       VDDA, and a running clk kept the driver's VDDA nodes toggling.
     - blocks sleep_current
     - An NMOS shorts pd_in to VSS in sleep, clk is gated at the driver's input by two matched
       NAND stages, and both steering gates are held low.
     - sleep (ff_hot, 1 uA of light, clk running); wake
   * - R8
     - A full-scale input saturates the integrator after about 74 transfers while cycles allows
       255, and cycles = 0 could wrap to 256.
     - costs margin
     - cycles = 0 gives rt and an empty frame. The datasheet is to state the full-scale input for
       each cycle count.
     - Icarus test at cycles 0, 1, 64 and 255; the recovery run and the datasheet table are in
       signoff/pending
   * - R9
     - A retiming flop without reset stayed unknown in Icarus and, with sleep entered inside the
       window, kept phi1d on through sleep.
     - blocks logic_reset
     - Every flop of phasectl and seq is cleared while en or rst_n is low, the pulser's flops
       while en is low, and the pair flops while arm is low, which en forces.
     - Icarus test with the kit's cell models (reset, sleep and reset during a frame); the locked
       logic rows are in signoff/pending
   * - R10
     - One chan run is about 17 CPU minutes, so CI takes about 45 minutes on 8 cores, not 30.
     - costs margin
     - Superseded by R13 and R21, which set the run-cost budgets.
     - chan CPU time and CI time in the README
   * - R11
     - The noise table did not add up and left out the keep-alive sink and the input device.
     - cosmetic
     - Table corrected to about 25 uV.
     - noise row of the model, in signoff/pending

Review of the phase generator's split
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R12
     - Clocked by the delayed clock, phasectl never sees a pulse after en and no frame starts.
       Clocked by clk, a boundary select into the pair flops has no launch edge that meets setup
       at ff_hot and hold at ss_cold, and phi2 could overlap phi1d by up to 7 ns.
     - blocks every chan row, or the flow rows
     - phasectl runs on both edges of clk. It raises arm at least a half period before the pair,
       while the line is empty, and the two delayed pulses end phi1 and phi1d. phi2 opens two
       half periods after the clock edge that ends phi1d, which holds while D at code 15 stays
       under 45 ns.
     - phases (gap_min_ns, d_c0_ns, d_c8_ns, d_c15_ns, transfers at codes 0, 8 and 15, every
       corner); flow rows in signoff/pending
   * - R13
     - 600 transistors of logic give a chan run of about 39 minutes at tt, and the listed timing
       path alone is about 360 transistors.
     - costs the CI budget
     - The logic in a channel bench is 496 transistors (one delay cell a tap), and only two pulses a
       transfer travel the line.
     - logic transistor count and chan CPU time in the README
   * - R14
     - A pin tolerance of 0.1 ns on the clock's high time used twice the duty budget, and the
       phases bench ran a 25.0 ns clock.
     - blocks dc_rejection
     - The clk pin's high time is 25 ns within 20 ps (R20), dmdrv adds at most 15 ps, the dark
       offset budget is 80 mV, and phases runs both clock limits.
     - dmdrv_duty at every corner; phases at both limits; chan at the worse limit
   * - R15
     - A select from phasectl sampled on the same clock polarity had 0.03 to 0.06 ns of hold
       margin at ss_cold, set only by the bridges' delays.
     - costs margin
     - The pulser's enable for rising edges changes on falling edges and the enable for falling
       edges on rising ones, so each has about a half period of setup and hold.
     - phases at every corner (transfers at every code); flow rows in signoff/pending
   * - R16
     - With phasectl in Icarus its current is missing from idd_active_ua.
     - cosmetic
     - The README adds an estimate of the current of seq and phasectl to the transistor figure
       and labels it as an estimate.
     - README

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R17
     - vcg carried only 10 fF and moved 14 mV peak to peak, so the demodulation efficiency was
       about 0.3 and DC rejection 28 dB at tt. 1 pF alone raised the efficiency to 0.5 but took
       1.3 us to settle after wake-up.
     - blocks function_typ and dc_rejection
     - vcg has 1 pF beside the input device and is driven by a servo in the bias block. The input
       device is wider and shorter (W = 200 um, L = 0.25 um). The efficiency is limited near 0.69
       at tt by the input device's source conductance at 50 uA, against the budget's 0.75.
     - frontend (frontend_efficiency at every corner); chan; wake
   * - R18
     - Asleep at ff_hot, VDDA drew 2244 nA: dmdrv leaked 1.29 uA and intsw 1.18 uA.
     - blocks sleep_current
     - dmdrv's gating and inverters run from a rail behind a high-threshold header that opens in
       sleep, and the second-stage PMOS of every intsw driver is high-threshold.
     - sleep at ff_hot; drv_sleep prints each block's share
   * - R19
     - At ss_cold the bias core started 630 ns after en and vcm settled 980 ns after en.
     - can block wake_time at ss_cold
     - The output mirrors hang on buffered copies of the core's nodes, and a divider of one sixth
       the resistance drives vcm for about 0.5 us after en; vcm carries 4 pF against the 2.8 pF of
       the sampling capacitors. The common-mode feedback refreshes twice a schedule in reset as in
       a frame, ties the outputs to vcm only in the first schedule after en, and the sample pair
       follows the taps and vcm while the integrator waits (doc/failures, output common mode at
       wake-up). The bias lines settle within 310 ns at every corner, and the wake row is met at
       every corner (figures in the README).
     - bias_start and wake at every corner
   * - R20
     - The dark offset moved about 45 mV for each 50 ps of clock high time, about 42 dB from that
       term alone at the end of a 50 ps tolerance.
     - blocks dc_rejection at a clock limit
     - The pin tolerance is 20 ps. chan runs both limits at tt once (make clock-limits, recorded
       in runs/), and chan and wake run the worse limit at every corner.
     - chan at both limits at tt; chan and wake at every corner
   * - R21
     - The transient's own error was as large as the residue that the 40 dB row measures (39.7 dB
       at reltol 1e-3, 56 dB at 2e-4, 43 dB at 5e-5 on the same probe).
     - blocks dc_rejection and the model rows as measured
     - Every bench runs at reltol 2e-4. make chan-fine runs reltol 5e-5 with a 0.4 ns maximum step
       (reltol divided by four and the channel benches' 2 ns step by five), and its result is
       recorded in runs/ beside make typ's.
     - chan-fine at tt, recorded; chan
   * - R22
     - Run S's DC rejection, one run a corner at reltol 2e-4, stood as a miss at tt and a margin at
       ff_hot; no clock edge rate was given.
     - misreads dc_rejection
     - Marked not resolved; 0.5 ns edges stated.
     - chan-fine at tt

Second review of the plan
-------------------------

A second reading of the plan and the specification found three cases, each held against the plan
of that time.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - seq held the cycle count and stopped the phase generator through two synchronisers, so a
       frame of one transfer ran a second one, and the number of extra transfers moved with code
       and corner.
     - costs gain accuracy
     - phasectl takes the static cycles pins, counts the transfers itself and raises the level
       done at the end of the frame.
     - Icarus test at cycles 0, 1, 3, 64 and 255; phases rows frame_count_c0, c8 and c15
   * - S2
     - The common-mode feedback had no clock in reset or hold, and hold had no time limit, so the
       output common mode could leak away while ready is high.
     - costs output validity
     - phasectl makes cm1 and cm2 whenever the channel is awake, in reset and hold as in a frame,
       and holds both high only in the first schedule after en. The longest hold is 10 us.
     - hold at ff_hot (hold_droop, hold_cm_drift); Icarus test checks that cm1 and cm2 are both
       high only in that first schedule and that cm2 is high in every phi2 window
   * - S3
     - A nominal 50% clock at 51% leaves 1 uA of the keep-alive current between the taps, about
       0.5 V of dark offset and 31 dB of rejection.
     - blocks dc_rejection
     - The same as R14 and R20: 25 ns within 20 ps at the clk pin.
     - as R14 and R20
