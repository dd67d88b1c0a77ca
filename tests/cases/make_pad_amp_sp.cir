* Generate pad_amp_sp.txt (run: cd tests/cases && ngspice -b make_pad_amp_sp.cir)
* S-parameters of a 10 dB pi pad followed by a matched unilateral amplifier of
* S21 = 2, S12 = 0 in 50 ohm: S21 = 0.63246 (-3.98 dB), S12 = 0 exactly.

* pad
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
R1 p1 0 96.2475
R2 p1 mid 71.1512
R3 mid 0 96.2475

* amplifier: 50 ohm in, voltage gain 4 behind 50 ohm out
Rin mid 0 50
Efwd x 0 mid 0 4
Rout x p2 50

.control
set wr_singlescale
set wr_vecnames
sp lin 3 2e9 3e9
wrdata pad_amp_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
