v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -800 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -540 0 0 {name=p3 lab=tap_a}
C {ipin.sym} -800 -510 0 0 {name=p4 lab=tap_b}
C {ipin.sym} -800 -480 0 0 {name=p5 lab=vcm}
C {iopin.sym} -800 -450 0 0 {name=p6 lab=inp}
C {iopin.sym} -800 -420 0 0 {name=p7 lab=inn}
C {iopin.sym} -800 -390 0 0 {name=p8 lab=outp}
C {iopin.sym} -800 -360 0 0 {name=p9 lab=outn}
C {iopin.sym} -800 -330 0 0 {name=p10 lab=la_ap}
C {iopin.sym} -800 -300 0 0 {name=p11 lab=la_an}
C {iopin.sym} -800 -270 0 0 {name=p12 lab=la_bp}
C {iopin.sym} -800 -240 0 0 {name=p13 lab=la_bn}
C {iopin.sym} -800 -210 0 0 {name=p14 lab=ra_ap}
C {iopin.sym} -800 -180 0 0 {name=p15 lab=ra_an}
C {iopin.sym} -800 -150 0 0 {name=p16 lab=ra_bp}
C {iopin.sym} -800 -120 0 0 {name=p17 lab=ra_bn}
C {ipin.sym} -800 -90 0 0 {name=p18 lab=phi1}
C {ipin.sym} -800 -60 0 0 {name=p19 lab=phi1e}
C {ipin.sym} -800 -30 0 0 {name=p20 lab=phi1d}
C {ipin.sym} -800 0 0 0 {name=p21 lab=phi1de}
C {ipin.sym} -800 30 0 0 {name=p22 lab=phi2}
C {ipin.sym} -800 60 0 0 {name=p23 lab=rt}
T {every switch is a transmission gate: the taps sit near VDDA and vcm near mid-supply} -800 -700 0 0 0.25 0.25 {}
T {phi1e and phi1de open the right plates first and set the sampling instants, so their drivers are identical} -800 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mphi1_1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=phi1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=phi1_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {local driver, small first stage} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mphi1_1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=phi1_b}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=phi1}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 0 0 0 {name=Mphi1_2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 130 0 0 0 {name=l10 lab=phi1_b}
C {lab_pin.sym} 170 30 0 1 {name=l11 lab=phi1_t}
C {lab_pin.sym} 170 0 0 1 {name=l12 lab=VDDA}
T {second stage drives up to six gates; its pmos is hvt because it alone stands across VDDA asleep, and it only turns switches on} 90 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=Mphi1_2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 120 0 1 {name=l13 lab=phi1_t}
C {lab_pin.sym} 130 150 0 0 {name=l14 lab=phi1_b}
C {lab_pin.sym} 170 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 170 150 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 0 0 0 {name=Mphi1e_1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 330 0 0 0 {name=l18 lab=phi1e}
C {lab_pin.sym} 370 30 0 1 {name=l19 lab=phi1e_b}
C {lab_pin.sym} 370 0 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 350 150 0 0 {name=Mphi1e_1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 120 0 1 {name=l21 lab=phi1e_b}
C {lab_pin.sym} 330 150 0 0 {name=l22 lab=phi1e}
C {lab_pin.sym} 370 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 370 150 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 0 0 0 {name=Mphi1e_2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=phi1e_b}
C {lab_pin.sym} 520 30 0 1 {name=l27 lab=phi1e_t}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=Mphi1e_2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l29 lab=phi1e_t}
C {lab_pin.sym} 480 150 0 0 {name=l30 lab=phi1e_b}
C {lab_pin.sym} 520 180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mphi1d_1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=phi1d}
C {lab_pin.sym} 720 30 0 1 {name=l35 lab=phi1d_b}
C {lab_pin.sym} 720 0 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=Mphi1d_1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l37 lab=phi1d_b}
C {lab_pin.sym} 680 150 0 0 {name=l38 lab=phi1d}
C {lab_pin.sym} 720 180 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 150 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 850 0 0 0 {name=Mphi1d_2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 870 -30 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 830 0 0 0 {name=l42 lab=phi1d_b}
C {lab_pin.sym} 870 30 0 1 {name=l43 lab=phi1d_t}
C {lab_pin.sym} 870 0 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 850 150 0 0 {name=Mphi1d_2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 120 0 1 {name=l45 lab=phi1d_t}
C {lab_pin.sym} 830 150 0 0 {name=l46 lab=phi1d_b}
C {lab_pin.sym} 870 180 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 870 150 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 0 0 0 {name=Mphi1de_1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 1030 0 0 0 {name=l50 lab=phi1de}
C {lab_pin.sym} 1070 30 0 1 {name=l51 lab=phi1de_b}
C {lab_pin.sym} 1070 0 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1050 150 0 0 {name=Mphi1de_1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 120 0 1 {name=l53 lab=phi1de_b}
C {lab_pin.sym} 1030 150 0 0 {name=l54 lab=phi1de}
C {lab_pin.sym} 1070 180 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1070 150 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=Mphi1de_2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=phi1de_b}
C {lab_pin.sym} 1220 30 0 1 {name=l59 lab=phi1de_t}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=Mphi1de_2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l61 lab=phi1de_t}
C {lab_pin.sym} 1180 150 0 0 {name=l62 lab=phi1de_b}
C {lab_pin.sym} 1220 180 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mphi2_1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=phi2}
C {lab_pin.sym} 1420 30 0 1 {name=l67 lab=phi2_b}
C {lab_pin.sym} 1420 0 0 1 {name=l68 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=Mphi2_1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l69 lab=phi2_b}
C {lab_pin.sym} 1380 150 0 0 {name=l70 lab=phi2}
C {lab_pin.sym} 1420 180 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 150 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1550 0 0 0 {name=Mphi2_2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 1530 0 0 0 {name=l74 lab=phi2_b}
C {lab_pin.sym} 1570 30 0 1 {name=l75 lab=phi2_t}
C {lab_pin.sym} 1570 0 0 1 {name=l76 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1550 150 0 0 {name=Mphi2_2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 120 0 1 {name=l77 lab=phi2_t}
C {lab_pin.sym} 1530 150 0 0 {name=l78 lab=phi2_b}
C {lab_pin.sym} 1570 180 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1570 150 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=Mrt_1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 1730 0 0 0 {name=l82 lab=rt}
C {lab_pin.sym} 1770 30 0 1 {name=l83 lab=rt_b}
C {lab_pin.sym} 1770 0 0 1 {name=l84 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1750 150 0 0 {name=Mrt_1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 120 0 1 {name=l85 lab=rt_b}
C {lab_pin.sym} 1730 150 0 0 {name=l86 lab=rt}
C {lab_pin.sym} 1770 180 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1770 150 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 0 0 0 {name=Mrt_2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1880 0 0 0 {name=l90 lab=rt_b}
C {lab_pin.sym} 1920 30 0 1 {name=l91 lab=rt_t}
C {lab_pin.sym} 1920 0 0 1 {name=l92 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=Mrt_2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 120 0 1 {name=l93 lab=rt_t}
C {lab_pin.sym} 1880 150 0 0 {name=l94 lab=rt_b}
C {lab_pin.sym} 1920 180 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1920 150 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSalpn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l97 lab=la_ap}
C {lab_pin.sym} -20 400 0 0 {name=l98 lab=phi1_t}
C {lab_pin.sym} 20 430 0 1 {name=l99 lab=tap_a}
C {lab_pin.sym} 20 400 0 1 {name=l100 lab=VSS}
T {left plate of Cs_a to the tap; at 1.27 V (ss_cold) the nmos has 0.35 V of drive, so the pmos (W=3) carries the path alone, 3.8 kOhm there against 6 at W=2} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 400 0 0 {name=MSalpp L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 370 0 1 {name=l101 lab=tap_a}
C {lab_pin.sym} 130 400 0 0 {name=l102 lab=phi1_b}
C {lab_pin.sym} 170 430 0 1 {name=l103 lab=la_ap}
C {lab_pin.sym} 170 400 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MSalnn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l105 lab=la_an}
C {lab_pin.sym} 380 400 0 0 {name=l106 lab=phi1_t}
C {lab_pin.sym} 420 430 0 1 {name=l107 lab=tap_b}
C {lab_pin.sym} 420 400 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 400 0 0 {name=MSalnp L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 370 0 1 {name=l109 lab=tap_b}
C {lab_pin.sym} 530 400 0 0 {name=l110 lab=phi1_b}
C {lab_pin.sym} 570 430 0 1 {name=l111 lab=la_an}
C {lab_pin.sym} 570 400 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MSblpn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l113 lab=la_bp}
C {lab_pin.sym} 780 400 0 0 {name=l114 lab=phi1d_t}
C {lab_pin.sym} 820 430 0 1 {name=l115 lab=tap_a}
C {lab_pin.sym} 820 400 0 1 {name=l116 lab=VSS}
T {left plate of Cs_b} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 400 0 0 {name=MSblpp L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 370 0 1 {name=l117 lab=tap_a}
C {lab_pin.sym} 930 400 0 0 {name=l118 lab=phi1d_b}
C {lab_pin.sym} 970 430 0 1 {name=l119 lab=la_bp}
C {lab_pin.sym} 970 400 0 1 {name=l120 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MSblnn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l121 lab=la_bn}
C {lab_pin.sym} 1180 400 0 0 {name=l122 lab=phi1d_t}
C {lab_pin.sym} 1220 430 0 1 {name=l123 lab=tap_b}
C {lab_pin.sym} 1220 400 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 400 0 0 {name=MSblnp L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 370 0 1 {name=l125 lab=tap_b}
C {lab_pin.sym} 1330 400 0 0 {name=l126 lab=phi1d_b}
C {lab_pin.sym} 1370 430 0 1 {name=l127 lab=la_bn}
C {lab_pin.sym} 1370 400 0 1 {name=l128 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 650 0 0 {name=MSarpn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l129 lab=ra_ap}
C {lab_pin.sym} -20 650 0 0 {name=l130 lab=phi1e_t}
C {lab_pin.sym} 20 680 0 1 {name=l131 lab=vcm}
C {lab_pin.sym} 20 650 0 1 {name=l132 lab=VSS}
T {right plate to vcm, opens first; vcm is mid-supply, where regular-threshold gates at 1.62 V and -40 C pass almost nothing (0.4 to 3 MOhm), so these are low-threshold (nmos L=0.15, pmos at its least L=0.35), W=2/4 so that a transfer at ss_cold keeps 0.93 of its tt step (ideal-phase probe)} -60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 650 0 0 {name=MSarpp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 620 0 1 {name=l133 lab=vcm}
C {lab_pin.sym} 130 650 0 0 {name=l134 lab=phi1e_b}
C {lab_pin.sym} 170 680 0 1 {name=l135 lab=ra_ap}
C {lab_pin.sym} 170 650 0 1 {name=l136 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 650 0 0 {name=MSarnn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=l137 lab=ra_an}
C {lab_pin.sym} 380 650 0 0 {name=l138 lab=phi1e_t}
C {lab_pin.sym} 420 680 0 1 {name=l139 lab=vcm}
C {lab_pin.sym} 420 650 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 650 0 0 {name=MSarnp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 620 0 1 {name=l141 lab=vcm}
C {lab_pin.sym} 530 650 0 0 {name=l142 lab=phi1e_b}
C {lab_pin.sym} 570 680 0 1 {name=l143 lab=ra_an}
C {lab_pin.sym} 570 650 0 1 {name=l144 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 650 0 0 {name=MSbrpn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=l145 lab=ra_bp}
C {lab_pin.sym} 780 650 0 0 {name=l146 lab=phi1de_t}
C {lab_pin.sym} 820 680 0 1 {name=l147 lab=vcm}
C {lab_pin.sym} 820 650 0 1 {name=l148 lab=VSS}
T {same for Cs_b} 740 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 650 0 0 {name=MSbrpp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 620 0 1 {name=l149 lab=vcm}
C {lab_pin.sym} 930 650 0 0 {name=l150 lab=phi1de_b}
C {lab_pin.sym} 970 680 0 1 {name=l151 lab=ra_bp}
C {lab_pin.sym} 970 650 0 1 {name=l152 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 650 0 0 {name=MSbrnn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 620 0 1 {name=l153 lab=ra_bn}
C {lab_pin.sym} 1180 650 0 0 {name=l154 lab=phi1de_t}
C {lab_pin.sym} 1220 680 0 1 {name=l155 lab=vcm}
C {lab_pin.sym} 1220 650 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 650 0 0 {name=MSbrnp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 620 0 1 {name=l157 lab=vcm}
C {lab_pin.sym} 1330 650 0 0 {name=l158 lab=phi1de_b}
C {lab_pin.sym} 1370 680 0 1 {name=l159 lab=ra_bn}
C {lab_pin.sym} 1370 650 0 1 {name=l160 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSashn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l161 lab=la_ap}
C {lab_pin.sym} -20 900 0 0 {name=l162 lab=phi2_t}
C {lab_pin.sym} 20 930 0 1 {name=l163 lab=la_an}
C {lab_pin.sym} 20 900 0 1 {name=l164 lab=VSS}
T {left plates shorted: only differential charge moves} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 900 0 0 {name=MSashp L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 870 0 1 {name=l165 lab=la_an}
C {lab_pin.sym} 130 900 0 0 {name=l166 lab=phi2_b}
C {lab_pin.sym} 170 930 0 1 {name=l167 lab=la_ap}
C {lab_pin.sym} 170 900 0 1 {name=l168 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MSbshn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l169 lab=la_bp}
C {lab_pin.sym} 380 900 0 0 {name=l170 lab=phi2_t}
C {lab_pin.sym} 420 930 0 1 {name=l171 lab=la_bn}
C {lab_pin.sym} 420 900 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 900 0 0 {name=MSbshp L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 870 0 1 {name=l173 lab=la_bn}
C {lab_pin.sym} 530 900 0 0 {name=l174 lab=phi2_b}
C {lab_pin.sym} 570 930 0 1 {name=l175 lab=la_bp}
C {lab_pin.sym} 570 900 0 1 {name=l176 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1150 0 0 {name=MSatpn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l177 lab=ra_ap}
C {lab_pin.sym} -20 1150 0 0 {name=l178 lab=phi2_t}
C {lab_pin.sym} 20 1180 0 1 {name=l179 lab=inn}
C {lab_pin.sym} 20 1150 0 1 {name=l180 lab=VSS}
T {right plates to the summing nodes, low-threshold for the same reason} -60 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 1150 0 0 {name=MSatpp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 1120 0 1 {name=l181 lab=inn}
C {lab_pin.sym} 130 1150 0 0 {name=l182 lab=phi2_b}
C {lab_pin.sym} 170 1180 0 1 {name=l183 lab=ra_ap}
C {lab_pin.sym} 170 1150 0 1 {name=l184 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1150 0 0 {name=MSatnn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1120 0 1 {name=l185 lab=ra_an}
C {lab_pin.sym} 380 1150 0 0 {name=l186 lab=phi2_t}
C {lab_pin.sym} 420 1180 0 1 {name=l187 lab=inp}
C {lab_pin.sym} 420 1150 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 1150 0 0 {name=MSatnp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 1120 0 1 {name=l189 lab=inp}
C {lab_pin.sym} 530 1150 0 0 {name=l190 lab=phi2_b}
C {lab_pin.sym} 570 1180 0 1 {name=l191 lab=ra_an}
C {lab_pin.sym} 570 1150 0 1 {name=l192 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1150 0 0 {name=MSbtpn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1120 0 1 {name=l193 lab=ra_bp}
C {lab_pin.sym} 780 1150 0 0 {name=l194 lab=phi2_t}
C {lab_pin.sym} 820 1180 0 1 {name=l195 lab=inn}
C {lab_pin.sym} 820 1150 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 1150 0 0 {name=MSbtpp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 1120 0 1 {name=l197 lab=inn}
C {lab_pin.sym} 930 1150 0 0 {name=l198 lab=phi2_b}
C {lab_pin.sym} 970 1180 0 1 {name=l199 lab=ra_bp}
C {lab_pin.sym} 970 1150 0 1 {name=l200 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1150 0 0 {name=MSbtnn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1120 0 1 {name=l201 lab=ra_bn}
C {lab_pin.sym} 1180 1150 0 0 {name=l202 lab=phi2_t}
C {lab_pin.sym} 1220 1180 0 1 {name=l203 lab=inp}
C {lab_pin.sym} 1220 1150 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 1150 0 0 {name=MSbtnp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 1120 0 1 {name=l205 lab=inp}
C {lab_pin.sym} 1330 1150 0 0 {name=l206 lab=phi2_b}
C {lab_pin.sym} 1370 1180 0 1 {name=l207 lab=ra_bn}
C {lab_pin.sym} 1370 1150 0 1 {name=l208 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MSrt1pn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l300 lab=inn}
C {lab_pin.sym} -20 1400 0 0 {name=l301 lab=rt_t}
C {lab_pin.sym} 20 1430 0 1 {name=l302 lab=rmp}
C {lab_pin.sym} 20 1400 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 1400 0 0 {name=MSrt1pp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 1370 0 1 {name=l304 lab=rmp}
C {lab_pin.sym} 130 1400 0 0 {name=l305 lab=rt_b}
C {lab_pin.sym} 170 1430 0 1 {name=l306 lab=inn}
C {lab_pin.sym} 170 1400 0 1 {name=l307 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=MSrt2pn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l308 lab=rmp}
C {lab_pin.sym} 380 1400 0 0 {name=l309 lab=rt_t}
C {lab_pin.sym} 420 1430 0 1 {name=l310 lab=outp}
C {lab_pin.sym} 420 1400 0 1 {name=l311 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 1400 0 0 {name=MSrt2pp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 1370 0 1 {name=l312 lab=outp}
C {lab_pin.sym} 530 1400 0 0 {name=l313 lab=rt_b}
C {lab_pin.sym} 570 1430 0 1 {name=l314 lab=rmp}
C {lab_pin.sym} 570 1400 0 1 {name=l315 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1650 0 0 {name=MSrt3pn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1620 0 1 {name=l316 lab=rmp}
C {lab_pin.sym} -20 1650 0 0 {name=l317 lab=rt_b}
C {lab_pin.sym} 20 1680 0 1 {name=l318 lab=vcm}
C {lab_pin.sym} 20 1650 0 1 {name=l319 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 1650 0 0 {name=MSrt3pp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 1620 0 1 {name=l320 lab=vcm}
C {lab_pin.sym} 130 1650 0 0 {name=l321 lab=rt_t}
C {lab_pin.sym} 170 1680 0 1 {name=l322 lab=rmp}
C {lab_pin.sym} 170 1650 0 1 {name=l323 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1400 0 0 {name=MSrt1nn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l324 lab=inp}
C {lab_pin.sym} 780 1400 0 0 {name=l325 lab=rt_t}
C {lab_pin.sym} 820 1430 0 1 {name=l326 lab=rmn}
C {lab_pin.sym} 820 1400 0 1 {name=l327 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 1400 0 0 {name=MSrt1np L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 1370 0 1 {name=l328 lab=rmn}
C {lab_pin.sym} 930 1400 0 0 {name=l329 lab=rt_b}
C {lab_pin.sym} 970 1430 0 1 {name=l330 lab=inp}
C {lab_pin.sym} 970 1400 0 1 {name=l331 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1400 0 0 {name=MSrt2nn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l332 lab=rmn}
C {lab_pin.sym} 1180 1400 0 0 {name=l333 lab=rt_t}
C {lab_pin.sym} 1220 1430 0 1 {name=l334 lab=outn}
C {lab_pin.sym} 1220 1400 0 1 {name=l335 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 1400 0 0 {name=MSrt2np L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 1370 0 1 {name=l336 lab=outn}
C {lab_pin.sym} 1330 1400 0 0 {name=l337 lab=rt_b}
C {lab_pin.sym} 1370 1430 0 1 {name=l338 lab=rmn}
C {lab_pin.sym} 1370 1400 0 1 {name=l339 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1650 0 0 {name=MSrt3nn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1620 0 1 {name=l340 lab=rmn}
C {lab_pin.sym} 780 1650 0 0 {name=l341 lab=rt_b}
C {lab_pin.sym} 820 1680 0 1 {name=l342 lab=vcm}
C {lab_pin.sym} 820 1650 0 1 {name=l343 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 1650 0 0 {name=MSrt3np L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 1620 0 1 {name=l344 lab=vcm}
C {lab_pin.sym} 930 1650 0 0 {name=l345 lab=rt_t}
C {lab_pin.sym} 970 1680 0 1 {name=l346 lab=rmn}
C {lab_pin.sym} 970 1650 0 1 {name=l347 lab=VDDA}
T {reset shorts Cf through two low-threshold gates in series (W=2/4, 15 kOhm in all at ss_cold against 2 pF and a 350 ns reset); mid-supply needs low threshold as above} -60 1450 0 0 0.2 0.2 {}
T {while the output is held the middle node sits at vcm, so the gate at the summing node has almost no voltage across it and leaks nothing into Cf; the gate at the output leaks into vcm} -60 1480 0 0 0.2 0.2 {}
T {middle node to vcm while reset is open, half size: it carries only the leakage of the outer gate} -60 1700 0 0 0.2 0.2 {}
