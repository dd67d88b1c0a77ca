* LNA model reference, the whole LNA's S-parameters on transistors in both modes

.include header.spice
.include cells.spice
.include lna.spice
.include supply.spice

* four ports: 50 ohm inputs, 100 ohm outputs with the mixer's 30 fF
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
sp lin 21 2e9 3e9
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* the low-gain mode
alterparam lg_level = 1
reset
op
sp lin 21 2e9 3e9
wrdata sparam_lg.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
