* Generate pad_sp.txt and tran.txt (run: cd tests/cases && ngspice -b make_pad_sp.cir)
* pad_sp.txt: S-parameters of a 10 dB pi pad in 50 ohm.
* tran.txt: a differential pair of 1 GHz sine waves of 0.1 V amplitude.

* pad
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
R1 p1 0 96.2475
R2 p1 p2 71.1512
R3 p2 0 96.2475

* differential sine pair
V5 inp 0 sin(0 0.1 1e9)
V6 inn 0 sin(0 -0.1 1e9)
R5 inp 0 1k
R6 inn 0 1k

.control
set wr_singlescale
set wr_vecnames
sp lin 3 2e9 3e9
wrdata pad_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
tran 0.1n 1n
wrdata tran.txt v(inp) v(inn)
.endc
.end
