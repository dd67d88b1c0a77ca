Common-mode instability through the ground bond
===============================================

Once the benches returned the LNA's vss through 0.5 nH and 0.1 Ω, with the mixer's loads and the
output ports after the bond, the whole LNA's common-mode K fell to 0.40 and mu to 0.84 near 0.9 GHz
at tt, and mu to −0.96 at ff_cold (``signoff sim signoff/lna.toml stability --corner tt,ff_cold`` on
the extracted core, at bebee45 for tt and with stage 1's return joined to vss at daa6083 for
ff_cold). The differential K stayed above 86. The two sides share no tail, so every common-mode
current of the LNA crossed the one bond, and stage 1's source windings returned on top of it. The
bond's voltage, made mostly by stage 2, the tanks' decoupling and the output loads, reached stage 1's
sources and closed a loop from the output to the input.

Stage 1's source windings now return to a pin of their own, vss1, bonded to the board through its
own 0.5 nH and 0.1 Ω. The common-mode K is 5.37 at tt and 3.83 at ff_cold, and the differential
figures are unchanged. A 5 or 10 Ω resistor in stage 1's joined return did not cure it. The ground
return note gives the figures, the alternatives and the margin that ``make ground`` measures.
