ota_op: operating point of the ota in unity feedback, inputs at vcm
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
vc1 cm1 0 0
vc2 cm2 0 {vddd}
xb vdda 0 bp bnc bpc cm ota_bias_fixture
xv vdda 0 von vop vop von cm 0 bp bnc bpc en cm1 cm2 ota
* ctl by a stiff loop that puts the output common mode on vcm, as the refresh does
ev hv 0 vol='0.8 + 100*((v(vop)+v(von))/2 - v(cm))'
rv hv hv2 1k
lv hv2 xv.ctl 1n
.control
op
let tail = v(xv.tail)
let ocm = (v(vop)+v(von))/2
let vds0 = v(xv.tail)
let vdsat0 = @m.xv.xm0.msky130_fd_pr__nfet_01v8[vdsat]
let vgs1 = v(vop) - v(xv.tail)
let vth1 = @m.xv.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let id1 = @m.xv.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let gm1 = @m.xv.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let margin_mv = 1000*(vds0 - vdsat0)
let vcmv = v(cm)
print vcmv tail ocm vdsat0 vgs1 vth1 id1 gm1 margin_mv
.endc
.end
