ota_cm: output common mode of the clocked ota against a held differential output
* Every ota instance has its own bias fixture, so that the test signal of one
* instance cannot reach another through the bias lines.

* bias fixture, the bias block's own vbp, vbpc and vbnc branches fed by ideal
* currents. The currents are those of the bias block's branches at tt (1.8 V,
* 27 C), read as drain currents of xm20, xm24 and xm22 in an operating point of
* the bias schematic alone: 2.373 uA, 0.8815 uA and 0.9772 uA. They stay at
* these tt values at every corner.
* vcm is vdd/2 behind the bias block's own output impedance at tt, 55.5 kohm
* and 4.1 pF from an ac analysis of the same operating point.
.subckt ota_bias_fixture VDDA VSS vbp vbnc vbpc vcm
ivbp vbp VSS dc 2.373u
xvbp vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=1.73 nf=1 ad=0.5017 as=0.5017 pd=4.04 ps=4.04
+ nrd=0.1676 nrs=0.1676 sa=0 sb=0 sd=0

xrvbpc vpr VDDA VSS sky130_fd_pr__res_high_po W=0.35 L=625
xvbpc vbpc vbpc vpr VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
ivbpc vbpc VSS dc 0.8815u

ivbnc VDDA vbnc dc 0.9772u
xvbnc vbnc vbnc vnr VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xrvbnc VSS vnr VSS sky130_fd_pr__res_high_po W=0.35 L=425

vvcm vcmsrc VSS {vdd/2}
rvcm vcmsrc vcm 55.5k
cvcm vcm VSS 4.1p
.ends

.param vd=0
vdd vdda 0 {vdd}
ven en 0 {vddd}
xbt vdda 0 tbp tbnc tbpc tcm ota_bias_fixture
vclk1 clk1 0 pulse({vddd} 0 5n 1n 1n 88n 200n)
vclk2 clk2 0 pulse({vddd} 0 105n 1n 1n 88n 200n)
xclk1p cm1 clk1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
xclk1n cm1 clk1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xclk2p cm2 clk2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
xclk2n cm2 clk2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
* unity feedback with an offset source: top - ton settles to vd
vd tin ton dc {vd}
xt vdda 0 tin top top ton tcm 0 tbp tbnc tbpc en cm1 cm2 ota
ctp top 0 1.1p
ctn ton 0 1.1p
.control
tran 0.5n 8u
let ocm = (v(top) + v(ton))/2
meas tran ocm_end avg ocm from=7.91u to=7.99u
let vdif = v(top)-v(ton)
meas tran vdiff_end avg vdif from=7.91u to=7.99u
meas tran ctl_end avg v(xt.ctl) from=7.91u to=7.99u
meas tran ocm_4u avg ocm from=3.91u to=3.99u
meas tran ocm_max max ocm from=7u to=8u
meas tran ocm_min min ocm from=7u to=8u
let ripple_mv = 1000*(ocm_max - ocm_min)
meas tran vcm_end avg v(tcm) from=7.91u to=7.99u
let cm_offset_mv = 1000*(ocm_end - vcm_end)
print cm_offset_mv ripple_mv
.endc
.end
