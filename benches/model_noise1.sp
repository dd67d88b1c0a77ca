* LNA model blocks, noise of stage 1 from the 50 ohm source to the stage-2 input, in both modes

.include header.spice
.include cells.spice
.include lna.spice
.include supply.spice
.include windings.spice

* differential source of 2 x 50 ohm
vin src_p src_n dc 0 ac 1
rsrc_p src_p inp 50
rsrc_n src_n inn 50
rfloat src_n 0 1e12 noisy=0
xcore inp inn in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n outp outn en lg vdd rail 0 lna_die

* stage 1 in its windings and tank, with the wire loads of its pins
xt1p in1p g1p s1p 0 lna_transformer lg={lg1} ls={ls1} k={k}
xt1n in1n g1n s1n 0 lna_transformer lg={lg1} ls={ls1} k={k}
xl1p d1p rail lna_coil l={lt1}
xl1n d1n rail lna_coil l={lt1}
cw1 in1p 0 30f
cw2 in1n 0 30f
cw3 g1p 0 30f
cw4 g1n 0 30f
cw5 s1p 0 30f
cw6 s1n 0 30f
cw7 d1p 0 30f
cw8 d1n 0 30f
cw9 in2p 0 30f
cw10 in2n 0 30f

* The stage-2 input is left open, with an ideal choke for its DC, and stage 2 and the output
* sit at AC ground, so that no noise of stage 2 reaches the stage-1 output.
lchoke_in2p in2p 0 1
lchoke_in2n in2n 0 1
lchoke_s2p s2p 0 1
lchoke_s2n s2n 0 1
lchoke_d2p d2p rail 1
lchoke_d2n d2n rail 1
lchoke_outp outp 0 1
lchoke_outn outn 0 1
cshort_g2p g2p 0 1
cshort_g2n g2n 0 1
cshort_s2p s2p 0 1
cshort_s2n s2n 0 1
cshort_d2p d2p 0 1
cshort_d2n d2n 0 1
cshort_outp outp 0 1
cshort_outn outn 0 1
crail rail 0 1

.control
* fail on a missing operating point rather than take the transient fallback
optran 1 1 1 0 0 0
op

* Offset the source resistors so that they make noise at exactly 290 K at every corner.
let source_dtemp = 16.85 - @rsrc_p[temp]
alter rsrc_p dtemp = source_dtemp
alter rsrc_n dtemp = source_dtemp

noise v(in2p, in2n) vin lin 1 2.45e9 2.45e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise1.txt inoise_spectrum

* The low-gain mode. reset restores the source resistors' temperature, and the plots of the first
* noise run stay, so this run's spectrum is noise2.
alterparam lg_level = 1
reset
op
let source_dtemp = 16.85 - @rsrc_p[temp]
alter rsrc_p dtemp = source_dtemp
alter rsrc_n dtemp = source_dtemp
noise v(in2p, in2n) vin lin 1 2.45e9 2.45e9
setplot noise2
wrdata noise1_lg.txt inoise_spectrum
.endc
.end
