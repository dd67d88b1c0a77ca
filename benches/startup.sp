* LNA start-up: vdd ramp, enable after vdd, enable toggled

.include ../spice/lna.spice

* one copy of the LNA for each sequence; the third starts on, at the operating point that the others must reach
.param tramp = 10u
.param tfast = 1u
.param ten2 = 3u
.param toff3 = 0.5u
.param ton3 = 6.5u
.param tedge = 2n

* Each copy returns vss and vss1 through the supply fixture's ground bonds, 0.5 nH and 0.1 ohm each,
* and the monitor copies below read the core's nets against the copy's own vss.

* sequence 1: slow vdd ramp, enable tied to vdd
vsup1 supply1 0 pwl(0 0 {tramp} {vdd})
rsup1 supply1 bond1 0.1
lsup1 bond1 vdd1 1n
ren1 vdd1 en1 1k
xlna1 inp1 inn1 outp1 outn1 en1 lvss1 vdd1 lvss1 lvss1_1 lna
lgnd1 lvss1 gnd1 0.5n
rgnd1 gnd1 0 0.1
lgnd1_1 lvss1_1 gnd1_1 0.5n
rgnd1_1 gnd1_1 0 0.1

* sequence 2: vdd up first, enable rises later
vsup2 supply2 0 pwl(0 0 {tfast} {vdd})
rsup2 supply2 bond2 0.1
lsup2 bond2 vdd2 1n
ven2 enable2 0 pwl(0 0 {ten2} 0 {ten2 + tedge} {vdd})
ren2 enable2 en2 1k
xlna2 inp2 inn2 outp2 outn2 en2 lvss2 vdd2 lvss2 lvss1_2 lna
lgnd2 lvss2 gnd2 0.5n
rgnd2 gnd2 0 0.1
lgnd1_2 lvss1_2 gnd1_2 0.5n
rgnd1_2 gnd1_2 0 0.1

* sequence 3: on from the operating point, enable low and high again, with lg held high so that
* the disabled current is read in the low-gain mode
vsup3 supply3 0 {vdd}
rsup3 supply3 bond3 0.1
lsup3 bond3 vdd3 1n
ven3 enable3 0 pwl(0 {vdd} {toff3} {vdd} {toff3 + tedge} 0 {ton3} 0 {ton3 + tedge} {vdd})
ren3 enable3 en3 1k
lgnd3 lvss3 gnd3 0.5n
rgnd3 gnd3 0 0.1
lgnd1_3 lvss1_3 gnd1_3 0.5n
rgnd1_3 gnd1_3 0 0.1
* The third copy is the body, the devices, the lines and the windings placed here, not the lna
* subcircuit, so that its inner nets keep one name whether the body is the schematic or the
* extracted layout.
xcore3 inp3_b inn3_b in1p3_b in1n3_b g1p3_b g1n3_b s1p3_b s1n3_b d1p3_b d1n3_b in2p3_b in2n3_b g2p3_b g2n3_b s2p3_b s2n3_b d2p3_b d2n3_b
+ outp3 outn3 en3 vdd3 vdd3 rail3 lvss3 lna_body
xrf1p3 g1p3_m d1p3_m s1p3_m lvss3 lna_rf1
xrf1n3 g1n3_m d1n3_m s1n3_m lvss3 lna_rf1
xrf2p3 g2p3_m d2p3_b s2p3_m lvss3 lna_rf2
xrf2n3 g2n3_m d2n3_b s2n3_m lvss3 lna_rf2
xlines3 inp3 inn3 in1p3 in1n3 g1p3 g1n3 s1p3 s1n3 d1p3 d1n3 in2p3 in2n3 g2p3 g2n3 s2p3 s2n3 d2p3 d2n3
+ inp3_b inn3_b in1p3_b in1n3_b g1p3_b g1n3_b s1p3_b s1n3_b d1p3_b d1n3_b in2p3_b in2n3_b g2p3_b g2n3_b s2p3_b s2n3_b d2p3_b d2n3_b
+ g1p3_m g1n3_m s1p3_m s1n3_m d1p3_m d1n3_m g2p3_m g2n3_m s2p3_m s2n3_m lna_parasitics
xwindings3 in1p3 in1n3 g1p3 g1n3 s1p3 s1n3 d1p3 d1n3 in2p3 in2n3 g2p3 g2n3 s2p3 s2n3 d2p3 d2n3 rail3 lvss3 lvss1_3 lna_windings

* inputs from 50 ohm, outputs into the mixer's 100 ohm to vss
rin1p inp1 0 50
rin1n inn1 0 50
rin2p inp2 0 50
rin2n inn2 0 50
rin3p inp3 0 50
rin3n inn3 0 50
rout1p outp1 lvss1 100
rout1n outn1 lvss1 100
rout2p outp2 lvss2 100
rout2n outn2 lvss2 100
rout3p outp3 lvss3 100
rout3n outn3 lvss3 100

