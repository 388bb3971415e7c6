# Output common mode with the extracted OTA

With the OTA's extracted netlist in the channel (CI run of commit 514a7c8), wake read 13.39 us at
tt, 1.31 us at ss_cold and 13.99 us at ff_hot against 1.5 us. The bias settled as before, but the
output common mode, taken as its mean over one clock period, never stayed within 10 mV of its
value at ready.

The first reading, that the common mode followed the differential output, was wrong. A probe of
the clocked OTA alone in unity feedback with a held differential output (probes/ota_cm.toml and
probes/ota_cm_sch.toml, tt, -0.3, 0 and 0.3 V) gave the same slope on the schematic and on the
extracted netlist, about 10 mV/V, with the extracted netlist 4 mV further from vcm. The wake run's
own waveforms showed the real difference. The clock-period mean of the output common mode carried
a ripple at the transfer rate of 13 mV peak to peak at tt and 19 mV at ff_hot, against 5 mV on the
schematic, in the dark frame as much as in the modulated one. It dipped while phi2 was low, at
the edges of cm1 and cm2.

The 124 fF from the input pair's isolated p-well (the tail) to the deep n-well was the first
suspect, since the tail must follow the input common mode. A wake run on the OTA's schematic with
124 fF added from its tail to VDDA (probes/tailcap.toml, tt) gave 600 ns and 5 mV of ripple, the
same as with 1 fF, so it was not the cause.

Cause: the layout script ran the m3 track of ctl, the node that sets the tail and sink currents,
between the tracks of cm2b and vcm, and vref beside the output tracks. Extraction gave 1.64 fF
from cm2b and 1.06 fF from cm1b to ctl against 0.26 and 0.12 fF from cm2 and cm1, so each
full-swing edge of the inverted phases put about 2 fC on ctl. Against the 108 fF of the sense
capacitors that moves the output common mode by about 20 mV until the loop recovers.

Fix: the tracks of the common-mode section are reordered so that ctl runs between vref and VSS and
vref between vcm and ctl, and the static en and enb take the tracks beside the phase lines. The
couplings from cm2b and cm1b to ctl fell to 0.91 and 0.74 fF (the rest is where the ctl riser
crosses the inverter outputs). The wake run with the extracted OTA (`signoff sim
signoff/hark_lockin.toml wake --corner tt,ss_cold,ff_hot`, commit 6aa10dd) gave 745, 1164 and
760 ns, with a ripple of 5.5, 3.3 and 8.4 mV.

What the fix left: chan with all three drawn cells extracted (`signoff sim` on commit 1e5c99d, run
S) read 33.4, 37.0 and 43.0 dB of DC rejection at tt, ss_cold and ff_hot, against 54.1, 38.8 and
54.7 dB with the first layout (CI run of commit 514a7c8). The unmodulated frame's residue at tt
grew from about 0.5 to 6.2 mV, beyond the 1.3 mV that the benches' own tolerance accounts for.
The track order is the only change between the two runs, so the new neighbours of the outputs, the
switched nodes and vref are the suspects; the cause is not found. The channel's configuration
simulates the ota's schematic again until it is.
