* Supply and enable of the LNA

* bond wire and package from the supply; enable from a 1 kohm driver
vsup supply 0 {vdd}
rsup supply bond 0.1
lsup bond vdd 1n
ven enable 0 {vdd}
ren enable en 1k
