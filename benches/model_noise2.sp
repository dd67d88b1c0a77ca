* LNA model blocks, noise of stage 2 from the output impedance of stage 1, in both modes

.include header.spice
.include cells.spice
.include lna.spice
.include supply.spice
.include windings.spice

* Differential source whose impedance, with the core's own shunt at the stage-2 input, is the
* stage-1 output seen there in the mode that lg_level selects. source2.spice holds each mode's
* resistance and series reactance, and the series capacitor also blocks the DC (1 F where the
* reactance is inductive).
.include source2.spice
.param rsource = {lg_level ? rsource_low : rsource_high}
.param lsource = {lg_level ? lsource_low : lsource_high}
.param csource = {lg_level ? csource_low : csource_high}
vin src_p src_n dc 0 ac 1
rsrc_p src_p mid_p {rsource}
rsrc_n src_n mid_n {rsource}
rfloat src_n 0 1e12 noisy=0
lsource_p mid_p block_p {lsource}
lsource_n mid_n block_n {lsource}
csource_p block_p in2p {csource}
csource_n block_n in2n {csource}
xcore inp inn in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n outp outn en lg vdd rail 0 lna_die

* stage 2 in its windings and tank, with the wire loads of its pins, into the mixer
xt2p in2p g2p s2p 0 lna_transformer lg={lg2} ls={ls2} k={k}
xt2n in2n g2n s2n 0 lna_transformer lg={lg2} ls={ls2} k={k}
xl2p d2p rail lna_coil l={lt2}
xl2n d2n rail lna_coil l={lt2}
cw9 in2p 0 30f
cw10 in2n 0 30f
cw11 g2p 0 30f
cw12 g2n 0 30f
cw13 s2p 0 30f
cw14 s2n 0 30f
cw15 d2p 0 30f
cw16 d2n 0 30f
cmixer_p outp 0 30f
cmixer_n outn 0 30f
* noiseless, because the mixer's noise figure already counts its own input resistance
rmixer_p outp 0 100 noisy=0
rmixer_n outn 0 100 noisy=0

* Stage 1 and the input sit at AC ground with ideal chokes for their DC, so that no noise of
* stage 1 reaches the stage-2 input except through the source above.
lchoke_inp inp 0 1
lchoke_inn inn 0 1
lchoke_in1p in1p g1p 1
lchoke_in1n in1n g1n 1
lchoke_s1p s1p 0 1
lchoke_s1n s1n 0 1
lchoke_d1p d1p rail 1
lchoke_d1n d1n rail 1
cshort_inp inp 0 1
cshort_inn inn 0 1
cshort_in1p in1p 0 1
cshort_in1n in1n 0 1
cshort_g1p g1p 0 1
cshort_g1n g1n 0 1
cshort_s1p s1p 0 1
cshort_s1n s1n 0 1
cshort_d1p d1p 0 1
cshort_d1n d1n 0 1
crail rail 0 1

.control
* fail on a missing operating point rather than take the transient fallback
optran 1 1 1 0 0 0
op

* Offset the source resistors so that they make noise at exactly 290 K at every corner.
let source_dtemp = 16.85 - @rsrc_p[temp]
alter rsrc_p dtemp = source_dtemp
alter rsrc_n dtemp = source_dtemp

noise v(outp, outn) vin lin 1 2.45e9 2.45e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise2.txt inoise_spectrum

* The low-gain mode. reset restores the source resistors' temperature, and the plots of the first
* noise run stay, so this run's spectrum is noise2.
alterparam lg_level = 1
reset
op
let source_dtemp = 16.85 - @rsrc_p[temp]
alter rsrc_p dtemp = source_dtemp
alter rsrc_n dtemp = source_dtemp
noise v(outp, outn) vin lin 1 2.45e9 2.45e9
setplot noise2
wrdata noise2_lg.txt inoise_spectrum
.endc
.end
