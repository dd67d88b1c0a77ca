* LNA core without its RF devices

.subckt lna_body inp inn in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n outp outn en lg vdd rail vss
xcoupling inp inn in1p in1n d1p d1n in2p in2n d2p d2n outp outn vss lna_coupling
xstage1 g1p g1n s1p s1n d1p d1n rail vss lna_stage1
xstage2 s2p s2n d2p d2n rail vss lna_stage2
xbias en vdd vss nbias ix rail iref1 bias1 g1p g1n iref2 bias2 g2p g2n lna_bias
xreference en vdd vss nbias iref1 iref2 ix bias1 bias2 lna_reference
xgainstep inp inn d1p d1n lg en vdd vss lna_gainstep
.ends lna_body