* Monitor copies of the bias devices
* Read each bias device through a copy whose terminals follow the core's nets through unity
* controlled sources, because an extracted core keeps its nets but renumbers its devices. The
* copy loads nothing, and its [vds], [vdsat] and [id] are those of the device in the core.

* nets of the copy that starts on
eon_vdd on_vdd 0 vdd3 lvss3 1
eon_rail on_rail 0 rail3 lvss3 1
eon_nbias on_nbias 0 xcore3.nbias lvss3 1
eon_iref1 on_iref1 0 xcore3.iref1 lvss3 1
eon_iref2 on_iref2 0 xcore3.iref2 lvss3 1
eon_ix on_ix 0 xcore3.ix lvss3 1
eon_bias1 on_bias1 0 xcore3.bias1 lvss3 1
eon_bias2 on_bias2 0 xcore3.bias2 lvss3 1
eon_pgate on_pgate 0 xcore3.xreference.pgate lvss3 1
eon_cascode on_cascode 0 xcore3.xreference.cascode lvss3 1
eon_degen on_degen 0 xcore3.xreference.degen lvss3 1
eon_sink1 on_sink1 0 xcore3.xreference.sink1 lvss3 1
eon_sink2 on_sink2 0 xcore3.xreference.sink2 lvss3 1
eon_tap on_tap 0 xcore3.xbias.tap lvss3 1
eon_z1 on_z1 0 xcore3.xbias.z1 lvss3 1
eon_z2 on_z2 0 xcore3.xbias.z2 lvss3 1
eon_p1 on_p1 0 xcore3.xbias.p1 lvss3 1
eon_p2 on_p2 0 xcore3.xbias.p2 lvss3 1

* devices of the copy that starts on
xon_reference_m2 on_cascode on_nbias on_degen 0 sky130_fd_pr__nfet_01v8 L=1 W=320 nf=64 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_reference_m3 on_pgate on_nbias on_cascode 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_reference_m4 on_nbias on_pgate on_vdd on_vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_reference_m6 on_iref1 on_pgate on_vdd on_vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=920 nf=184 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_reference_m7 on_iref2 on_pgate on_vdd on_vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=950 nf=190 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_reference_m8 on_ix on_pgate on_vdd on_vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_reference_m9 on_bias1 on_pgate on_vdd on_vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_reference_m10 on_bias2 on_pgate on_vdd on_vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_reference_m19 on_iref1 on_nbias on_sink1 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_reference_m20 on_iref2 on_nbias on_sink2 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_bias_m2 on_tap on_nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=165 nf=33 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_bias_m4 on_vdd on_ix on_rail 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=100 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_bias_m11 on_iref1 on_bias1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_bias_m12 on_z1 on_p1 on_iref1 on_iref1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_bias_m14 on_p1 on_nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_bias_m15 on_z1 on_nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_bias_m17 0 on_z1 on_bias1 on_bias1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_bias_m21 on_iref2 on_bias2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_bias_m22 on_z2 on_p2 on_iref2 on_iref2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_bias_m24 on_p2 on_nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_bias_m25 on_z2 on_nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xon_bias_m27 0 on_z2 on_bias2 on_bias2 sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* replica nets and devices of the first two sequences; the third reads the monitor copies above
eseq1_iref1 seq1_iref1 0 xlna1.xdie.xcore.iref1 lvss1 1
eseq1_bias1 seq1_bias1 0 xlna1.xdie.xcore.bias1 lvss1 1
eseq1_iref2 seq1_iref2 0 xlna1.xdie.xcore.iref2 lvss1 1
eseq1_bias2 seq1_bias2 0 xlna1.xdie.xcore.bias2 lvss1 1
eseq2_iref1 seq2_iref1 0 xlna2.xdie.xcore.iref1 lvss2 1
eseq2_bias1 seq2_bias1 0 xlna2.xdie.xcore.bias1 lvss2 1
eseq2_iref2 seq2_iref2 0 xlna2.xdie.xcore.iref2 lvss2 1
eseq2_bias2 seq2_bias2 0 xlna2.xdie.xcore.bias2 lvss2 1
xseq1_bias_m11 seq1_iref1 seq1_bias1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xseq1_bias_m21 seq1_iref2 seq1_bias2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xseq2_bias_m11 seq2_iref1 seq2_bias1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xseq2_bias_m21 seq2_iref2 seq2_bias2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
* fail on a missing operating point rather than take the transient fallback
optran 1 1 1 0 0 0
op
let idd_op_ma = -i(vsup3) * 1000
print idd_op_ma

