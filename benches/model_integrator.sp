model integrator: capacitors, the ota in its transfer phase with its loop gain and noise, and the sampling switches
* Written into the run folder by scripts/model_bench.py, which fills in the include paths, the
* device probes and the front end's tap current.
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* capacitor array: one copy for each capacitor, its bottom plate driven with 1 V at 1 MHz and
* its top plate read through a 0 V source, every other net at ground
* port order: VSS la_ap la_an la_bp la_bn ra_ap ra_an ra_bp ra_bn inp inn outp outn
xap 0 d_ap 0 0 0 s_ap 0 0 0 0 0 0 0 intcap
xbp 0 0 0 d_bp 0 0 0 s_bp 0 0 0 0 0 intcap
xfp 0 0 0 0 0 0 0 0 0 0 s_fp d_fp 0 intcap
xan 0 0 d_an 0 0 0 s_an 0 0 0 0 0 0 intcap
xbn 0 0 0 0 d_bn 0 0 0 s_bn 0 0 0 0 intcap
xfn 0 0 0 0 0 0 0 0 0 s_fn 0 0 d_fn intcap
vd_ap d_ap 0 dc 0 ac 1
vd_bp d_bp 0 dc 0 ac 1
vd_fp d_fp 0 dc 0 ac 1
vd_an d_an 0 dc 0 ac 1
vd_bn d_bn 0 dc 0 ac 1
vd_fn d_fn 0 dc 0 ac 1
vs_ap s_ap 0 0
vs_bp s_bp 0 0
vs_fp s_fp 0 0
vs_an s_an 0 0
vs_bn s_bn 0 0
vs_fn s_fn 0 0

* transfer phase, held: phi2 closed, the pair and reset open, cm2 closed
vdda vdda 0 {vdd}
ven en 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
xbias vdda 0 en vbn vbp vbnc vbpc vcg vbk vcm bias
xsw vdda 0 vcm vcm vcm inp inn outp outn la_ap la_an la_bp la_bn ra_ap ra_an ra_bp ra_bn
+ low low low low high low intsw
xcap 0 la_ap la_an la_bp la_bn ra_ap ra_an ra_bp ra_bn inp inn outp outn intcap
xo vdda 0 inp inn outp outn vcm vbn vbp vbnc vbpc en low high ota
cadc_p outp 0 1p
cadc_n outn 0 1p
cw_vcm vcm 0 30f

* The integrator's charge holds the inputs in operation; here each output reaches its input
* through an inductor, closed for the operating point and open above 0.01 Hz.
lfb_p outp inn 1e14
lfb_n outn inp 1e14

* The control node is held at the output common mode less vhold through a small inductor, as in
* ota_ac; the control section sets vhold so that the common mode lands on vcm.
vhold hold 0 0.05
ecm cm_error 0 vol='(v(outp) + v(outn)) / 2 - v(hold)'
rcm cm_error cm_drive 1k
lcm cm_drive xo.ctl 1n

* test current, +1 A into inn and -1 A into inp
itest inp inn dc 0 ac 1

* sampling state at the taps' working level: the pair on, its right plates on vcm, and the taps
* pulled with the front end's dark current each and driven apart by 1 A of ac
xbs vdda 0 en sbn sbp sbnc sbpc svcg svbk scm bias
cw_scm scm 0 30f
xls vdda 0 sta stb lpf
ista sta 0 dc $TAP_CURRENT ac 0.5
istb stb 0 dc $TAP_CURRENT ac -0.5
xss vdda 0 sta stb scm sinp sinn soutp soutn sla_ap sla_an sla_bp sla_bn sra_ap sra_an sra_bp sra_bn
+ high high high high low low intsw
xsc 0 sla_ap sla_an sla_bp sla_bn sra_ap sra_an sra_bp sra_bn sinp sinn soutp soutn intcap
rsinp sinp 0 1g
rsinn sinn 0 1g
rsoutp soutp 0 1g
rsoutn soutn 0 1g

* KLU breaks .noise
.option num_threads=1 sparse
.control
set wr_singlescale
set wr_vecnames

op
let refresh = v(vcm) - v(xo.ctl)
alter vhold dc = refresh
op
let refresh = v(vcm) - v(xo.ctl)
alter vhold dc = refresh
op
print v(inp) v(inn) v(outp) v(outn) v(vcm) v(xo.ctl) > integrator_op.txt
$OTA_PROBES

ac dec 20 100 3g
wrdata integrator_ac.dat real(v(inn)) imag(v(inn)) real(v(inp)) imag(v(inp))
+ real(v(outp)) imag(v(outp)) real(v(outn)) imag(v(outn))
+ real(i(vs_ap)) imag(i(vs_ap)) real(i(vs_bp)) imag(i(vs_bp)) real(i(vs_fp)) imag(i(vs_fp))
+ real(i(vs_an)) imag(i(vs_an)) real(i(vs_bn)) imag(i(vs_bn)) real(i(vs_fn)) imag(i(vs_fn))
+ real(i(vd_ap)) imag(i(vd_ap)) real(i(vd_an)) imag(i(vd_an)) real(i(vd_bp)) imag(i(vd_bp)) real(i(vd_bn)) imag(i(vd_bn))
+ real(v(sta)) imag(v(sta)) real(v(stb)) imag(v(stb))
+ real(v(sla_ap)) imag(v(sla_ap)) real(v(sra_ap)) imag(v(sra_ap)) real(v(sla_an)) imag(v(sla_an)) real(v(sra_an)) imag(v(sra_an))
+ real(v(sla_bp)) imag(v(sla_bp)) real(v(sra_bp)) imag(v(sra_bp)) real(v(sla_bn)) imag(v(sla_bn)) real(v(sra_bn)) imag(v(sra_bn))

noise v(inn, inp) itest dec 10 1 3g 1
setplot previous
wrdata integrator_noise.dat all
.endc
.end
