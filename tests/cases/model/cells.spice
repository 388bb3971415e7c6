* cells for the model's tests, written by hand in the layout of signoff's cells.spice
.subckt ota VDDA VSS inp inn outp outn vcm vbn vbp vbnc vbpc en cm1 cm2
X0 foldn inp tail tail sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X1 tail inn foldp tail sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X2 foldp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2
X3 VDDA vbp foldn VDDA sky130_fd_pr__pfet_01v8 w=4 l=2
X4 sinkp ctl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
X5 VSS ctl sinkn VSS sky130_fd_pr__nfet_01v8 w=2 l=2
X6 tail ctl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
X7 outp vbpc foldp VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5
X8 outp ctl sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 VSS outp 7.1e-14
.ends ota

.subckt intcap VSS la_ap la_an la_bp la_bn ra_ap ra_an ra_bp ra_bn inp inn outp outn
XCap1 ra_ap la_ap sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCap2 ra_ap la_ap sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCbp1 ra_bp la_bp sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCbp2 la_bp ra_bp sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCan1 ra_an la_an sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=2
XCbn1 ra_bn la_bn sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCbn2 ra_bn la_bn sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCfp1 inn outp sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCfp2 inn outp sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCfp3 inn outp sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCfp4 inn outp sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCfp5 inn outp sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCfp6 inn outp sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCfn1 inp outn sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCfn2 inp outn sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCfn3 inp outn sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCfn4 inp outn sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCfn5 inp outn sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCfn6 inp outn sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
XCd1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
Cw1 VSS inn 3.66e-14
.ends intcap

.subckt lpf VDDA VSS tap_a tap_b
XRa tap_a VDDA VSS sky130_fd_pr__res_high_po W=2.85 L=104 mult=1 m=1
XRb tap_b VDDA VSS sky130_fd_pr__res_high_po W=2.85 L=104 mult=1 m=1
XCa tap_a VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=5 m=5
XCb tap_b VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=5 m=5
.ends lpf

.subckt demod VDDA VSS pd_in g1 g2 vcg vbk tap_a tap_b en
XMk pd_in vbk VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=5 m=5
.ends demod
