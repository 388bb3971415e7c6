# DC rejection at ss_cold

chan at ss_cold reads 34 to 38 dB of DC rejection against the 40 dB row, while tt and ff_hot
read 45 to 49 dB. The unmodulated frame's change over the dark frame (the residue) is 3 to 4 mV
there against about 255 mV of signal.

## Attempts

1. Low-threshold switches at mid-supply (commit e2e2a35, doc/failures/integrator-ss-cold.md).
   The regular-threshold gates had left the integrator leaking at ss_cold. DC rejection rose from
   34.4 dB (commit b77f65e) to 36.7 dB in the CI run of commit e2e2a35.
2. Wider left-plate switches. The intsw block bench measured 6.0 kOhm through the p-channel
   half of the left-plate gates at ss_cold, so the sampling loop (left and right switch in
   series on 0.7 pF) had a time constant of about 7.5 ns. At W = 3 um the left switch reads
   3.8 kOhm (doc/failures/intsw-ron-ss-cold.md). With this change and the drawn core, chan at
   ss_cold read 38.8 dB (residue 2.87 mV, signoff sim on commit 000128f).
3. The bench's own error. The same run at reltol 5e-5 instead of 2e-4 (probes/fine.toml,
   commit 21dbed7, schematic, code 8, 25.02 ns) read 42.2 dB: residue 1.95 mV, dark offset
   65.5 mV, 308 thousand time points against about 180 thousand, about 80 CPU minutes with
   seven other runs on the machine. A run at 1e-4 on the drawn core was stopped after 73 CPU
   minutes, unfinished, to free the machine for CI.

## Analysis

- The phase sweep at ss_cold (runs/phase_sweep_ss_cold.csv, commit 0cafee3, schematic, reltol
  2e-4) scatters the residue over 2.2 to 4.5 mV from one delay code to the next (35.0 to 41.4 dB),
  with no trend across the codes, as the transient's spread does (R21 of the design review).
- The residue follows the clock's high time. On the drawn core at 24.98 ns, the short end of the
  pin tolerance, chan read 53.0 dB at ss_cold (residue 0.56 mV) and 52.7 dB at ff_hot
  (runs/clock_low_corners.txt), against about 37 dB and 45 dB at 25.02 ns. The long limit stays
  the worse one at every corner.
- Taken together, the channel meets 40 dB at ss_cold at the tighter tolerance, and the benches'
  reltol of 2e-4 reads the residue about 2 mV high there. Running every chan run of CI at 5e-5
  would take about 1.7 times the CPU time, and CI already exceeds its 60-minute budget, so the
  row stays open in signoff/pending with these figures.
