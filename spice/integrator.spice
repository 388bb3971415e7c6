* switched-capacitor integrator: ota, intsw and intcap

.subckt integrator VDDA VSS tap_a tap_b vop von vcm vbn vbp vbnc vbpc en phi1 phi1e phi1d phi1de phi2 rt cm1 cm2
xsw VDDA VSS tap_a tap_b vcm inp inn vop von la_ap la_an la_bp la_bn ra_ap ra_an ra_bp ra_bn
+ phi1 phi1e phi1d phi1de phi2 rt intsw
xcap VSS la_ap la_an la_bp la_bn ra_ap ra_an ra_bp ra_bn inp inn vop von intcap
xota VDDA VSS inp inn vop von vcm vbn vbp vbnc vbpc en cm1 cm2 ota

* The three cells are drawn. intsw's and intcap's extracted netlists carry their own wiring; the
* channel's configuration simulates the ota's schematic (signoff/pending). The short runs between
* the cells at this level are not drawn and carry no load here.
.ends
