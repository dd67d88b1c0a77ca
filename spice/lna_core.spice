* LNA core

.subckt lna_core inp inn in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n outp outn en vdd rail vss
xcoupling inp inn in1p in1n d1p d1n in2p in2n d2p d2n outp outn vss lna_coupling
xstage1 g1p g1n s1p s1n d1p d1n rail vss lna_stage1
xstage2 g2p g2n s2p s2n d2p d2n rail vss lna_stage2
xbias iref1 iref2 g1p g1n g2p g2n en vdd vss lna_bias
xreference en iref1 iref2 vdd vss lna_reference

* provisional: the tank rail tied to vdd until the bias cell drives it
vrail rail vdd 0

* estimated wire loads of the nets between the bias and the reference
cw1 iref1 vss 10f
cw2 iref2 vss 10f
.ends lna_core
