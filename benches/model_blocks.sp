* LNA model blocks, the core's RF pins and its stages' DC transfer

.include header.spice
.include cells.spice
.include lna.spice
.include supply.spice

* The core alone. Each RF pin is held at its DC point by an ideal choke and driven through a large
* capacitor, so the pin currents give the core's admittance matrix with every other pin at AC ground.
* The mode pin lg follows lg_level of supply.spice.
xcore inp inn in1p in1n g1p g1n s1p s1n d1p d1n in2p in2n g2p g2n s2p s2n d2p d2n outp outn en lg vdd rail 0 lna_die
crail rail 0 1

* DC paths of the windings, the tanks and the ports
lchoke_inp inp 0 1
lchoke_inn inn 0 1
lchoke_in1p in1p g1p 1
lchoke_in1n in1n g1n 1
lchoke_s1p s1p 0 1
lchoke_s1n s1n 0 1
lchoke_d1p d1p force_d1p 1
lchoke_d1n d1n rail 1
lchoke_in2p in2p g2p 1
lchoke_in2n in2n g2n 1
lchoke_s2p s2p 0 1
lchoke_s2n s2n 0 1
lchoke_d2p d2p force_d2p 1
lchoke_d2n d2n rail 1
lchoke_outp outp 0 1
lchoke_outn outn 0 1

* AC drive of every pin
cdrive_inp inp drive_inp 1
vdrive_inp drive_inp 0 dc 0 ac 0
cdrive_inn inn drive_inn 1
vdrive_inn drive_inn 0 dc 0 ac 0
cdrive_in1p in1p drive_in1p 1
vdrive_in1p drive_in1p 0 dc 0 ac 0
cdrive_in1n in1n drive_in1n 1
vdrive_in1n drive_in1n 0 dc 0 ac 0
cdrive_g1p g1p drive_g1p 1
vdrive_g1p drive_g1p 0 dc 0 ac 0
cdrive_g1n g1n drive_g1n 1
vdrive_g1n drive_g1n 0 dc 0 ac 0
cdrive_s1p s1p drive_s1p 1
vdrive_s1p drive_s1p 0 dc 0 ac 0
cdrive_s1n s1n drive_s1n 1
vdrive_s1n drive_s1n 0 dc 0 ac 0
cdrive_d1p d1p drive_d1p 1
vdrive_d1p drive_d1p 0 dc 0 ac 0
cdrive_d1n d1n drive_d1n 1
vdrive_d1n drive_d1n 0 dc 0 ac 0
cdrive_in2p in2p drive_in2p 1
vdrive_in2p drive_in2p 0 dc 0 ac 0
cdrive_in2n in2n drive_in2n 1
vdrive_in2n drive_in2n 0 dc 0 ac 0
cdrive_g2p g2p drive_g2p 1
vdrive_g2p drive_g2p 0 dc 0 ac 0
cdrive_g2n g2n drive_g2n 1
vdrive_g2n drive_g2n 0 dc 0 ac 0
cdrive_s2p s2p drive_s2p 1
vdrive_s2p drive_s2p 0 dc 0 ac 0
cdrive_s2n s2n drive_s2n 1
vdrive_s2n drive_s2n 0 dc 0 ac 0
cdrive_d2p d2p drive_d2p 1
vdrive_d2p drive_d2p 0 dc 0 ac 0
cdrive_d2n d2n drive_d2n 1
vdrive_d2n drive_d2n 0 dc 0 ac 0
cdrive_outp outp drive_outp 1
vdrive_outp drive_outp 0 dc 0 ac 0
cdrive_outn outn drive_outn 1
vdrive_outn drive_outn 0 dc 0 ac 0

* Gate and drain forcing for the DC transfer; each gate's is open until its sweep closes it
rforce_g1p g1p force_g1p 1e12
vforce_g1p force_g1p 0 dc 0
rforce_g2p g2p force_g2p 1e12
vforce_g2p force_g2p 0 dc 0
vforce_d1p force_d1p rail dc 0
vforce_d2p force_d2p rail dc 0

.control
* fail on a missing operating point rather than take the transient fallback
optran 1 1 1 0 0 0
op
let idd_op_ma = -i(vsup) * 1000
let vg1 = v(g1p)
let vg2 = v(g2p)
let id1 = i(lchoke_d1p)
let id2 = i(lchoke_d2p)
print idd_op_ma vg1 vg2 id1 id2
set wr_singlescale
set wr_vecnames
wrdata operating.txt id1 id2

* keep each gate's sweep range, since the vectors of the operating point go with its plot
let low = vg1 - 0.048
let high = vg1 + 0.048
set centre1 = $&vg1 low1 = $&low high1 = $&high
let low = vg2 - 0.048
let high = vg2 + 0.048
set centre2 = $&vg2 low2 = $&low high2 = $&high

* drive each pin pair differentially, the others at AC ground
foreach pin in in1 g1 s1 d1 in2 g2 s2 d2 out
  alter vdrive_{$pin}p ac = 0.5
  alter vdrive_{$pin}n ac = -0.5
  ac lin 21 2e9 3e9
  wrdata ports_{$pin}.txt i(vdrive_inp) i(vdrive_inn) i(vdrive_in1p) i(vdrive_in1n) i(vdrive_g1p) i(vdrive_g1n) i(vdrive_s1p) i(vdrive_s1n) i(vdrive_d1p) i(vdrive_d1n) i(vdrive_in2p) i(vdrive_in2n) i(vdrive_g2p) i(vdrive_g2n) i(vdrive_s2p) i(vdrive_s2n) i(vdrive_d2p) i(vdrive_d2n) i(vdrive_outp) i(vdrive_outn)
  alter vdrive_{$pin}p ac = 0
  alter vdrive_{$pin}n ac = 0
