* bias start-up from the zero-current state, supply ramp then enable

* supplies: the bias alone on vdda, its loads on vddl, both ramped from 0 V
vdda vdda 0 pwl 0 0 0.1u 0 1.1u {vdd}
vddl vddl 0 pwl 0 0 0.1u 0 1.1u {vdd}

* en held low through the ramp, then a 0.2 ns edge through 1 kOhm
ven en_src 0 pwl 0 0 2u 0 2.0002u {vdd}
ren en_src en 1k

xbias vdda 0 en vbn vbp vbnc vbpc vcg vbk vcm bias

* ota: 11 vbn units under vbnc cascodes, 11 vbp units over vbpc cascodes
xnu1 nc1 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc1 ncd vbnc nc1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
vncd ncd 0 {vdd/2}
xpu1 pc1 vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 m=11 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc1 pcd vbpc pc1 vddl sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=11 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpcd pcd 0 {vdd/2}

* demod on vddl with g1 and g2 held low, so its input device hangs on vcg in triode and its
* keep-alive sink on vbk; the kit photodiode with 1 uA of light, as in the front-end bench
vg1 g1 0 0
vg2 g2 0 0
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=4800 perim=277
ilight pd 0 1u
cpad pd 0 0.2p
rpd pd pd_in 10
xdem vddl 0 pd_in g1 g2 vcg vbk tap_a tap_b en demod
xlpf vddl 0 tap_a tap_b lpf

* integrator's share of vcm
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=2 m=2

.option num_threads=1
.control
save v(vdda) v(en) i(vdda) v(xbias.nr) v(vbn) v(vbp) v(vbnc) v(vbpc) v(vcg) v(vbk) v(vcm) v(pd_in)
tran 0.5n 5u uic

* final values, the en edge and the settling of the core and each line come from
* scripts/bias_start_figures.py
set wr_singlescale
set wr_vecnames
wrdata bias_start.dat v(vdda) v(en) i(vdda) v(xbias.nr) v(vbn) v(vbp) v(vbnc) v(vbpc) v(vcg) v(vbk) v(vcm) v(pd_in)
.endc
.end
