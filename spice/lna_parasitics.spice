* LNA gate resistances and RF lines

* What the drawn core adds beyond its extracted capacitance. Each RF device is a cell of its own, and
* its gate resistance joins it to the gate line. Each line that carries a winding's or a tank's
* current is a resistor of the kit's wire model, with the drawn width and length in um, in series with
* its partial self-inductance, split where a MIM or the bias feed taps it. Lines that run parallel or
* in line are coupled by their partial mutual inductance where it reaches 2 pH. Coordinates are the
* core's, in um, for the n side; the p side is its mirror image about x = 0.

* Partial inductances in pH of straight bars and filaments, lengths in um (Grover, "Inductance
* Calculations", the chapters on straight conductors): lbar is a bar of length l, width w and
* thickness t; mpar are parallel filaments at distance d spanning a0..a1 and b0..b1 along their
* axis; mcol are filaments in line, of lengths l and m with a gap g.
.func lbar(l, w, t) {0.2*l*(ln(2*l/(w + t)) + 0.5)}
.func mfil(x, d) {x*asinh(x/d) - sqrt(x*x + d*d)}
.func mpar(a0, a1, b0, b1, d) {0.1*(mfil(b1 - a0, d) - mfil(b1 - a1, d) - mfil(b0 - a0, d) + mfil(b0 - a1, d))}
.func xlnx(x) {x > 0 ? x*ln(x) : 0}
.func mcol(l, m, g) {0.1*(xlnx(l + m + g) - xlnx(l + g) - xlnx(m + g) + xlnx(g))}

* outer nodes (the LNA's ports and the windings), the body's pins (_b) and the devices (_m)
.subckt lna_parasitics inp inn in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n
+ inp_b inn_b in1p_b in1n_b g1p_b g1n_b s1p_b s1n_b d1p_b d1n_b in2p_b in2n_b g2p_b g2n_b s2p_b s2n_b d2p_b d2n_b
+ g1p_m g1n_m s1p_m s1n_m d1p_m d1n_m g2p_m g2n_m s2p_m s2n_m

* Self-inductances of the segments in pH, metal3 and metal4 0.845 um thick, metal5 1.26 um
.param lin = {lbar(3.7, 3, 0.845)}
.param lin1 = {lbar(1.8, 2, 0.845)}
.param lg1a = {lbar(22, 2, 0.845)}
.param lg1b = {lbar(18, 2, 0.845)}
.param ls1a = {lbar(22, 3, 0.845)}
.param ls1b = {lbar(17.6, 3, 0.845)}
.param ld1a = {lbar(22, 4, 1.26)}
.param ld1b = {lbar(18.3, 4, 1.26)}
.param lin2a = {lbar(40, 4, 1.26)}
.param lin2b = {lbar(151, 4, 1.26)}
.param lg2a = {lbar(18.5, 8, 1.26)}
.param lg2b = {lbar(50.83, 2, 0.845)}
.param ls2a = {lbar(25.5, 8, 1.26)}
.param ls2b = {lbar(15.3, 1, 0.845)}
.param ld2 = {lbar(48.075, 3, 0.845)}

* p side

* input pin to the DC block's bottom plate: metal3 3 um wide, x = -105.2, y = 0 to 3.7
rinp inp inp_r sky130_fd_pr__res_generic_m3 w=3 l=3.7
linp inp_r inp_b {1e-12*lin}

* DC block's top-plate bridge to the input winding: metal4 2 um wide, x = -74.09, y = 0 to 1.8
rin1p in1p in1p_r sky130_fd_pr__res_generic_m4 w=2 l=1.8
lin1p in1p_r in1p_b {1e-12*lin1}

* stage-1 gate line: metal3 2 um wide at x = -6.2, pin to the gate-source MIM at y = 22, then to
* the middle of the device's two gate bars at y = 40
rg1ap g1p g1ap_r sky130_fd_pr__res_generic_m3 w=2 l=22
lg1ap g1ap_r g1p_b {1e-12*lg1a}
rg1bp g1p_b g1bp_r sky130_fd_pr__res_generic_m3 w=2 l=18
lg1bp g1bp_r g1bp_g {1e-12*lg1b}

* stage-1 gate resistance: 48 fingers of W = 1.5 and L = 0.15, each contacted at one end, so
* R = (Rpoly*W/(3*L) + Rcontact)/48, the poly as one bar of width 3*48*L and length W
xrg1p g1bp_g g1p_c sky130_fd_pr__res_generic_po w=21.6 l=1.5
rgc1p g1p_c g1p_m mrcp1 m=48

* stage-1 source line: metal4 3 um wide at x = -21.5, pin to the MIM bridge at y = 22, then to the
* device's source at y = 39.6
rs1ap s1p s1ap_r sky130_fd_pr__res_generic_m4 w=3 l=22
ls1ap s1ap_r s1p_b {1e-12*ls1a}
rs1bp s1p_b s1bp_r sky130_fd_pr__res_generic_m4 w=3 l=17.6
ls1bp s1bp_r s1p_m {1e-12*ls1b}

* stage-1 drain line: metal5 4 um wide at x = -36, pin to the drain-source MIM at y = 22, then to
* the device's drain at y = 40.3; the interstage MIM and the shunt join above the device and are
* taken at the MIM's tap
rd1ap d1p d1ap_r sky130_fd_pr__res_generic_m5 w=4 l=22
ld1ap d1ap_r d1p_b {1e-12*ld1a}
rd1bp d1p_b d1bp_r sky130_fd_pr__res_generic_m5 w=4 l=18.3
ld1bp d1bp_r d1p_m {1e-12*ld1b}

* interstage line: metal5 4 um wide from the interstage MIM at (-49, 50) up to y = 90, then out
* to the pin at x = -200
rin2ap in2p_b in2ap_r sky130_fd_pr__res_generic_m5 w=4 l=40
lin2ap in2ap_r in2p_k {1e-12*lin2a}
rin2bp in2p_k in2bp_r sky130_fd_pr__res_generic_m5 w=4 l=151
lin2bp in2bp_r in2p {1e-12*lin2b}

* stage-2 gate line: metal5 8 um wide at y = 252.85 from the pin at x = -200 to the bias feed at
* x = -181.5, then metal3 2 um wide up to the device's lower gate bar at y = 303.68
rg2ap g2p g2ap_r sky130_fd_pr__res_generic_m5 w=8 l=18.5
lg2ap g2ap_r g2p_b {1e-12*lg2a}
rg2bp g2p_b g2bp_r sky130_fd_pr__res_generic_m3 w=2 l=50.83
lg2bp g2bp_r g2bp_g {1e-12*lg2b}

* stage-2 gate resistance: 6 fingers of W = 2 and L = 0.15, each contacted at one end
xrg2p g2bp_g g2p_c sky130_fd_pr__res_generic_po w=2.7 l=2
rgc2p g2p_c g2p_m mrcp1 m=6

* stage-2 source line: metal5 8 um wide at y = 289.25 from the pin to the damping tap at x = -174.5,
* then metal3 1 um wide up to the device's source at y = 304.55
rs2ap s2p s2ap_r sky130_fd_pr__res_generic_m5 w=8 l=25.5
ls2ap s2ap_r s2p_b {1e-12*ls2a}
rs2bp s2p_b s2bp_r sky130_fd_pr__res_generic_m3 w=1 l=15.3
ls2bp s2bp_r s2p_m {1e-12*ls2b}

* stage-2 drain line: metal4 3 um wide at x = -165.75 from the pin at y = 360 down to the
* drain-source MIM's top plate at y = 311.925, which joins the device; the shunt and the output DC
* block tap it on the way and are taken at the device
rd2p d2p d2p_r sky130_fd_pr__res_generic_m4 w=3 l=48.075
ld2p d2p_r d2p_b {1e-12*ld2}

* n side

* input pin to the DC block's bottom plate: metal3 3 um wide, x = 105.2, y = 0 to 3.7
rinn inn inn_r sky130_fd_pr__res_generic_m3 w=3 l=3.7
linn inn_r inn_b {1e-12*lin}

* DC block's top-plate bridge to the input winding: metal4 2 um wide, x = 74.09, y = 0 to 1.8
rin1n in1n in1n_r sky130_fd_pr__res_generic_m4 w=2 l=1.8
lin1n in1n_r in1n_b {1e-12*lin1}

* stage-1 gate line: metal3 2 um wide at x = 6.2, pin to the gate-source MIM at y = 22, then to
* the middle of the device's two gate bars at y = 40
rg1an g1n g1an_r sky130_fd_pr__res_generic_m3 w=2 l=22
lg1an g1an_r g1n_b {1e-12*lg1a}
rg1bn g1n_b g1bn_r sky130_fd_pr__res_generic_m3 w=2 l=18
lg1bn g1bn_r g1bn_g {1e-12*lg1b}

* stage-1 gate resistance: 48 fingers of W = 1.5 and L = 0.15, each contacted at one end, so
* R = (Rpoly*W/(3*L) + Rcontact)/48, the poly as one bar of width 3*48*L and length W
xrg1n g1bn_g g1n_c sky130_fd_pr__res_generic_po w=21.6 l=1.5
rgc1n g1n_c g1n_m mrcp1 m=48

* stage-1 source line: metal4 3 um wide at x = 21.5, pin to the MIM bridge at y = 22, then to the
* device's source at y = 39.6
rs1an s1n s1an_r sky130_fd_pr__res_generic_m4 w=3 l=22
ls1an s1an_r s1n_b {1e-12*ls1a}
rs1bn s1n_b s1bn_r sky130_fd_pr__res_generic_m4 w=3 l=17.6
ls1bn s1bn_r s1n_m {1e-12*ls1b}

* stage-1 drain line: metal5 4 um wide at x = 36, pin to the drain-source MIM at y = 22, then to
* the device's drain at y = 40.3; the interstage MIM and the shunt join above the device and are
* taken at the MIM's tap
rd1an d1n d1an_r sky130_fd_pr__res_generic_m5 w=4 l=22
ld1an d1an_r d1n_b {1e-12*ld1a}
rd1bn d1n_b d1bn_r sky130_fd_pr__res_generic_m5 w=4 l=18.3
ld1bn d1bn_r d1n_m {1e-12*ld1b}

* interstage line: metal5 4 um wide from the interstage MIM at (49, 50) up to y = 90, then out
* to the pin at x = 200
rin2an in2n_b in2an_r sky130_fd_pr__res_generic_m5 w=4 l=40
lin2an in2an_r in2n_k {1e-12*lin2a}
rin2bn in2n_k in2bn_r sky130_fd_pr__res_generic_m5 w=4 l=151
lin2bn in2bn_r in2n {1e-12*lin2b}

* stage-2 gate line: metal5 8 um wide at y = 252.85 from the pin at x = 200 to the bias feed at
* x = 181.5, then metal3 2 um wide up to the device's lower gate bar at y = 303.68
rg2an g2n g2an_r sky130_fd_pr__res_generic_m5 w=8 l=18.5
lg2an g2an_r g2n_b {1e-12*lg2a}
rg2bn g2n_b g2bn_r sky130_fd_pr__res_generic_m3 w=2 l=50.83
lg2bn g2bn_r g2bn_g {1e-12*lg2b}

* stage-2 gate resistance: 6 fingers of W = 2 and L = 0.15, each contacted at one end
xrg2n g2bn_g g2n_c sky130_fd_pr__res_generic_po w=2.7 l=2
rgc2n g2n_c g2n_m mrcp1 m=6

* stage-2 source line: metal5 8 um wide at y = 289.25 from the pin to the damping tap at x = 174.5,
* then metal3 1 um wide up to the device's source at y = 304.55
rs2an s2n s2an_r sky130_fd_pr__res_generic_m5 w=8 l=25.5
ls2an s2an_r s2n_b {1e-12*ls2a}
rs2bn s2n_b s2bn_r sky130_fd_pr__res_generic_m3 w=1 l=15.3
ls2bn s2bn_r s2n_m {1e-12*ls2b}

* stage-2 drain line: metal4 3 um wide at x = 165.75 from the pin at y = 360 down to the
* drain-source MIM's top plate at y = 311.925, which joins the device; the shunt and the output DC
* block tap it on the way and are taken at the device
rd2n d2n d2n_r sky130_fd_pr__res_generic_m4 w=3 l=48.075
ld2n d2n_r d2n_b {1e-12*ld2}

* Mutual inductances of parallel and in-line segments, 2 pH and more; a negative sign where the
* segments, each taken from its first node to its second, run in opposite directions
kg1ap_g1bp lg1ap lg1bp {mcol(22, 18, 0)/sqrt(lg1a*lg1b)}
kg1ap_s1ap lg1ap ls1ap {mpar(0, 22, 0, 22, 15.3)/sqrt(lg1a*ls1a)}
kg1ap_g1an lg1ap lg1an {mpar(0, 22, 0, 22, 12.4)/sqrt(lg1a*lg1a)}
kg1bp_g1bn lg1bp lg1bn {mpar(22, 40, 22, 40, 12.4)/sqrt(lg1b*lg1b)}
ks1ap_s1bp ls1ap ls1bp {mcol(22, 17.6, 0)/sqrt(ls1a*ls1b)}
ks1ap_d1ap ls1ap ld1ap {mpar(0, 22, 0, 22, 14.5)/sqrt(ls1a*ld1a)}
ks1bp_d1bp ls1bp ld1bp {mpar(22, 39.6, 22, 40.3, 14.5)/sqrt(ls1b*ld1b)}
kd1ap_d1bp ld1ap ld1bp {mcol(22, 18.3, 0)/sqrt(ld1a*ld1b)}
kin2bp_in2bn lin2bp lin2bn {-mcol(151, 151, 98)/sqrt(lin2b*lin2b)}
kg2bp_s2bp lg2bp ls2bp {mpar(252.85, 303.68, 289.25, 304.55, 7)/sqrt(lg2b*ls2b)}
kg2bp_d2p lg2bp ld2p {-mpar(252.85, 303.68, 311.925, 360, 15.75)/sqrt(lg2b*ld2)}
ks2bp_d2p ls2bp ld2p {-mpar(289.25, 304.55, 311.925, 360, 8.75)/sqrt(ls2b*ld2)}
kg1an_g1bn lg1an lg1bn {mcol(22, 18, 0)/sqrt(lg1a*lg1b)}
kg1an_s1an lg1an ls1an {mpar(0, 22, 0, 22, 15.3)/sqrt(lg1a*ls1a)}
ks1an_s1bn ls1an ls1bn {mcol(22, 17.6, 0)/sqrt(ls1a*ls1b)}
ks1an_d1an ls1an ld1an {mpar(0, 22, 0, 22, 14.5)/sqrt(ls1a*ld1a)}
ks1bn_d1bn ls1bn ld1bn {mpar(22, 39.6, 22, 40.3, 14.5)/sqrt(ls1b*ld1b)}
kd1an_d1bn ld1an ld1bn {mcol(22, 18.3, 0)/sqrt(ld1a*ld1b)}
kg2bn_s2bn lg2bn ls2bn {mpar(252.85, 303.68, 289.25, 304.55, 7)/sqrt(lg2b*ls2b)}
kg2bn_d2n lg2bn ld2n {-mpar(252.85, 303.68, 311.925, 360, 15.75)/sqrt(lg2b*ld2)}
ks2bn_d2n ls2bn ld2n {-mpar(289.25, 304.55, 311.925, 360, 8.75)/sqrt(ls2b*ld2)}
.ends lna_parasitics
