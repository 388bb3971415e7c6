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
Newton iterations a time point instead of 4, and twice the time points. The default sparse
solver handles the same netlist normally.

Fix: the [spice] options of every configuration drop klu. Device bypass stays.
