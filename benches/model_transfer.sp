model transfer: eight transfers of the integrator from reset, with equal taps and with 1 uA between them
* Written into the run folder by scripts/model_bench.py, which fills in the include paths, the delays
* and the tap current.
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/integrator.spice"
.param delay=$SAMPLING_DELAY
.param connect=$CONNECT_DELAY
.param h=25n
.param gap=5n
.param start=0.6u
.param edge=0.2n
.param tap_current=$TAP_CURRENT
.param skew=1u

vdda vdda 0 {vdd}
ven en 0 {vdd}

.include "$ROOT/benches/model_phases.inc"

* equal taps
xbz vdda 0 en zbn zbp zbnc zbpc zvcg zvbk zcm bias
xlz vdda 0 za zb lpf
iza za 0 {tap_current}
izb zb 0 {tap_current}
xiz vdda 0 zb za zop zon zcm zbn zbp zbnc zbpc en phi1 phi1e phi1d phi1de phi2 rt cm1 cm2 integrator
czp zop 0 1p
czn zon 0 1p

* 1 uA more into tap_a, as light in phase with clk high gives
xbs vdda 0 en sbn sbp sbnc sbpc svcg svbk scm bias
xls vdda 0 sa sb lpf
isa sa 0 {tap_current + skew/2}
isb sb 0 {tap_current - skew/2}
xis vdda 0 sb sa sop son scm sbn sbp sbnc sbpc en phi1 phi1e phi1d phi1de phi2 rt cm1 cm2 integrator
csp sop 0 1p
csn son 0 1p

* KLU takes many iterations a time point with the drawn array's coupling capacitors and
* pulse-source phases (as in swing), so the default sparse solver is taken
.option num_threads=1 sparse
.control
set wr_singlescale
set wr_vecnames
save v(zop) v(zon) v(sop) v(son) v(phi2) v(za) v(zb) v(sa) v(sb)
tran 1n 2.25u
wrdata transfer_tran.dat v(zop) v(zon) v(sop) v(son) v(phi2) v(za) v(zb) v(sa) v(sb)
.endc
.end
