* 2.45 GHz transformer-feedback LNA

.include lna_body.spice
.include lna_parasitics.spice
.include lna_coils.spice

* The drawn core as the testbenches see it: the body, the four RF devices and, between them and the
* windings, the gate resistances and RF lines. Its pins are the windings' ends of the lines.
.subckt lna_die inp inn in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n outp outn en lg vdd rail vss
xcore inp_b inn_b in1p_b in1n_b g1p_b g1n_b s1p_b s1n_b d1p_b d1n_b in2p_b in2n_b g2p_b g2n_b s2p_b s2n_b d2p_b d2n_b
+ outp outn en lg vdd rail vss lna_body
xrf1p g1p_m d1p_m s1p_m vss lna_rf1
xrf1n g1n_m d1n_m s1n_m vss lna_rf1
xrf2p g2p_m d2p_b s2p_m vss lna_rf2
xrf2n g2n_m d2n_b s2n_m vss lna_rf2
xlines inp inn in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n
+ inp_b inn_b in1p_b in1n_b g1p_b g1n_b s1p_b s1n_b d1p_b d1n_b in2p_b in2n_b g2p_b g2n_b s2p_b s2n_b d2p_b d2n_b
+ g1p_m g1n_m s1p_m s1n_m d1p_m d1n_m g2p_m g2n_m s2p_m s2n_m lna_parasitics
.ends lna_die

* The windings are instance parameters, so that a testbench can move a turn ratio; the defaults
* hold each stage at its Z12 null on the extracted core, n = 14.5 for stage 1 and n = 3.6 for stage 2.
* Stage 1's source windings return to a pin of their own, vss1, bonded to the board apart from vss.
* Sharing vss's bond puts the common-mode current of stage 2 and both tanks under stage 1's sources,
* a loop that oscillates in common mode near 0.9 GHz once the bond passes about 0.3 nH.
.subckt lna inp inn outp outn en lg vdd vss vss1 lg1=10.805n ls1=0.051393n lg2=2.7288n ls2=0.21056n
xdie inp inn in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n outp outn en lg vdd rail vss lna_die
xwindings in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n rail vss vss1 lna_windings
+ lg1={lg1} ls1={ls1} lg2={lg2} ls2={ls2}
.ends lna

* Q at 2.45 GHz and inductance scale of the windings, for every coil at once and for each coil
* alone. The two windings of a transformer move together and keep their k. A testbench or a sweep
* moves the coils by replacing these lines, or with alterparam and reset.
.param coil_q = 10
.param coil_scale = 1
.param tank1_q = {coil_q}
.param tank1_scale = {coil_scale}
.param tank2_q = {coil_q}
.param tank2_scale = {coil_scale}
.param transformer1_q = {coil_q}
.param transformer1_scale = {coil_scale}
.param transformer2_q = {coil_q}
.param transformer2_scale = {coil_scale}

* Everything around the core that is not drawn: the transformers, the tanks and the wiring of the
* pins that meet a coil. A testbench that must reach the body's inner nets places the body, the
* devices, the lines and this ring itself, since extracted nets are named only at the top level.
.subckt lna_windings in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n rail vss vss1
+ lg1=10.805n ls1=0.051393n lg2=2.7288n ls2=0.21056n
.param lt1 = 5.7n lt2 = 7.82n
.param k = 0.7

* stage 1 transformers and tanks
xt1p in1p g1p s1p vss1 lna_transformer lg={lg1*transformer1_scale} ls={ls1*transformer1_scale} k={k} q={transformer1_q}
xt1n in1n g1n s1n vss1 lna_transformer lg={lg1*transformer1_scale} ls={ls1*transformer1_scale} k={k} q={transformer1_q}
xl1p d1p rail lna_coil l={lt1*tank1_scale} q={tank1_q}
xl1n d1n rail lna_coil l={lt1*tank1_scale} q={tank1_q}

* stage 2 transformers and tanks
xt2p in2p g2p s2p vss lna_transformer lg={lg2*transformer2_scale} ls={ls2*transformer2_scale} k={k} q={transformer2_q}
xt2n in2n g2n s2n vss lna_transformer lg={lg2*transformer2_scale} ls={ls2*transformer2_scale} k={k} q={transformer2_q}
xl2p d2p rail lna_coil l={lt2*tank2_scale} q={tank2_q}
xl2n d2n rail lna_coil l={lt2*tank2_scale} q={tank2_q}

* wire loads of the core pins that meet a coil
cw1 in1p vss 30f
cw2 in1n vss 30f
cw3 g1p vss 30f
cw4 g1n vss 30f
cw5 s1p vss 30f
cw6 s1n vss 30f
cw7 d1p vss 30f
cw8 d1n vss 30f
cw9 in2p vss 30f
cw10 in2n vss 30f
cw11 g2p vss 30f
cw12 g2n vss 30f
cw13 s2p vss 30f
cw14 s2n vss 30f
cw15 d2p vss 30f
cw16 d2n vss 30f
.ends lna_windings
