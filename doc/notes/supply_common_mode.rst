Common-mode instability through the bond wire
=============================================

The first stability run gave a common-mode K of −0.75 and mu of −0.88 near 2.0 GHz at tt, with
|S22| of 1.07 in common mode, while the differential mode had K above 30. The tanks of both stages
return to vdd, and vdd reaches the supply through the bench's bond wire of 1 nH and 0.1 Ω. With
5 pF of decoupling in each stage, the vdd node resonates near 1.6 GHz. The common-mode drain current
of stage 2 then moves vdd, which stage 1's tank passes on to the stage-2 gate. The differential
currents cancel on vdd, so only the common mode sees the loop. With an ideal supply the common-mode
K was 31.

Each stage now carries 20 pF of MIM decoupling (100 × 100 µm) from vdd to vss. The common-mode K of
the whole LNA is 3.6 at tt and 2.7 at ff_cold (``signoff sim signoff/lna.toml stability``). The
project rows cm_stability_k and cm_stability_mu hold it at every corner.
