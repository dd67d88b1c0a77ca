* LNA coil models

* Each winding is an inductor with a series loss resistor (DC and low-frequency loss), a parallel loss
* resistor and a parallel capacitance that puts its self-resonance at 15 GHz. The series resistor takes
* a Q of 20 at 2.45 GHz and the parallel resistor is solved so that the winding's Q is 10 there.
* A zero-volt source at each winding's first terminal reads its whole current for the stage benches.

* Single winding, tank inductor or choke
.subckt lna_coil a b l=1n
.param w0 = {6.283185307179586*2.45e9}
.param rs = {w0*l/20}
.param cp = {1/((6.283185307179586*15e9)**2*l)}
.param rp = {1/((w0*l/(rs**2 + (w0*l)**2) - w0*cp)/10 - rs/(rs**2 + (w0*l)**2))}
v1 a ai 0
l1 ai m {l}
r1 m b {rs}
r2 ai b {rp}
c1 ai b {cp}
.ends lna_coil

* Gate and source windings coupled with k; the dots are on g1 and s1
.subckt lna_transformer g1 g2 s1 s2 lg=5n ls=0.5n k=0.7
.param w0 = {6.283185307179586*2.45e9}
.param rsg = {w0*lg/20}
.param cpg = {1/((6.283185307179586*15e9)**2*lg)}
.param rpg = {1/((w0*lg/(rsg**2 + (w0*lg)**2) - w0*cpg)/10 - rsg/(rsg**2 + (w0*lg)**2))}
.param rss = {w0*ls/20}
.param cps = {1/((6.283185307179586*15e9)**2*ls)}
.param rps = {1/((w0*ls/(rss**2 + (w0*ls)**2) - w0*cps)/10 - rss/(rss**2 + (w0*ls)**2))}

* gate winding
v1 g1 gi 0
lg gi mg {lg}
r1 mg g2 {rsg}
r2 gi g2 {rpg}
c1 gi g2 {cpg}

* source winding
v2 s1 si 0
ls si ms {ls}
r3 ms s2 {rss}
r4 si s2 {rps}
c2 si s2 {cps}

k1 lg ls {k}
.ends lna_transformer
