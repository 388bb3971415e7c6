* integrator phases of the model's decks, from pulse sources on the channel's schedule: two
* transfers make 16 half periods h, the pair starts at 0 and 9 (plus connect) after start, its right
* plates open one and two half periods later plus delay and its left plates 0.5 ns after them, and
* phi2 runs from 4 to 8 and from 13 to 16 less gap at each end; the deck sets these parameters

* reset until two half periods before the frame, the pair on through it; both refresh phases
* high for the first 0.2 us, then their windows (cm2's in reset every 8 half periods)
vrt rt 0 pwl(0 {vdd} {start - 2*h} {vdd} {start - 2*h + edge} 0)
vpre pre 0 pwl(0 {vdd} {start + connect} {vdd} {start + connect + edge} 0)
vfresh fresh 0 pwl(0 {vdd} 0.2u {vdd} {0.2u + edge} 0)
vea ea 0 pulse(0 {vdd} {start + connect} {edge} {edge} {h + delay + 0.5n - connect - edge} {16*h})
voa oa 0 pulse(0 {vdd} {start + 9*h + connect} {edge} {edge} {h + delay + 0.5n - connect - edge} {16*h})
veae eae 0 pulse(0 {vdd} {start + connect} {edge} {edge} {h + delay - connect - edge} {16*h})
voae oae 0 pulse(0 {vdd} {start + 9*h + connect} {edge} {edge} {h + delay - connect - edge} {16*h})
veb eb 0 pulse(0 {vdd} {start + connect} {edge} {edge} {2*h + delay + 0.5n - connect - edge} {16*h})
vob ob 0 pulse(0 {vdd} {start + 9*h + connect} {edge} {edge} {2*h + delay + 0.5n - connect - edge} {16*h})
vebe ebe 0 pulse(0 {vdd} {start + connect} {edge} {edge} {2*h + delay - connect - edge} {16*h})
vobe obe 0 pulse(0 {vdd} {start + 9*h + connect} {edge} {edge} {2*h + delay - connect - edge} {16*h})
vet et 0 pulse(0 {vdd} {start + 4*h + gap} {edge} {edge} {4*h - 2*gap - edge} {16*h})
vot ot 0 pulse(0 {vdd} {start + 13*h + gap} {edge} {edge} {3*h - 2*gap - edge} {16*h})
vwt wt 0 pulse(0 {vdd} {start - 16*h + 4*h + gap} {edge} {edge} {4*h - 2*gap - edge} {8*h})
vwc1 wc1 0 pulse(0 {vdd} {start - 16*h} {edge} {edge} {2*h - edge} {16*h})
vwc2 wc2 0 pulse(0 {vdd} {start - 16*h + 9*h} {edge} {edge} {2*h - edge} {16*h})
bphi1 phi1 0 v = max(v(pre), max(v(ea), v(oa)))
bphi1e phi1e 0 v = max(v(pre), max(v(eae), v(oae)))
bphi1d phi1d 0 v = max(v(pre), max(v(eb), v(ob)))
bphi1de phi1de 0 v = max(v(pre), max(v(ebe), v(obe)))
bphi2 phi2 0 v = max(v(et), v(ot))
bcm1 cm1 0 v = max(v(fresh), max(v(wc1), v(wc2)))
bcm2 cm2 0 v = max(v(fresh), max(v(phi2), min(v(wt), v(rt))))
