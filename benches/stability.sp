* LNA stability, 0.1 to 10 GHz, differential and common mode, in both modes

.include ../spice/lna.spice
.include supply.spice
.include probed.spice

* four ports for the whole LNA
xlna inp inn outp outn en lg vdd lvss lvss1 lna
cmixer_p outp lvss 30f
cmixer_n outn lvss 30f
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp lvss dc 0 ac 1 portnum 3 z0 100
v4 outn lvss dc 0 ac 1 portnum 4 z0 100

.control
* fail on a missing operating point rather than take the transient fallback
optran 1 1 1 0 0 0
op
let idd_op_ma = -i(vsup) * 1000
print idd_op_ma
set wr_singlescale
set wr_vecnames
sp dec 40 1e8 1e10
wrdata stability.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* each stage in each mode, driven from the input and then from the output
alter v1 ac = 0
alter v2 ac = 0
alter v3 ac = 0
alter v4 ac = 0
foreach half -0.5 0.5
  if $half < 0
    set mode = d
  else
    set mode = c
  end
  foreach input 1 0
    if $input > 0
      set side = in
      alter vsp ac = 0.5
      alter vsn ac = $half
      alter vlp ac = 0
      alter vln ac = 0
    else
      set side = out
      alter vsp ac = 0
      alter vsn ac = 0
      alter vlp ac = 0.5
      alter vln ac = $half
    end
    ac dec 40 1e8 1e10
    let v1p = v(xinp)
    let v1n = v(xinn)
    let i1p = i(vprobe_sp)
    let i1n = i(vprobe_sn)
    let v2p = v(xprobed.in2p)
    let v2n = v(xprobed.in2n)
    let i2p = i(v.xprobed.xwindings.xt2p.v1)
    let i2n = i(v.xprobed.xwindings.xt2n.v1)
    let v3p = v(xoutp)
    let v3n = v(xoutn)
    let i3p = i(vprobe_lp)
    let i3n = i(vprobe_ln)
    wrdata probed_{$mode}_{$side}.txt v1p v1n i1p i1n v2p v2n i2p i2n v3p v3n i3p i3n
  end
end

* the whole LNA in the low-gain mode
alterparam lg_level = 1
reset
alter v1 ac = 1
alter v2 ac = 1
alter v3 ac = 1
alter v4 ac = 1
op
sp dec 40 1e8 1e10
wrdata stability_lg.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
