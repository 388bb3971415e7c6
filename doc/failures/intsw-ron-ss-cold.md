# Left-plate switches too slow at ss_cold

The intsw_ron bench on the extracted layout measured 5.97 kOhm through the left-plate switches
(tap to la_ap, la_an, la_bp, la_bn, and the shorting switches between the left plates) at ss_cold
(1.62 V, -40 C), with the channel held at VDDA - 0.35 V = 1.27 V. The limit is 5.7 kOhm, from
five time constants of Ron x Cs (0.7 pF) within the shortest phase (20 ns). The schematic gives
6.26 kOhm at the same corner. At tt the same switches measure 2.61 kOhm and at ff_hot 1.83 kOhm,
and the mid-supply switches stay at or below 4.76 kOhm at every corner.

Cause: at 1.27 V the n-channel device of the transmission gate has only 0.35 V of gate drive,
so the p-channel device (W = 2 um, L = 0.15 um) carries the path nearly alone.

Fix: the p-channel devices of the four left-plate switches and of the two shorting switches are
W = 3 um. A single gate simulated at ss_cold with the sign-off model set (nfet W = 1 um, channel at
1.27 V, 10 uA) gave 5.97 kOhm at W = 2 um, 4.67 kOhm at W = 2.5 um and 3.84 kOhm at W = 3 um. On
the redrawn layout the bench's worst switch is then a mid-supply one, 4.76 kOhm at ss_cold
(signoff run signoff/intsw.toml, extracted). The wider device adds charge injection and load on the
taps in proportion, which the channel benches carry.
