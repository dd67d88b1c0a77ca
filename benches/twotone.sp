* LNA two-tone intermodulation at 2.44 and 2.46 GHz, in both modes and at two drives

.include ../spice/lna.spice
.include supply.spice

* each tone pin_dbm available from the 2 x 50 ohm source, 2 ns to full amplitude
.param pin_dbm = -30
.param vtone = {sqrt(8 * 100 * 1e-3 * 10**(pin_dbm / 10))}
bsrc_p src_p 0 v = {vtone / 2} * min(time / 2n, 1) * (sin(6.283185307179586 * 2.44e9 * time) + sin(6.283185307179586 * 2.46e9 * time))
bsrc_n src_n 0 v = {-vtone / 2} * min(time / 2n, 1) * (sin(6.283185307179586 * 2.44e9 * time) + sin(6.283185307179586 * 2.46e9 * time))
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
* The record after 10 ns spans 100 ns, a whole period of the 10 MHz grid of every tone. Each mode runs
* at its own level, 2 x -30 dBm in high gain and 2 x -25 dBm in low gain, and again 5 dB lower for
* the slope of its third-order products.
set wr_singlescale
set wr_vecnames
foreach run 1 2 3 4
  if $run = 1
    set record = high
  end
  if $run = 2
    set record = high_low
    alterparam pin_dbm = -35
    reset
  end
  if $run = 3
    set record = lg
    alterparam lg_level = 1
    alterparam pin_dbm = -25
    reset
  end
  if $run = 4
    set record = lg_low
    alterparam pin_dbm = -30
    reset
  end
  tran 8p 110n 0 8p
  linearize
  let vout = v(outp) - v(outn)
  let vsource = v(src_p) - v(src_n)
  wrdata twotone_{$record}.txt vout vsource
end
.endc
.end
