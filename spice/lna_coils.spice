* LNA coil models

* Each winding is an inductor with a series loss resistor (DC and low-frequency loss), a parallel loss
* resistor and a parallel capacitance that puts its self-resonance at 15 GHz. The winding's Q at
* 2.45 GHz is the parameter q (10 by default). The series resistor takes a Q of 2q there and the
* parallel resistor is solved for the rest, so that both losses move together when q moves.
* A zero-volt source at each winding's first terminal reads its whole current for the stage benches.

* Loss of a winding, and what a coupled loop reflects into it
.func coil_rp(l, rs, cp, rr, xr, q) {1/(((15.393804e9*l - xr)/((rs + rr)**2 + (15.393804e9*l - xr)**2) - 15.393804e9*cp)/q - (rs + rr)/((rs + rr)**2 + (15.393804e9*l - xr)**2))}
.func loop_r(rs, cp, rp) {rs + (1/rp)/((1/rp)**2 + (15.393804e9*cp)**2)}
.func loop_x(l, cp, rp) {15.393804e9*l - (15.393804e9*cp)/((1/rp)**2 + (15.393804e9*cp)**2)}
.func refl_r(m, r, x) {(15.393804e9*m)**2*r/(r**2 + x**2)}
.func refl_x(m, r, x) {(15.393804e9*m)**2*x/(r**2 + x**2)}
.func damped_rp(l, rs, cp, rp, m, lo, rso, cpo, rpo, q) {(rp + coil_rp(l, rs, cp, refl_r(m, loop_r(rso, cpo, rpo), loop_x(lo, cpo, rpo)), refl_x(m, loop_r(rso, cpo, rpo), loop_x(lo, cpo, rpo)), q))/2}

* Single winding, tank inductor or choke
.subckt lna_coil a b l=1n q=10
.param rs = {15.393804e9*l/(2*q)}
.param cp = {1/((6.283185307179586*15e9)**2*l)}
.param rp = {coil_rp(l, rs, cp, 0, 0, q)}
v1 a ai 0
l1 ai m {l}
r1 m b {rs}
r2 ai b {rp}
c1 ai b {cp}
.ends lna_coil

* Gate and source windings coupled with k; the dots are on g1 and s1
* Each winding's parallel resistor is solved with the other winding open, whose loop loads it
* through the coupling. A few damped fixed-point steps bring both windings to the set q.
.subckt lna_transformer g1 g2 s1 s2 lg=5n ls=0.5n k=0.7 q=10
.param m = {k*sqrt(lg*ls)}
.param rsg = {15.393804e9*lg/(2*q)}
.param cpg = {1/((6.283185307179586*15e9)**2*lg)}
.param rss = {15.393804e9*ls/(2*q)}
.param cps = {1/((6.283185307179586*15e9)**2*ls)}
.param rpg0 = {coil_rp(lg, rsg, cpg, 0, 0, q)}
.param rps0 = {coil_rp(ls, rss, cps, 0, 0, q)}
.param rpg1 = {damped_rp(lg, rsg, cpg, rpg0, m, ls, rss, cps, rps0, q)}
.param rps1 = {damped_rp(ls, rss, cps, rps0, m, lg, rsg, cpg, rpg0, q)}
.param rpg2 = {damped_rp(lg, rsg, cpg, rpg1, m, ls, rss, cps, rps1, q)}
.param rps2 = {damped_rp(ls, rss, cps, rps1, m, lg, rsg, cpg, rpg1, q)}
.param rpg = {damped_rp(lg, rsg, cpg, rpg2, m, ls, rss, cps, rps2, q)}
.param rps = {damped_rp(ls, rss, cps, rps2, m, lg, rsg, cpg, rpg2, q)}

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
