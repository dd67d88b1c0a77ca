* LNA start-up: vdd ramp, enable after vdd, enable toggled

.include ../spice/lna.spice

* one copy of the LNA for each sequence, and one held on for the operating point
.param tramp = 10u
.param tfast = 1u
.param ten2 = 3u
.param toff3 = 2u
.param ton3 = 8u
.param tedge = 2n

* sequence 1: slow vdd ramp, enable tied to vdd
vsup1 supply1 0 pwl(0 0 {tramp} {vdd})
rsup1 supply1 bond1 0.1
lsup1 bond1 vdd1 1n
ren1 vdd1 en1 1k
xlna1 inp1 inn1 outp1 outn1 en1 vdd1 0 lna

* sequence 2: vdd up first, enable rises later
vsup2 supply2 0 pwl(0 0 {tfast} {vdd})
rsup2 supply2 bond2 0.1
lsup2 bond2 vdd2 1n
ven2 enable2 0 pwl(0 0 {ten2} 0 {ten2 + tedge} {vdd})
ren2 enable2 en2 1k
xlna2 inp2 inn2 outp2 outn2 en2 vdd2 0 lna

* sequence 3: on from the operating point, enable low and high again
vsup3 supply3 0 {vdd}
rsup3 supply3 bond3 0.1
lsup3 bond3 vdd3 1n
ven3 enable3 0 pwl(0 {vdd} {toff3} {vdd} {toff3 + tedge} 0 {ton3} 0 {ton3 + tedge} {vdd})
ren3 enable3 en3 1k
xlna3 inp3 inn3 outp3 outn3 en3 vdd3 0 lna

* held on: the operating point that the sequences must reach
vsup4 supply4 0 {vdd}
rsup4 supply4 bond4 0.1
lsup4 bond4 vdd4 1n
ven4 enable4 0 {vdd}
ren4 enable4 en4 1k
xlna4 inp4 inn4 outp4 outn4 en4 vdd4 0 lna

* inputs from 50 ohm, outputs into the mixer's 100 ohm to vss
rin1p inp1 0 50
rin1n inn1 0 50
rin2p inp2 0 50
rin2n inn2 0 50
rin3p inp3 0 50
rin3n inn3 0 50
rin4p inp4 0 50
rin4n inn4 0 50
rout1p outp1 0 100
rout1n outn1 0 100
rout2p outp2 0 100
rout2n outn2 0 100
rout3p outp3 0 100
rout3n outn3 0 100
rout4p outp4 0 100
rout4n outn4 0 100

.control
* fail on a missing operating point rather than take the transient fallback
optran 1 1 1 0 0 0
op
let idd_op_ma = -i(vsup4) * 1000
print idd_op_ma

