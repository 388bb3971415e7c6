ota_alone: differential and common-mode loop gain of the ota alone in unity feedback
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

vdd vdda 0 {vdd}
ven en 0 {vddd}
vphase1 phase1 0 0
vphase2 phase2 0 {vddd}

* refresh voltage that the clocked instance settles to, set by the control section
vhold hold 0 0.05

* clocked instance: the settled state with the switched capacitors running
* (vbn reaches no device inside the ota, so it is grounded in every instance)
xbt vdda 0 tbp tbnc tbpc tcm ota_bias_fixture
vclk1 clk1 0 pulse({vddd} 0 5n 1n 1n 88n 200n)
vclk2 clk2 0 pulse({vddd} 0 105n 1n 1n 88n 200n)
xclk1p cm1 clk1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
xclk1n cm1 clk1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xclk2p cm2 clk2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
xclk2n cm2 clk2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vsupply vdda vddt 0
xt vddt 0 ton top top ton tcm 0 tbp tbnc tbpc en cm1 cm2 ota
ctp top 0 1.1p
ctn ton 0 1.1p
* the control node starts at the refresh relation, and after 1 ns the source
* follows the node itself, so that the inductor carries no more change of current
bt ht 0 v = time < 1n ? (v(top)+v(ton))/2 - v(hold) : v(xt.ctl)
lt ht xt.ctl 1e6

* The static instances hold ctl at the refresh relation through 1 nH while the
* clocked run goes on, since a large inductor there upsets the transient, and
* through 1 TH, open to the ac analysis, once it has ended.

* differential loop, series voltage injection
xbv vdda 0 vbp vbnc vbpc vcm ota_bias_fixture
xv vdda 0 vinp vinn vop von vcm 0 vbp vbnc vbpc en phase1 phase2 ota
cvp vop 0 1.1p
cvn von 0 1.1p
vinjp vinn vop dc 0 ac 0.5
vinjn vinp von dc 0 ac -0.5
ev hv 0 vol='(v(vop)+v(von))/2 - v(hold)'
rv hv hv2 1k
lv hv2 xv.ctl 1n

* differential loop, shunt current injection
xbi vdda 0 ibp ibnc ibpc icm ota_bias_fixture
xi vdda 0 iinp iinn iop ion icm 0 ibp ibnc ibpc en phase1 phase2 ota
cip iop 0 1.1p
cin ion 0 1.1p
vfwdp jp iinn 0
vretp jp iop 0
vfwdn jn iinp 0
vretn jn ion 0
iinjp 0 jp dc 0 ac 0.5
iinjn 0 jn dc 0 ac -0.5
ei hi 0 vol='(v(iop)+v(ion))/2 - v(hold)'
ri hi hi2 1k
li hi2 xi.ctl 1n

* common-mode loop, control node driven and outputs held
xba vdda 0 abp abnc abpc acm ota_bias_fixture
xa vdda 0 aon aop aop aon acm 0 abp abnc abpc en phase1 phase2 ota
cap aop 0 1.1p
can aon 0 1.1p
vaop aop 0 dc 0.9 ac 0
vaon aon 0 dc 0.9 ac 0
vactl xa.ctl 0 dc 0.85 ac 1

* common-mode loop, outputs driven and control node held
xbb vdda 0 bbp bbnc bbpc bcm ota_bias_fixture
xb vdda 0 bon bop bop bon bcm 0 bbp bbnc bbpc en phase1 phase2 ota
cbp bop 0 1.1p
cbn bon 0 1.1p
vbop bop 0 dc 0.9 ac 1
vbon bon 0 dc 0.9 ac 1
vbctl xb.ctl 0 dc 0.85 ac 0

.control
set wr_singlescale
set wr_vecnames

* static instances first, so that the clocked run starts from a consistent point
op
let ctl_dc = v(xv.ctl)
let op_dc = v(vop)
let on_dc = v(von)
alter vactl dc = ctl_dc
alter vbctl dc = ctl_dc
alter vaop dc = op_dc
alter vbop dc = op_dc
alter vaon dc = on_dc
alter vbon dc = on_dc

* settle the switched-capacitor loop for 30 clock periods, then average
* over the last cm2 phase, the state that the static instances hold
tran 0.5n 6u
let ocm = (v(top) + v(ton))/2
meas tran ocm_end avg ocm from=5.91u to=5.99u
meas tran ctl_end avg v(xt.ctl) from=5.91u to=5.99u
wrdata ota_tran.dat v(top) v(ton) v(tcm) i(vsupply)

* static instances at the settled refresh voltage, with cm2 held high
let refresh = ocm_end - ctl_end
alter vhold dc = refresh
alter lv = 1e12
alter li = 1e12
op
let ctl_dc = v(xv.ctl)
let op_dc = v(vop)
let on_dc = v(von)
wrdata ota_op.dat v(vop) v(von) v(vcm)
alter vactl dc = ctl_dc
alter vbctl dc = ctl_dc
alter vaop dc = op_dc
alter vbop dc = op_dc
alter vaon dc = on_dc
alter vbon dc = on_dc

* loop gains and phase margins come from scripts/ota_figures.py
ac dec 50 10 10g
wrdata ota_ac.dat real(v(vop)) imag(v(vop)) real(v(von)) imag(v(von)) real(v(vinp)) imag(v(vinp)) real(v(vinn)) imag(v(vinn))
+ real(i(vretp)) imag(i(vretp)) real(i(vretn)) imag(i(vretn)) real(i(vfwdp)) imag(i(vfwdp)) real(i(vfwdn)) imag(i(vfwdn))
+ real(i(vactl)) imag(i(vactl)) real(i(vaop)) imag(i(vaop)) real(i(vaon)) imag(i(vaon))
+ real(i(vbctl)) imag(i(vbctl)) real(i(vbop)) imag(i(vbop)) real(i(vbon)) imag(i(vbon))
.endc

.end
