Band moved down by the extracted core
=====================================

The first run of the sparam bench on the extracted core (``signoff sim signoff/lna.toml sparam
--corner tt``) put the S21 peak at 2.30 GHz and the S11 minimum at 2.35 GHz, against 2.47 and
2.45 GHz on the schematic. S21 in the band fell to 10.65 to 11.76 dB and S11 rose to −9.1 dB.

The extraction adds about 100 fF to each stage-1 drain: 27 fF of fringe between the drain-source
MIM's plates, 22 fF between the interstage MIM's plates, 33 fF to ground and 14 fF to the rail, where
the drain's exit crosses the rail decoupling on metal5. Each stage-2 drain gains about 50 fF (20 fF
of it beside the output MIM) and each stage-1 gate about 27 fF. Magic's extraction counts the fringe
beside each MIM on top of the kit model's own perimeter term, so the MIMs read 5 to 9 % larger than
drawn. Tank 1 resonates with about 0.57 pF, so the 100 fF moved it 7 % down.

The fix keeps the core and retunes what surrounds it. The stage-1 trim MIM (40 fF to ground on each
drain) is gone, tank 1 went from 7.35 to 7.05 nH and tank 2 from 7.8 to 7.6 nH, and the stage-1 gate
loop was cut by 10 %, from 14.0 to 12.6 nH, with n held while the tanks were chosen. Shorter tanks
alone cost about 1 dB of gain, because the input match stayed low. A sweep at tt over the gate loop
(0.88 to 0.94 of its value) and both tanks chose the set that keeps S11 near −12 dB with the least
loss of gain. The turn ratios were then centred again on the extracted core (see the null-shift
note). S21 at tt is now 11.98 to 12.15 dB and S11 −11.7 dB.
