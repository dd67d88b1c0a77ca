Stage common mode coupled through the bias buses
================================================

On the first extracted core the stability bench failed the project rows on the stages' common mode:
K of −0.27 at 0.17 GHz and mu of 0.994 at 0.19 GHz, at tt. The whole LNA stayed stable (common-mode
K 4.8), and above 1 GHz the stages were stable too.

The extraction had 27 fF between bias1 and bias2, and 121 fF between iref1 and iref2. In the pfet
mirror of the reference the two nets' drain straps ran side by side along two rows, 0.22 um apart,
and their buses and metal4 feeds ran side by side up to the pins. With that capacitance the common
mode of stage 2's gate reaches stage 1's gate through the 20 kohm feeds, which is a path outside the
cuts of the probed stage two-ports. Taking only the bias1-bias2 capacitor out of the extracted
netlist gave K 1.23 and mu 1.000 again.

The mirror's strap levels and the order of its buses were changed so that the nets of one stage
(iref1, bias1) are parted from those of the other (iref2, bias2) by pgate, nbias or ix, and the two
metal4 feeds of stage 2 were moved 2 um away from those of stage 1. The extraction now gives 4.7 fF
between bias1 and bias2 and 35 fF between iref1 and iref2, and the stage common-mode K is 1.22 at tt.
