model front end: input time constant, tap noise and a dark, steady and modulated run
* Written into the run folder by scripts/model_bench.py, which fills in the include paths and the
* delays.
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/integrator.spice"
.param clk_high=25.02n

* supplies; the low-pass has its own, so that the tap current can be read
vdda vdda 0 {vdd}
vtap vdda_tap 0 {vdd}
ven en 0 {vddd}

* clock as in the channel benches, at the long limit of its high time
vclk clk_src 0 pulse(0 {vddd} 10n 0.5n 0.5n {clk_high - 0.5n} 50n)
rclk clk_src clk 50

* photodiode: kit diode of 5 pF, light as scripts/light.py draws it without its shot noise
* (2 ns edges from each half-period start): dark to 3.01 us, 1 uA steady to 5.11 us, then
* 2 uA while clk is high; ilight_op sets the 1 uA of the operating point and the small-signal runs
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=4800 perim=277
ilight_op pd 0 dc 0 ac 1
ilight_dc pd 0 pwl(0 0 3.01u 0 3.012u 1u 5.11u 1u 5.112u 0)
ilight_mod pd 0 pulse(0 2u 5.11u 2n 2n 23n 50n)
cpad pd 0 0.2p
rpd pd pd_in 10

xbias vdda 0 en vbn vbp vbnc vbpc vcg vbk vcm bias
xdrv vdda 0 clk en g1 g2 dmdrv
xdem vdda 0 pd_in g1 g2 vcg vbk drain_a drain_b en demod
xlpf vdda_tap 0 tap_a tap_b lpf

* the steering drains reach the taps through 0 V sources, and the current into tap_b, which
* conducts while clk is low, is read as a voltage for .noise
vsense_a drain_a tap_a 0
vsense_b drain_b tap_b 0
hsense_b sense_b 0 vsense_b 1

* The integrator loads the taps, the bias lines and vcm, running on pulse-source phases from the
* clock's rising edge at 1.01 us on; its kickback through the bias block moves the steered current.
* It rests in reset, with both sampling capacitors on the taps, for the small-signal runs.
* The taps cross over as in the top level.
.param delay=$SAMPLING_DELAY
.param connect=$CONNECT_DELAY
.param h=25n
.param gap=5n
.param start=1010.25n
.param edge=0.2n
.include "$ROOT/benches/model_phases.inc"
xint vdda 0 tap_b tap_a vop von vcm vbn vbp vbnc vbpc en phi1 phi1e phi1d phi1de phi2 rt cm1 cm2 integrator
cadc_p vop 0 1p
cadc_n von 0 1p

* estimated wire loads, as in the top level
cw_g1 g1 0 10f
cw_g2 g2 0 10f
cw_tap_a tap_a 0 30f
cw_tap_b tap_b 0 30f
cw_vcg vcg 0 10f
cw_vbk vbk 0 10f
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_vbnc vbnc 0 20f
cw_vbpc vbpc 0 20f
cw_vcm vcm 0 30f
cw_en en 0 40f

* KLU breaks .noise, and takes many iterations a time point with pulse-source phases (as in swing)
.option num_threads=1 sparse
.control
set wr_singlescale
set wr_vecnames

* operating point and input response under 1 uA of steady light
alter ilight_op dc = 1u
op
print v(pd_in) v(tap_a) v(tap_b) i(vsense_a) i(vsense_b) v(vcg) v(vbk) > frontend_op.txt
ac dec 40 100k 2g
wrdata frontend_ac.dat real(i(vsense_b)) imag(i(vsense_b)) real(v(tap_b)) imag(v(tap_b))

* current noise into the conducting tap at the odd harmonics of the clock, 20 MHz to 980 MHz
noise v(sense_b) ilight_op lin 25 20meg 980meg 1
setplot previous
wrdata frontend_harmonics.dat all

* differential tap noise at baseband
noise v(tap_a, tap_b) ilight_op dec 20 1k 100meg 1
setplot previous
wrdata frontend_baseband.dat all

* dark, steady and modulated light
alter ilight_op dc = 0
save v(tap_a) v(tap_b) i(vtap) v(clk) i(vsense_a) i(vsense_b)
tran 0.5n 7.21u
wrdata frontend_tran.dat v(tap_a) v(tap_b) i(vtap) v(clk) i(vsense_a) i(vsense_b)
.endc
.end
