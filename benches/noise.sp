* LNA noise figure, 2.4 to 2.5 GHz, in both modes

.include ../spice/lna.spice
.include supply.spice

* differential source of 2 x 50 ohm, the outputs loaded by the mixer
vin src_p src_n dc 0 ac 1
rsrc_p src_p inp 50
rsrc_n src_n inn 50
rfloat src_n 0 1e12 noisy=0
xlna inp inn outp outn en lg vdd lvss lvss1 lna
cmixer_p outp lvss 30f
cmixer_n outn lvss 30f
* noiseless, because the mixer's noise figure already counts its own input resistance
rmixer_p outp lvss 100 noisy=0
rmixer_n outn lvss 100 noisy=0

.control
* fail on a missing operating point rather than take the transient fallback
optran 1 1 1 0 0 0
op
let idd_op_ma = -i(vsup) * 1000
print idd_op_ma

* Offset the source resistors so that they make noise at exactly 290 K at every corner. An instance
* temp= can't do it, because ngspice 45 then makes noise at that temperature plus 27 K (317 K for 16.85 C).
let source_dtemp = 16.85 - @rsrc_p[temp]
alter rsrc_p dtemp = source_dtemp
alter rsrc_n dtemp = source_dtemp

noise v(outp, outn) vin lin 11 2.4e9 2.5e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum

* the low-gain mode, with the source resistors offset again after the reset
alterparam lg_level = 1
reset
op
let source_dtemp = 16.85 - @rsrc_p[temp]
alter rsrc_p dtemp = source_dtemp
alter rsrc_n dtemp = source_dtemp
noise v(outp, outn) vin lin 11 2.4e9 2.5e9
setplot noise3
wrdata noise_lg.txt inoise_spectrum
.endc
.end
