* LNA core as drawn

* The drawn core joins each RF device to its gate, source and drain lines directly. The testbenches
* place the same cells through lna_die, which puts the gate resistances and the lines between them.
.subckt lna_core inp inn in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n outp outn en lg vdd rail vss
xbody inp inn in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n outp outn en lg vdd rail vss lna_body
xrf1p g1p d1p s1p vss lna_rf1
xrf1n g1n d1n s1n vss lna_rf1
xrf2p g2p d2p s2p vss lna_rf2
xrf2n g2n d2n s2n vss lna_rf2
.ends lna_core
