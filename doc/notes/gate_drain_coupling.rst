Gate-drain coupling in the stage-1 device cell
==============================================

The stage-1 device was redrawn with 48 fingers of 1.5 µm, so that its gate resistance drops to
about 6.4 Ω. Its first drawing strapped the drains on metal2 and metal3, 0.5 µm wide, and ran the
gate bars on metal2 and metal3 beside the straps over the whole 23 µm of the row, 0.26 to 0.3 µm
away. The extraction of the device cell (``signoff extract signoff/lna.toml lna_rf1``) gave 8.5 fF
from drain to gate, against 2.2 fF in the 16-finger device before it. That is about 40 % of the
device's own Cgd, and it costs gain through the stage's feedback: S21 at tt was 10.43 to 11.16 dB with
the tuning of the old core.

The drain strap is now metal2 alone, 0.35 µm wide, 0.41 µm from the upper gate bar, and the drain
leaves the cell through one via stack at its outer end. Its resistance along the row is a few ohms
in series with the device's drain current only, since the tank and the drain-source MIM join at the
exit. The extracted coupling is now 5.0 fF, and S21 at tt with the same tuning rose to 10.92 to
11.44 dB. The rest of the 2 fF that the old device did not have sits between the gate pads and the
drain stripes at the ends of the 48 short fingers.
