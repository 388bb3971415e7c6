* Probe outside CI: wake with a capacitor from the ota tail to VDDA, the extracted deep n-well junction.
.param code=8
.param tailcap=124f
.param cycles=64
.param clk_high=25.02n
* maximum step, as chan
.param tstep=2n
.csparam tstep={tstep}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

vclk clk_src 0 pulse(0 {vddd} 10n 0.5n 0.5n {clk_high - 0.5n} 50n)
rclk clk_src clk 50

* asleep from the start; released at 0.5 us and at 16 us with start already high
* reset as a pulse, so the co-simulation sees its falling edge
vrst rst_n 0 pwl(0 {vddd} 10n {vddd} 11n 0 50n 0 51n {vddd})
vsleep sleep 0 pwl(0 {vddd} 500n {vddd} 501n 0 14.8u 0 14.801u {vddd} 16u {vddd} 16.001u 0)
vstart start 0 pwl(0 0 300n 0 301n {vddd} 900n {vddd} 901n 0
+ 15.6u 0 15.601u {vddd} 16.4u {vddd} 16.401u 0)

.include "$ROOT/benches/pins.inc"

* photodiode; light from build/light/wake.inc (dark to 15 us, then fully modulated)
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=4800 perim=277
.include "$ROOT/build/light/wake.inc"
cpad pd 0 0.2p
rpd pd pd_in 10

xchan vdda vddd 0 pd_in clk rst_n sleep start code0 code1 code2 code3
+ cyc0 cyc1 cyc2 cyc3 cyc4 cyc5 cyc6 cyc7 vop von ready hark_lockin

cadc_p vop 0 1p
cadc_n von 0 1p

.include "$ROOT/spice/hark_lockin.spice"
.include "$ROOT/spice/integrator.spice"
.include "$ROOT/spice/control.spice"
.include "$ROOT/build/phasegen.spice"

cxtail xchan.xint.xota.tail vdda {tailcap}
.control
save v(vop) v(von) v(ready) v(sleep) v(vdda) v(xchan.rt) v(xchan.phi2) v(xchan.vbn) v(xchan.vbp) v(xchan.vbnc) v(xchan.vbpc) v(xchan.vcg) v(xchan.vbk) v(xchan.vcm)
tran $&tstep 30.6u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vop) v(von) v(ready) v(sleep) v(vdda) v(xchan.rt) v(xchan.phi2) v(xchan.vbn) v(xchan.vbp) v(xchan.vbnc) v(xchan.vbpc) v(xchan.vcg) v(xchan.vbk) v(xchan.vcm)
let timepoints = length(time)
print timepoints
.endc
.end
