intcap ratio: each capacitor of the array read from its top-plate current at 1 MHz

* one copy of the array for each capacitor: its bottom plate driven with 1 V, its top plate read
* through a 0 V source, every other net at ground, so the wiring capacitance between the two nets counts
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

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cs_a_p_ff = 1e15 * mag(i(vs_ap)) / omega
let cs_b_p_ff = 1e15 * mag(i(vs_bp)) / omega
let cf_p_ff = 1e15 * mag(i(vs_fp)) / omega
let cs_a_n_ff = 1e15 * mag(i(vs_an)) / omega
let cs_b_n_ff = 1e15 * mag(i(vs_bn)) / omega
let cf_n_ff = 1e15 * mag(i(vs_fn)) / omega
let gain_p = (cs_a_p_ff + cs_b_p_ff) / cf_p_ff
let gain_n = (cs_a_n_ff + cs_b_n_ff) / cf_n_ff
let err_p_pct = 100 * abs(gain_p / (4 / 6) - 1)
let err_n_pct = 100 * abs(gain_n / (4 / 6) - 1)
* the larger of the two sides
let ratio_err_pct = (err_p_pct + err_n_pct) / 2 + abs(err_p_pct - err_n_pct) / 2
let side_mismatch_pct = 100 * (gain_p / gain_n - 1)
print cs_a_p_ff cs_b_p_ff cf_p_ff cs_a_n_ff cs_b_n_ff cf_n_ff
print gain_p gain_n err_p_pct err_n_pct side_mismatch_pct
print ratio_err_pct
.endc
.end
