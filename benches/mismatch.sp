* LNA output balance at 2.45 GHz, in both modes

.include ../spice/lna.spice
.include supply.spice

* balanced drive from 2 x 50 ohm, the outputs loaded by the mixer
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac -0.5
rsrc_p src_p inp 50
rsrc_n src_n inn 50
xlna inp inn outp outn en lg vdd lvss lvss1 lna
cmixer_p outp lvss 30f
cmixer_n outn lvss 30f
rmixer_p outp lvss 100
rmixer_n outn lvss 100

.control
* fail on a missing operating point rather than take the transient fallback
optran 1 1 1 0 0 0
op
let idd_op_ma = -i(vsup) * 1000
print idd_op_ma
ac lin 1 2.45e9 2.45e9
let voutp = v(outp)
let voutn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata mismatch.txt voutp voutn

* the low-gain mode, with the same mismatch draw
alterparam lg_level = 1
reset
op
ac lin 1 2.45e9 2.45e9
let voutp = v(outp)
let voutn = v(outn)
wrdata mismatch_lg.txt voutp voutn
.endc
.end
