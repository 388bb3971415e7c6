v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VSS}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=la_ap}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=la_an}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=la_bp}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=la_bn}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=ra_ap}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=ra_an}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=ra_bp}
C {iopin.sym} -600 -60 0 0 {name=p9 lab=ra_bn}
C {iopin.sym} -600 -30 0 0 {name=p10 lab=inp}
C {iopin.sym} -600 0 0 0 {name=p11 lab=inn}
C {iopin.sym} -600 30 0 0 {name=p12 lab=outp}
C {iopin.sym} -600 60 0 0 {name=p13 lab=outn}
T {unit: 13 x 13 um, 0.35 pF. Cs is two units and Cf six, so (Cs_a + Cs_b)/Cf = 0.67. Each unit is its own instance, so mismatch is drawn per unit} -600 -420 0 0 0.25 0.25 {}
T {top plates (c0) face the summing nodes, bottom plates the driven side} -600 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cap1 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ra_ap}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=la_ap}
T {Cs_a, side p} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=Cap2 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=ra_ap}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=la_ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=Cbp1 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=ra_bp}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=la_bp}
T {Cs_b, side p} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=Cbp2 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=ra_bp}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=la_bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=Can1 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=ra_an}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=la_an}
T {Cs_a, side n} 420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Can2 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=ra_an}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=la_an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=Cbn1 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=ra_bn}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=la_bn}
T {Cs_b, side n} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=Cbn2 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l15 lab=ra_bn}
C {lab_pin.sym} 840 30 0 0 {name=l16 lab=la_bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=Cfp1 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 0 280 0 0 {name=l18 lab=outp}
T {Cf, side p} -60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 250 0 0 {name=Cfp2 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 120 280 0 0 {name=l20 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 250 0 0 {name=Cfp3 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 240 280 0 0 {name=l22 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 250 0 0 {name=Cfp4 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 220 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 360 280 0 0 {name=l24 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 250 0 0 {name=Cfp5 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 220 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 480 280 0 0 {name=l26 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=Cfp6 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 600 280 0 0 {name=l28 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 250 0 0 {name=Cfn1 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 720 280 0 0 {name=l30 lab=outn}
T {Cf, side n} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 250 0 0 {name=Cfn2 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 220 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 840 280 0 0 {name=l32 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 250 0 0 {name=Cfn3 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 220 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 960 280 0 0 {name=l34 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 250 0 0 {name=Cfn4 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 220 0 0 {name=l35 lab=inp}
C {lab_pin.sym} 1080 280 0 0 {name=l36 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=Cfn5 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 1200 280 0 0 {name=l38 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 250 0 0 {name=Cfn6 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 1320 280 0 0 {name=l40 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=Cd1 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 0 530 0 0 {name=l42 lab=VSS}
T {the 28 dummies of the ring, shorted to VSS} -60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 500 0 0 {name=Cd2 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 120 530 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 500 0 0 {name=Cd3 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 470 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 240 530 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 500 0 0 {name=Cd4 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 470 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 360 530 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 500 0 0 {name=Cd5 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 470 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 480 530 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=Cd6 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 600 530 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 500 0 0 {name=Cd7 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 720 530 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 500 0 0 {name=Cd8 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 470 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 840 530 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 500 0 0 {name=Cd9 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 470 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 960 530 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 500 0 0 {name=Cd10 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 470 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1080 530 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=Cd11 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1200 530 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 500 0 0 {name=Cd12 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 530 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=Cd13 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 0 780 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 750 0 0 {name=Cd14 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 720 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 120 780 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 750 0 0 {name=Cd15 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 720 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 240 780 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 750 0 0 {name=Cd16 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 720 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 360 780 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 750 0 0 {name=Cd17 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 720 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 480 780 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 750 0 0 {name=Cd18 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 600 780 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 750 0 0 {name=Cd19 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 720 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 720 780 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 750 0 0 {name=Cd20 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 720 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 840 780 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 750 0 0 {name=Cd21 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 720 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 960 780 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 750 0 0 {name=Cd22 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 720 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1080 780 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 750 0 0 {name=Cd23 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1200 780 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 750 0 0 {name=Cd24 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 720 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1320 780 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=Cd25 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 0 1030 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1000 0 0 {name=Cd26 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 120 1030 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1000 0 0 {name=Cd27 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 970 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 240 1030 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1000 0 0 {name=Cd28 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 970 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 360 1030 0 0 {name=l96 lab=VSS}
