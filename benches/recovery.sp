recovery: a 255-transfer frame of modulated light, which saturates the integrator, then a 64-transfer frame
.param code=8
.param clk_high=25.02n
* maximum step and tolerance, as chan
.param tstep=2n
.param rtol=2e-4
.csparam tstep={tstep}
.csparam rtol={rtol}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock at the limit of its high time, 50 ohm source with 0.5 ns edges
vclk clk_src 0 pulse(0 {vddd} 10n 0.5n 0.5n {clk_high - 0.5n} 50n)
rclk clk_src clk 50

* control pins; start asks for a frame at wake-up and again from each hold
* reset as a pulse, so the co-simulation sees its falling edge
vrst rst_n 0 pwl(0 {vddd} 10n {vddd} 11n 0 50n 0 51n {vddd})
vsleep sleep 0 pwl(0 {vddd} 200n {vddd} 201n 0)
vstart start 0 pwl(0 0 300n 0 301n {vddd} 600n {vddd} 601n 0
+ 54.0u 0 54.001u {vddd} 54.3u {vddd} 54.301u 0)

* the delay code, and 255 transfers for the first frame and 64 for the second; the pins change
* while the first frame's output is held
.param code3={code >= 8 ? 1 : 0}
.param code2={code - 8*code3 >= 4 ? 1 : 0}
.param code1={code - 8*code3 - 4*code2 >= 2 ? 1 : 0}
.param code0={code - 8*code3 - 4*code2 - 2*code1}
vcode0 code0 0 {code0*vddd}
vcode1 code1 0 {code1*vddd}
vcode2 code2 0 {code2*vddd}
vcode3 code3 0 {code3*vddd}
vcyc0 cyc0 0 pwl(0 {vddd} 53.5u {vddd} 53.501u 0)
vcyc1 cyc1 0 pwl(0 {vddd} 53.5u {vddd} 53.501u 0)
vcyc2 cyc2 0 pwl(0 {vddd} 53.5u {vddd} 53.501u 0)
vcyc3 cyc3 0 pwl(0 {vddd} 53.5u {vddd} 53.501u 0)
vcyc4 cyc4 0 pwl(0 {vddd} 53.5u {vddd} 53.501u 0)
vcyc5 cyc5 0 pwl(0 {vddd} 53.5u {vddd} 53.501u 0)
vcyc6 cyc6 0 {vddd}
vcyc7 cyc7 0 pwl(0 {vddd} 53.5u {vddd} 53.501u 0)

* photodiode: kit diode of 5 pF at 0.6 V, 1 uA mean fully modulated throughout
* (build/light/recovery.inc)
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=4800 perim=277
.include "$ROOT/build/light/recovery.inc"
cpad pd 0 0.2p
rpd pd pd_in 10

xchan vdda vddd 0 pd_in clk rst_n sleep start code0 code1 code2 code3
+ cyc0 cyc1 cyc2 cyc3 cyc4 cyc5 cyc6 cyc7 vop von ready hark_lockin

* detector's ADC
cadc_p vop 0 1p
cadc_n von 0 1p

.include "$ROOT/spice/hark_lockin.spice"
.include "$ROOT/spice/integrator.spice"
.include "$ROOT/spice/control.spice"
.include "$ROOT/build/phasegen.spice"

.control
save v(vop) v(von) v(ready)
option reltol=$&rtol
tran $&tstep 69.5u
set wr_singlescale
set wr_vecnames
wrdata recovery.dat v(vop) v(von) v(ready)
let timepoints = length(time)
print timepoints
.endc
.end