* headroom of the bias devices
let margin_reference_m2 = abs(@m.xlna4.xcore.xreference.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna4.xcore.xreference.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_reference_m3 = abs(@m.xlna4.xcore.xreference.xm3.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xlna4.xcore.xreference.xm3.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let margin_reference_m4 = abs(@m.xlna4.xcore.xreference.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna4.xcore.xreference.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m6 = abs(@m.xlna4.xcore.xreference.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna4.xcore.xreference.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m7 = abs(@m.xlna4.xcore.xreference.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna4.xcore.xreference.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m8 = abs(@m.xlna4.xcore.xreference.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna4.xcore.xreference.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m9 = abs(@m.xlna4.xcore.xreference.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna4.xcore.xreference.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m10 = abs(@m.xlna4.xcore.xreference.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna4.xcore.xreference.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m19 = abs(@m.xlna4.xcore.xreference.xm19.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xlna4.xcore.xreference.xm19.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let margin_reference_m20 = abs(@m.xlna4.xcore.xreference.xm20.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xlna4.xcore.xreference.xm20.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let margin_bias_m2 = abs(@m.xlna4.xcore.xbias.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna4.xcore.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m4 = abs(@m.xlna4.xcore.xbias.xm4.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xlna4.xcore.xbias.xm4.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let margin_bias_m11 = abs(@m.xlna4.xcore.xbias.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna4.xcore.xbias.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m12 = abs(@m.xlna4.xcore.xbias.xm12.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna4.xcore.xbias.xm12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bias_m14 = abs(@m.xlna4.xcore.xbias.xm14.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna4.xcore.xbias.xm14.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m15 = abs(@m.xlna4.xcore.xbias.xm15.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna4.xcore.xbias.xm15.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m17 = abs(@m.xlna4.xcore.xbias.xm17.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna4.xcore.xbias.xm17.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bias_m21 = abs(@m.xlna4.xcore.xbias.xm21.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna4.xcore.xbias.xm21.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m22 = abs(@m.xlna4.xcore.xbias.xm22.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna4.xcore.xbias.xm22.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bias_m24 = abs(@m.xlna4.xcore.xbias.xm24.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna4.xcore.xbias.xm24.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m25 = abs(@m.xlna4.xcore.xbias.xm25.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna4.xcore.xbias.xm25.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m27 = abs(@m.xlna4.xcore.xbias.xm27.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna4.xcore.xbias.xm27.msky130_fd_pr__pfet_01v8_lvt[vdsat])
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
* of 0.1 ns moves the settle times by less than 2 ns, at 17 times the CPU time.
tran 2n 25u 0 2n
let idd1 = -i(vsup1)
let idd2 = -i(vsup2)
let idd3 = -i(vsup3)
let vdd_final = v(supply4)
let vdd1 = v(vdd1)
let vdd2 = v(vdd2)
let vdd3 = v(vdd3)
let en1 = v(en1)
let en2 = v(en2)
let en3 = v(en3)

* drain current of each side of each stage, read at its tank coil
let id1p_1 = -i(v.xlna1.xl1p.v1)
let id1n_1 = -i(v.xlna1.xl1n.v1)
let id2p_1 = -i(v.xlna1.xl2p.v1)
let id2n_1 = -i(v.xlna1.xl2n.v1)
let id1p_2 = -i(v.xlna2.xl1p.v1)
let id1n_2 = -i(v.xlna2.xl1n.v1)
let id2p_2 = -i(v.xlna2.xl2p.v1)
let id2n_2 = -i(v.xlna2.xl2n.v1)
let id1p_3 = -i(v.xlna3.xl1p.v1)
let id1n_3 = -i(v.xlna3.xl1n.v1)
let id2p_3 = -i(v.xlna3.xl2p.v1)
let id2n_3 = -i(v.xlna3.xl2n.v1)

* replica drain currents at the end of each sequence
let replica1_1 = @m.xlna1.xcore.xbias.xm11.msky130_fd_pr__nfet_01v8[id]
let replica1_2 = @m.xlna2.xcore.xbias.xm11.msky130_fd_pr__nfet_01v8[id]
let replica1_3 = @m.xlna3.xcore.xbias.xm11.msky130_fd_pr__nfet_01v8[id]
let replica2_1 = @m.xlna1.xcore.xbias.xm21.msky130_fd_pr__nfet_01v8[id]
let replica2_2 = @m.xlna2.xcore.xbias.xm21.msky130_fd_pr__nfet_01v8[id]
let replica2_3 = @m.xlna3.xcore.xbias.xm21.msky130_fd_pr__nfet_01v8[id]
print replica1_1 replica1_2 replica1_3 replica2_1 replica2_2 replica2_3
set wr_singlescale
set wr_vecnames
wrdata startup.txt idd1 idd2 idd3 vdd_final vdd1 vdd2 vdd3 en1 en2 en3 id1p_1 id1n_1 id2p_1 id2n_1 id1p_2 id1n_2 id2p_2 id2n_2 id1p_3 id1n_3 id2p_3 id2n_3
.endc
.end
