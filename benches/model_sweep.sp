* LNA model reference, each stage's |Y12/Y21| on transistors over nine turn ratios

.include header.spice
.include cells.spice
.include lna.spice
.include probed.spice

.control
* fail on a missing operating point rather than take the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* design turn ratios and grid steps, with Lg + Ls + 2M held at its design value
let k = 0.7
let n1 = 14.5
let step1 = 1
let loop1 = 11.9e-9
let n2 = 3.6
let step2 = 0.5
let loop2 = 4.0006e-9
print n1 step1 loop1 n2 step2 loop2

* Point 4 is the design. Every point moves both stages, with Lg + Ls + 2M held at its design value.
foreach point 0 1 2 3 4 5 6 7 8
  let ratio1 = n1 + ($point - 4) * step1
  let ratio2 = n2 + ($point - 4) * step2
  let source1 = loop1 / (ratio1 * ratio1 + 1 + 2 * k * ratio1)
  let gate1 = ratio1 * ratio1 * source1
  let source2 = loop2 / (ratio2 * ratio2 + 1 + 2 * k * ratio2)
  let gate2 = ratio2 * ratio2 * source2
  alterparam lna lg1 = $&gate1
  alterparam lna ls1 = $&source1
  alterparam lna lg2 = $&gate2
  alterparam lna ls2 = $&source2
  reset
  op

  * drive the input differentially, then the output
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
    ac lin 1 2.45e9 2.45e9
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
    wrdata sweep_{$point}_{$side}.txt v1p v1n i1p i1n v2p v2n i2p i2n v3p v3n i3p i3n
  end
end
.endc
.end
