* Generate floating_port_sp.txt (run: cd tests/cases && ngspice -b make_floating_port_sp.cir)
* floating_port_sp.txt: S-parameters of a resistor and capacitor network whose second port returns
* to a node that reaches ground through 0.5 nH and 0.1 ohm, as the output ports do in the benches.

r1 in out 30
r2 out lvss 200
c1 out 0 1p
c2 in lvss 0.5p
lgnd lvss gnd_bond 0.5n
rgnd gnd_bond 0 0.1
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out lvss dc 0 ac 1 portnum 2 z0 100

.control
set wr_singlescale
set wr_vecnames
sp lin 3 1e9 3e9
wrdata floating_port_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