end

* drive each pin pair in common mode at twice the band centre and at the tone spacing
foreach pin in in1 g1 s1 d1 in2 g2 s2 d2 out
  alter vdrive_{$pin}p ac = 0.5
  alter vdrive_{$pin}n ac = 0.5
  ac lin 1 4.9e9 4.9e9
  wrdata harmonic_{$pin}.txt i(vdrive_inp) i(vdrive_inn) i(vdrive_in1p) i(vdrive_in1n) i(vdrive_g1p) i(vdrive_g1n) i(vdrive_s1p) i(vdrive_s1n) i(vdrive_d1p) i(vdrive_d1n) i(vdrive_in2p) i(vdrive_in2n) i(vdrive_g2p) i(vdrive_g2n) i(vdrive_s2p) i(vdrive_s2n) i(vdrive_d2p) i(vdrive_d2n) i(vdrive_outp) i(vdrive_outn)
  ac lin 1 1e7 1e7
  wrdata spacing_{$pin}.txt i(vdrive_inp) i(vdrive_inn) i(vdrive_in1p) i(vdrive_in1n) i(vdrive_g1p) i(vdrive_g1n) i(vdrive_s1p) i(vdrive_s1n) i(vdrive_d1p) i(vdrive_d1n) i(vdrive_in2p) i(vdrive_in2n) i(vdrive_g2p) i(vdrive_g2n) i(vdrive_s2p) i(vdrive_s2n) i(vdrive_d2p) i(vdrive_d2n) i(vdrive_outp) i(vdrive_outn)
  alter vdrive_{$pin}p ac = 0
  alter vdrive_{$pin}n ac = 0
end

* sweep each stage's positive gate and drain about the operating point, source held
alter rforce_g1p = 1e-3
alter vforce_g1p dc = $centre1
dc vforce_g1p $low1 $high1 16e-3 vforce_d1p -0.15 0.15 0.05
let vgs = v(g1p) - v(s1p)
let vds = v(d1p) - v(s1p)
let id = i(lchoke_d1p)
wrdata transfer_1.txt vgs vds id
alter rforce_g1p = 1e12

alter rforce_g2p = 1e-3
alter vforce_g2p dc = $centre2
dc vforce_g2p $low2 $high2 16e-3 vforce_d2p -0.15 0.15 0.05
let vgs = v(g2p) - v(s2p)
let vds = v(d2p) - v(s2p)
let id = i(lchoke_d2p)
wrdata transfer_2.txt vgs vds id
alter rforce_g2p = 1e12

* Drive the input pins and the stage-1 drains again with lg high, differentially in the band and in
* common mode at twice the band centre and at the tone spacing, since the mode's shunts sit at those
* pins alone. The stage currents are recorded in both modes to show that the shunts carry no DC.
alterparam lg_level = 1
reset
op
let id1 = i(lchoke_d1p)
let id2 = i(lchoke_d2p)
wrdata operating_lg.txt id1 id2
foreach pin in in d1
  alter vdrive_{$pin}p ac = 0.5
  alter vdrive_{$pin}n ac = -0.5
  ac lin 21 2e9 3e9
  wrdata ports_lg_{$pin}.txt i(vdrive_inp) i(vdrive_inn) i(vdrive_in1p) i(vdrive_in1n) i(vdrive_g1p) i(vdrive_g1n) i(vdrive_s1p) i(vdrive_s1n) i(vdrive_d1p) i(vdrive_d1n) i(vdrive_in2p) i(vdrive_in2n) i(vdrive_g2p) i(vdrive_g2n) i(vdrive_s2p) i(vdrive_s2n) i(vdrive_d2p) i(vdrive_d2n) i(vdrive_outp) i(vdrive_outn)
  alter vdrive_{$pin}n ac = 0.5
  ac lin 1 4.9e9 4.9e9
  wrdata harmonic_lg_{$pin}.txt i(vdrive_inp) i(vdrive_inn) i(vdrive_in1p) i(vdrive_in1n) i(vdrive_g1p) i(vdrive_g1n) i(vdrive_s1p) i(vdrive_s1n) i(vdrive_d1p) i(vdrive_d1n) i(vdrive_in2p) i(vdrive_in2n) i(vdrive_g2p) i(vdrive_g2n) i(vdrive_s2p) i(vdrive_s2n) i(vdrive_d2p) i(vdrive_d2n) i(vdrive_outp) i(vdrive_outn)
  ac lin 1 1e7 1e7
  wrdata spacing_lg_{$pin}.txt i(vdrive_inp) i(vdrive_inn) i(vdrive_in1p) i(vdrive_in1n) i(vdrive_g1p) i(vdrive_g1n) i(vdrive_s1p) i(vdrive_s1n) i(vdrive_d1p) i(vdrive_d1n) i(vdrive_in2p) i(vdrive_in2n) i(vdrive_g2p) i(vdrive_g2n) i(vdrive_s2p) i(vdrive_s2n) i(vdrive_d2p) i(vdrive_d2n) i(vdrive_outp) i(vdrive_outn)
  alter vdrive_{$pin}p ac = 0
  alter vdrive_{$pin}n ac = 0
end
.endc
.end
