swing: linear output range of the integrator, a staircase in each polarity from reset
* The integrator runs alone on the bias block, with its phases from pulse sources on the
* transfer schedule (200 ns, pair ends 25 ns apart, phi2 gaps of 5 ns or more). Both taps sit
* at their working level behind the low-pass's 12 kOhm and 10 pF, 40 mV apart, so that each
* transfer adds about 27 mV to the differential output; the second frame turns the sign over.
.param vstep=40m

vdda vdda 0 {vdd}
ven en 0 {vdd}
xbias vdda 0 en vbn vbp vbnc vbpc vcg vbk vcm bias
ccg vcg 0 1p

* taps, positive frame from 0.5 us, negative frame from 11.5 us
vdiff diff 0 pwl(0 {vstep} 11u {vstep} 11.01u {-vstep})
btapa tapa_src 0 v = {vdd} - 0.35 + v(diff)/2
btapb tapb_src 0 v = {vdd} - 0.35 - v(diff)/2
rtapa tapa_src tap_a 12k
rtapb tapb_src tap_b 12k
ctapa tap_a 0 10p
ctapb tap_b 0 10p

* reset 0 to 0.5 us and 11 to 11.5 us; the pair stays on through reset and phi2 stays off
vrt rt 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 11u 0 11.0002u {vdd} 11.5u {vdd} 11.5002u 0)
vtr1 tr1 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 29.6n 200n)
vtr1e tr1e 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 29.1n 200n)
vtr1d tr1d 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 54.6n 200n)
vtr1de tr1de 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 54.1n 200n)
bphi1 phi1 0 v = max(v(rt), v(tr1))
bphi1e phi1e 0 v = max(v(rt), v(tr1e))
bphi1d phi1d 0 v = max(v(rt), v(tr1d))
bphi1de phi1de 0 v = max(v(rt), v(tr1de))
vtr2 tr2 0 pulse(0 {vdd} 0.605u 0.2n 0.2n 89.6n 200n)
bphi2 phi2 0 v = min(v(tr2), {vdd} - v(rt))

* common-mode refresh: both high at first, then cm1 with the pair and cm2 with phi2
vcmf fresh 0 pwl(0 {vdd} 0.4u {vdd} 0.4002u 0)
vcw1 cw1 0 pulse(0 {vdd} 0.4u 0.2n 0.2n 49.6n 200n)
vcw2 cw2 0 pulse(0 {vdd} 0.505u 0.2n 0.2n 89.6n 200n)
bcm1 cm1 0 v = max(v(fresh), v(cw1))
bcm2 cm2 0 v = max(v(fresh), v(cw2))

xint vdda 0 tap_a tap_b vop von vcm vbn vbp vbnc vbpc en phi1 phi1e phi1d phi1de phi2 rt cm1 cm2 integrator
cadc_p vop 0 1p
cadc_n von 0 1p

.include "$ROOT/spice/integrator.spice"

* KLU takes about 23 Newton iterations a time point here with the drawn array's coupling
* capacitors and the pulse-source phases, so this bench uses the default sparse solver
.option num_threads=1 sparse
.control
save v(vop) v(von) v(phi2)
tran 2n 21.5u
set wr_singlescale
set wr_vecnames
wrdata swing.dat v(vop) v(von) v(phi2)
.endc
.end
