* LNA stage currents against the supply

.include ../spice/lna.spice

.param tramp = 2u

* one copy at each end of the supply range and one at its middle, each ramped from zero
vsup1 supply1 0 pwl(0 0 {tramp} 1.62)
rsup1 supply1 bond1 0.1
lsup1 bond1 vdd1 1n
ren1 vdd1 en1 1k
xlna1 inp1 inn1 outp1 outn1 en1 lvss1 vdd1 lvss1 lvss1_1 lna
lgnd1 lvss1 gnd1 0.5n
rgnd1 gnd1 0 0.1
lgnd1_1 lvss1_1 gnd1_1 0.5n
rgnd1_1 gnd1_1 0 0.1

vsup2 supply2 0 pwl(0 0 {tramp} 1.8)
rsup2 supply2 bond2 0.1
lsup2 bond2 vdd2 1n
ren2 vdd2 en2 1k
xlna2 inp2 inn2 outp2 outn2 en2 lvss2 vdd2 lvss2 lvss1_2 lna
lgnd2 lvss2 gnd2 0.5n
rgnd2 gnd2 0 0.1
lgnd1_2 lvss1_2 gnd1_2 0.5n
rgnd1_2 gnd1_2 0 0.1

vsup3 supply3 0 pwl(0 0 {tramp} 1.98)
rsup3 supply3 bond3 0.1
lsup3 bond3 vdd3 1n
ren3 vdd3 en3 1k
xlna3 inp3 inn3 outp3 outn3 en3 lvss3 vdd3 lvss3 lvss1_3 lna
lgnd3 lvss3 gnd3 0.5n
rgnd3 gnd3 0 0.1
lgnd1_3 lvss1_3 gnd1_3 0.5n
rgnd1_3 gnd1_3 0 0.1

* inputs from 50 ohm, outputs into the mixer's 100 ohm to vss
rin1p inp1 0 50
rin1n inn1 0 50
rin2p inp2 0 50
rin2n inn2 0 50
rin3p inp3 0 50
rin3n inn3 0 50
rout1p outp1 lvss1 100
rout1n outn1 lvss1 100
rout2p outp2 lvss2 100
rout2n outn2 lvss2 100
rout3p outp3 lvss3 100
rout3n outn3 lvss3 100

.control
* average each drain current over the last microsecond, long after every copy has settled
tran 2n 8u 0 2n
meas tran id1p_162 avg i(v.xlna1.xwindings.xl1p.v1) from=7u to=8u
meas tran id1n_162 avg i(v.xlna1.xwindings.xl1n.v1) from=7u to=8u
meas tran id2p_162 avg i(v.xlna1.xwindings.xl2p.v1) from=7u to=8u
meas tran id2n_162 avg i(v.xlna1.xwindings.xl2n.v1) from=7u to=8u
meas tran id1p_180 avg i(v.xlna2.xwindings.xl1p.v1) from=7u to=8u
meas tran id1n_180 avg i(v.xlna2.xwindings.xl1n.v1) from=7u to=8u
meas tran id2p_180 avg i(v.xlna2.xwindings.xl2p.v1) from=7u to=8u
meas tran id2n_180 avg i(v.xlna2.xwindings.xl2n.v1) from=7u to=8u
meas tran id1p_198 avg i(v.xlna3.xwindings.xl1p.v1) from=7u to=8u
meas tran id1n_198 avg i(v.xlna3.xwindings.xl1n.v1) from=7u to=8u
meas tran id2p_198 avg i(v.xlna3.xwindings.xl2p.v1) from=7u to=8u
meas tran id2n_198 avg i(v.xlna3.xwindings.xl2n.v1) from=7u to=8u

* print each stage current in mA, the coil reading being negative
let stage1p_162_ma = -id1p_162 * 1000
let stage1n_162_ma = -id1n_162 * 1000
let stage2p_162_ma = -id2p_162 * 1000
let stage2n_162_ma = -id2n_162 * 1000
let stage1p_180_ma = -id1p_180 * 1000
let stage1n_180_ma = -id1n_180 * 1000
let stage2p_180_ma = -id2p_180 * 1000
let stage2n_180_ma = -id2n_180 * 1000
let stage1p_198_ma = -id1p_198 * 1000
let stage1n_198_ma = -id1n_198 * 1000
let stage2p_198_ma = -id2p_198 * 1000
let stage2n_198_ma = -id2n_198 * 1000
print stage1p_162_ma stage1n_162_ma stage2p_162_ma stage2n_162_ma
print stage1p_180_ma stage1n_180_ma stage2p_180_ma stage2n_180_ma
print stage1p_198_ma stage1n_198_ma stage2p_198_ma stage2n_198_ma

* take the largest move of any drain current from its value at 1.8 V
let moves = abs(vector(8))
let moves[0] = abs(id1p_162 / id1p_180 - 1)
let moves[1] = abs(id1n_162 / id1n_180 - 1)
let moves[2] = abs(id2p_162 / id2p_180 - 1)
let moves[3] = abs(id2n_162 / id2n_180 - 1)
let moves[4] = abs(id1p_198 / id1p_180 - 1)
let moves[5] = abs(id1n_198 / id1n_180 - 1)
let moves[6] = abs(id2p_198 / id2p_180 - 1)
let moves[7] = abs(id2n_198 / id2n_180 - 1)
let supply_spread_pct = vecmax(moves) * 100
print supply_spread_pct
.endc
.end
