integrator switches: on-resistance at the operating voltages, and charge injection balance
vdd vdda 0 {vdd}
vtap tap 0 {vdd - 0.35}
vmid mid 0 {vdd / 2}
vhi hi 0 {vdd}

* sampling phases and reset closed; 10 uA drawn through every left and right plate switch
* and pushed through each reset path into the held output
xa vdda 0 tap tap mid a_inp a_inn mid mid a_lap a_lan a_lbp a_lbn a_rap a_ran a_rbp a_rbn
+ hi hi hi hi 0 hi intsw
ia_lap a_lap 0 10u
ia_lan a_lan 0 10u
ia_lbp a_lbp 0 10u
ia_lbn a_lbn 0 10u
ia_rap a_rap 0 10u
ia_ran a_ran 0 10u
ia_rbp a_rbp 0 10u
ia_rbn a_rbn 0 10u
ia_inn 0 a_inn 10u
ia_inp 0 a_inp 10u

* transfer phase closed; the summing nodes held at mid-supply, the negative left plates at the
* tap level
xb vdda 0 tap tap mid mid mid mid mid b_lap tap b_lbp tap b_rap b_ran b_rbp b_rbn
+ 0 0 0 0 hi 0 intsw
ib_lap b_lap 0 10u
ib_lbp b_lbp 0 10u
ib_rap b_rap 0 10u
ib_ran b_ran 0 10u
ib_rbp b_rbp 0 10u
ib_rbn b_rbn 0 10u

* equal taps sampled on 0.7 pF, right plates opened 1 ns before the left plates
xc vdda 0 tap tap mid c_inp c_inn mid mid c_lap c_lan c_lbp c_lbn c_rap c_ran c_rbp c_rbn
+ c_phi1 c_phi1e c_phi1 c_phi1e 0 0 intsw
vc_phi1 c_phi1 0 pwl(0 0 1n 0 1.1n {vdd} 61n {vdd} 61.1n 0)
vc_phi1e c_phi1e 0 pwl(0 0 1n 0 1.1n {vdd} 60n {vdd} 60.1n 0)
cc_ap c_lap c_rap 0.7p
cc_an c_lan c_ran 0.7p
cc_bp c_lbp c_rbp 0.7p
cc_bn c_lbn c_rbn 0.7p
rc_inp c_inp mid 1g
rc_inn c_inn mid 1g

.tran 20p 70n

* on-resistance in kOhm, the drop over 10 uA
.meas tran sa_p find par('(v(tap) - v(a_lap)) * 100') at=5n
.meas tran sa_n find par('(v(tap) - v(a_lan)) * 100') at=5n
.meas tran sb_p find par('(v(tap) - v(a_lbp)) * 100') at=5n
.meas tran sb_n find par('(v(tap) - v(a_lbn)) * 100') at=5n
.meas tran ra_p find par('(v(mid) - v(a_rap)) * 100') at=5n
.meas tran ra_n find par('(v(mid) - v(a_ran)) * 100') at=5n
.meas tran rb_p find par('(v(mid) - v(a_rbp)) * 100') at=5n
.meas tran rb_n find par('(v(mid) - v(a_rbn)) * 100') at=5n
.meas tran sha find par('(v(tap) - v(b_lap)) * 100') at=5n
.meas tran shb find par('(v(tap) - v(b_lbp)) * 100') at=5n
.meas tran ta_p find par('(v(mid) - v(b_rap)) * 100') at=5n
.meas tran ta_n find par('(v(mid) - v(b_ran)) * 100') at=5n
.meas tran tb_p find par('(v(mid) - v(b_rbp)) * 100') at=5n
.meas tran tb_n find par('(v(mid) - v(b_rbn)) * 100') at=5n
.meas tran rt_p find par('(v(a_inn) - v(mid)) * 100') at=5n
.meas tran rt_n find par('(v(a_inp) - v(mid)) * 100') at=5n

.meas tran sample_kohm param='max(max(max(sa_p, sa_n), max(sb_p, sb_n)), max(max(ra_p, ra_n), max(rb_p, rb_n)))'
.meas tran transfer_kohm param='max(max(max(sha, shb), max(ta_p, ta_n)), max(tb_p, tb_n))'
.meas tran ron_kohm param='max(sample_kohm, transfer_kohm)'
.meas tran reset_kohm param='max(rt_p, rt_n)'

* differential voltage left on each capacitor pair by the opening switches
.meas tran inj_a_mv find par('1000 * ((v(c_lap) - v(c_rap)) - (v(c_lan) - v(c_ran)))') at=68n
.meas tran inj_b_mv find par('1000 * ((v(c_lbp) - v(c_rbp)) - (v(c_lbn) - v(c_rbn)))') at=68n
.meas tran inj_cm_mv find par('1000 * ((v(c_lap) - v(c_rap)) - (v(tap) - v(mid)))') at=68n
.end