* headroom of the bias devices
let margin_reference_m2 = abs(@m.xon_reference_m2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xon_reference_m2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_reference_m3 = abs(@m.xon_reference_m3.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xon_reference_m3.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let margin_reference_m4 = abs(@m.xon_reference_m4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xon_reference_m4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m6 = abs(@m.xon_reference_m6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xon_reference_m6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m7 = abs(@m.xon_reference_m7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xon_reference_m7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m8 = abs(@m.xon_reference_m8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xon_reference_m8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m9 = abs(@m.xon_reference_m9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xon_reference_m9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m10 = abs(@m.xon_reference_m10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xon_reference_m10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m19 = abs(@m.xon_reference_m19.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xon_reference_m19.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let margin_reference_m20 = abs(@m.xon_reference_m20.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xon_reference_m20.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let margin_bias_m2 = abs(@m.xon_bias_m2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xon_bias_m2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m4 = abs(@m.xon_bias_m4.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xon_bias_m4.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let margin_bias_m11 = abs(@m.xon_bias_m11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xon_bias_m11.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m12 = abs(@m.xon_bias_m12.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xon_bias_m12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bias_m14 = abs(@m.xon_bias_m14.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xon_bias_m14.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m15 = abs(@m.xon_bias_m15.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xon_bias_m15.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m17 = abs(@m.xon_bias_m17.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xon_bias_m17.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bias_m21 = abs(@m.xon_bias_m21.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xon_bias_m21.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m22 = abs(@m.xon_bias_m22.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xon_bias_m22.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bias_m24 = abs(@m.xon_bias_m24.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xon_bias_m24.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m25 = abs(@m.xon_bias_m25.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xon_bias_m25.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m27 = abs(@m.xon_bias_m27.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xon_bias_m27.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print margin_reference_m2
print margin_reference_m3
print margin_reference_m4
print margin_reference_m6
print margin_reference_m7
print margin_reference_m8
print margin_reference_m9
print margin_reference_m10
print margin_reference_m19
print margin_reference_m20
print margin_bias_m2
print margin_bias_m4
print margin_bias_m11
print margin_bias_m12
print margin_bias_m14
print margin_bias_m15
print margin_bias_m17
print margin_bias_m21
print margin_bias_m22
print margin_bias_m24
print margin_bias_m25
print margin_bias_m27

* Keep the solver's own time points, which are fine where the bond wire rings against the decoupling
* (about 0.8 GHz) after each edge. Interpolating onto a 2 ns grid would alias that ring. A maximum step
* of 0.1 ns moves the settle times by less than 2 ns, at 17 times the CPU time. The record ends 6.5 us
* after the ramp of sequence 1 and 10 us after the last enable edge, each more than three times the
* slowest settling met (1.7 us at ss_hot), and the final current is also held to the operating point.
* Sequence 3 stays off for 6 us, so that its disabled current is read after the bias has discharged.
tran 2n 16.5u 0 2n
let idd1 = -i(vsup1)
let idd2 = -i(vsup2)
let idd3 = -i(vsup3)
let vdd_final = v(supply3)
let vdd1 = v(vdd1)
let vdd2 = v(vdd2)
let vdd3 = v(vdd3)
let en1 = v(en1)
let en2 = v(en2)
let en3 = v(en3)

* drain current of each side of each stage, read at its tank coil
let id1p_1 = -i(v.xlna1.xwindings.xl1p.v1)
let id1n_1 = -i(v.xlna1.xwindings.xl1n.v1)
let id2p_1 = -i(v.xlna1.xwindings.xl2p.v1)
let id2n_1 = -i(v.xlna1.xwindings.xl2n.v1)
let id1p_2 = -i(v.xlna2.xwindings.xl1p.v1)
let id1n_2 = -i(v.xlna2.xwindings.xl1n.v1)
let id2p_2 = -i(v.xlna2.xwindings.xl2p.v1)
let id2n_2 = -i(v.xlna2.xwindings.xl2n.v1)
let id1p_3 = -i(v.xwindings3.xl1p.v1)
let id1n_3 = -i(v.xwindings3.xl1n.v1)
let id2p_3 = -i(v.xwindings3.xl2p.v1)
let id2n_3 = -i(v.xwindings3.xl2n.v1)

* replica drain currents at the end of each sequence
* The stage-1 replica is six fingers, each extracted as a device of its own, so its copy is one
* such finger and carries a sixth of the current.
let replica1_1 = 6 * @m.xseq1_bias_m11.msky130_fd_pr__nfet_01v8[id]
let replica1_2 = 6 * @m.xseq2_bias_m11.msky130_fd_pr__nfet_01v8[id]
let replica1_3 = 6 * @m.xon_bias_m11.msky130_fd_pr__nfet_01v8[id]
let replica2_1 = @m.xseq1_bias_m21.msky130_fd_pr__nfet_01v8[id]
let replica2_2 = @m.xseq2_bias_m21.msky130_fd_pr__nfet_01v8[id]
let replica2_3 = @m.xon_bias_m21.msky130_fd_pr__nfet_01v8[id]
print replica1_1 replica1_2 replica1_3 replica2_1 replica2_2 replica2_3
set wr_singlescale
set wr_vecnames
wrdata startup.txt idd1 idd2 idd3 vdd_final vdd1 vdd2 vdd3 en1 en2 en3 id1p_1 id1n_1 id2p_1 id2n_1 id1p_2 id1n_2 id2p_2 id2n_2 id1p_3 id1n_3 id2p_3 id2n_3
.endc
.end
