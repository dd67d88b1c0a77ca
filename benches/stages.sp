* LNA stage two-ports between their real neighbours, in both modes

.include ../spice/lna.spice
.include probed.spice

.control
* fail on a missing operating point rather than take the transient fallback
optran 1 1 1 0 0 0
op
let idd_op_ma = -i(vxsup) * 1000
print idd_op_ma
set wr_singlescale
set wr_vecnames

* drive the input differentially, then the output, in each mode
foreach lowgain 0 1
  if $lowgain > 0
    set mode = lg_d
    alterparam lg_level = 1
    reset
    op
  else
    set mode = d
  end
  foreach input 1 0
    if $input > 0
      set side = in
      alter vsp ac = 0.5
      alter vsn ac = -0.5
      alter vlp ac = 0
      alter vln ac = 0
    else
      set side = out
      alter vsp ac = 0
      alter vsn ac = 0
      alter vlp ac = 0.5
      alter vln ac = -0.5
    end
    ac lin 51 2.4e9 2.5e9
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
.endc
.end
