* LNA mode change, lg toggled with a -40 dBm tone in

.include ../spice/lna.spice
.include supply.spice

* -40 dBm available at 2.45 GHz from the 2 x 50 ohm source, 1 ns to full amplitude
.param pin_dbm = -40
.param vdiff = {sqrt(8 * 100 * 1e-3 * 10**(pin_dbm / 10))}
bsrc_p src_p 0 v = {vdiff / 2} * min(time / 1n, 1) * sin(6.283185307179586 * 2.45e9 * time)
bsrc_n src_n 0 v = {-vdiff / 2} * min(time / 1n, 1) * sin(6.283185307179586 * 2.45e9 * time)
rsrc_p src_p inp 50
rsrc_n src_n inn 50

* lg from its own 1 kohm driver, starting at lg_first and toggled at 0.1 us with a 2 ns edge. The
* rising and the falling edge are two runs of this deck (lg_first = 0 and 1), side by side.
.param lg_first = 0
.param ttoggle = 0.1u
.param tedge = 2n
vstep stepped 0 pwl(0 {lg_first * vdd} {ttoggle} {lg_first * vdd} {ttoggle + tedge} {(1 - lg_first) * vdd})
rstep stepped lg_step 1k
xlna inp inn outp outn en lg_step vdd lvss lvss1 lna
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
save outp outn src_p src_n lg_step vsup#branch
tran 40p 1.3u 0 40p
linearize
let vout = v(outp) - v(outn)
let vsource = v(src_p) - v(src_n)
let idd = -i(vsup)
let mode = v(lg_step)
set wr_singlescale
set wr_vecnames
wrdata modechange.txt vout vsource idd mode
.endc
.end
