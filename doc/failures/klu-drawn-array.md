# KLU and the drawn capacitor array

With the extracted intsw and intcap in place of their schematics, the swing bench at tt did not
finish within its 30-minute time-out; on the schematics it took 40 s of CPU time.

A 3 us cut of the same deck, run directly in ngspice, located it:

| Netlist | Solver | Time points | Newton iterations | Analysis time |
|---|---|---|---|---|
| schematics | KLU | 4325 | 17350 | 12.6 s |
| schematics | default sparse | 4322 | 14239 | 8.5 s |
| extracted intsw, schematic intcap | KLU | 4306 | 17043 | 8.4 s |
| extracted intsw and intcap | KLU | 8417 | 191223 | 82.6 s |
| extracted intsw and intcap | default sparse | 4298 | 13598 | 13.4 s |
| extracted, coupling below 10 fF between signal nets removed | KLU | 4313 | 17575 | 13.4 s |
| extracted, only the capacitance to VSS kept | KLU | 4307 | 17131 | 10.2 s |

Three runs shared the machine at a time, so the analysis times compare only roughly; the
iteration counts do not depend on it.

Cause: the array's extraction adds 0.1 to 2 fF between the plates of different capacitors, many
of them between right plates that float between phi1e and phi2. With those, KLU needed about 23
Newton iterations a time point instead of 4 in the swing bench, and twice the time points. The
default sparse solver handles the same netlist normally.

The channel does not show it. The first 3 us of chan at tt with the drawn ota, intsw and intcap
took 148 s, 10448 time points and 59635 iterations with KLU, and 212 s, 10566 time points and
60512 iterations with the sparse solver (two decks of probes run together by signoff sim), so
KLU stays for every bench but swing.

Fix: benches/swing.sp sets the sparse solver with `.option sparse`, which overrides the klu of
the configuration's options.
