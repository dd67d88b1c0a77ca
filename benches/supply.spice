* Supply, ground and enable of the LNA

* bond wire and package from the supply; enable from a 1 kohm driver
vsup supply 0 {vdd}
rsup supply bond 0.1
lsup bond vdd 1n
ven enable 0 {vdd}
ren enable en 1k

* mode pin from a 1 kohm driver, high for the low-gain mode; a bench steps lg_level to 1 with alterparam
.param lg_level = 0
vmode mode 0 {lg_level * vdd}
rmode mode lg 1k

* Return the LNA's vss and vss1 to the board, each through two 1 nH bonds in parallel. The mixer's
* loads and the output ports return to lvss, after the bond, as they do on the die; the sources, the
* supply and the enable driver return to the board (node 0).
.param ground_bond = 0.5n
lgnd lvss gnd_bond {ground_bond}
rgnd gnd_bond 0 0.1
lgnd1 lvss1 gnd_bond1 {ground_bond}
rgnd1 gnd_bond1 0 0.1
