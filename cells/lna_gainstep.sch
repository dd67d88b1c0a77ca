v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA low-gain step} -200 -300 0 0 0.5 0.5 {}
T {lg high with en high shunts each side of tank 1 and each input pin to vss. Neither shunt carries DC.} -200 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} -160 -180 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -160 -160 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -160 -140 0 0 {name=p3 lab=d1p}
C {devices/iopin.sym} -160 -120 0 0 {name=p4 lab=d1n}
C {devices/iopin.sym} -160 -100 0 0 {name=p5 lab=lg}
C {devices/iopin.sym} -160 -80 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -160 -60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -160 -40 0 0 {name=p8 lab=vss}

T {Mode gate} 0 -440 0 0 0.2 0.2 {}
T {lg and en, so that lg changes nothing while the LNA is off; static CMOS, so no current in either state} 0 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=lg}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l4 lab=lgb}
C {sky130_fd_pr/pfet_01v8.sym} 120 -300 0 0 {name=M2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 140 -270 0 0 {name=l8 lab=lgb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 lab=lg}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l10 lab=lgb}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l12 lab=stack}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l14 lab=stack}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l16 lab=vss}
T {Inverter, high in the low-gain mode} 260 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M5
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l17 lab=lgb}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l20 lab=sw}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l21 lab=lgb}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l22 lab=sw}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l24 lab=vss}

T {Tank-1 shunt} 0 40 0 0 0.2 0.2 {}
T {coupling MIMs, 2.5 pF in 2 units of 30 x 21 um a side: 26 ohm of reactance at 2.45 GHz against the shunt's 38 ohm; short, so that the plate on the switch side keeps 5 um from the input DC block, whose pin it would otherwise couple back to the stage-1 drain; bottom plate on the switch side} 0 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=21 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l101 lab=d1p}
C {devices/lab_pin.sym} 0 190 0 0 {name=l102 lab=xp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 160 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=21 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 80 130 0 0 {name=l103 lab=d1n}
C {devices/lab_pin.sym} 80 190 0 0 {name=l104 lab=xn}
T {series resistors, four 5.73 x 0.51 um segments in parallel a side, 25 ohm at tt (the 0.5 um minimum reads back from GDS with a false resistor sliver in Magic's DRC): res_high_po like the stage-1 shunt, so the step moves less over the corners than with the switch alone} 240 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 160 0 0 {name=R1 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 130 0 0 {name=l105 lab=xp}
C {devices/lab_pin.sym} 240 190 0 0 {name=l106 lab=yp}
C {devices/lab_pin.sym} 220 160 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 270 160 0 0 {name=R2 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 270 130 0 0 {name=l108 lab=xp}
C {devices/lab_pin.sym} 270 190 0 0 {name=l109 lab=yp}
C {devices/lab_pin.sym} 250 160 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 160 0 0 {name=R3 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 130 0 0 {name=l111 lab=xp}
C {devices/lab_pin.sym} 300 190 0 0 {name=l112 lab=yp}
C {devices/lab_pin.sym} 280 160 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 330 160 0 0 {name=R4 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 330 130 0 0 {name=l114 lab=xp}
C {devices/lab_pin.sym} 330 190 0 0 {name=l115 lab=yp}
C {devices/lab_pin.sym} 310 160 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 160 0 0 {name=R5 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 130 0 0 {name=l117 lab=xn}
C {devices/lab_pin.sym} 400 190 0 0 {name=l118 lab=yn}
C {devices/lab_pin.sym} 380 160 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 430 160 0 0 {name=R6 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 430 130 0 0 {name=l120 lab=xn}
C {devices/lab_pin.sym} 430 190 0 0 {name=l121 lab=yn}
C {devices/lab_pin.sym} 410 160 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 160 0 0 {name=R7 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 130 0 0 {name=l123 lab=xn}
C {devices/lab_pin.sym} 460 190 0 0 {name=l124 lab=yn}
C {devices/lab_pin.sym} 440 160 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 490 160 0 0 {name=R8 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 490 130 0 0 {name=l126 lab=xn}
C {devices/lab_pin.sym} 490 190 0 0 {name=l127 lab=yn}
C {devices/lab_pin.sym} 470 160 0 0 {name=l128 lab=vss}
T {switches to vss, 60 um in 12 fingers a side, 13 ohm at tt and 19 ohm at ss_hot: the channel sits at vss, so the gate at vdd has full overdrive at every corner} 0 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7
W=60
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 400 0 0 {name=l129 lab=swgp}
C {devices/lab_pin.sym} 20 370 0 0 {name=l130 lab=yp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 430 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 400 0 0 {name=M8
W=60
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 400 0 0 {name=l133 lab=swgn}
C {devices/lab_pin.sym} 140 370 0 0 {name=l134 lab=yn}
C {devices/lab_pin.sym} 140 400 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 140 430 0 0 {name=l136 lab=vss}
T {gate feeds, 20 kohm a side: each gate follows its channel at RF, so the on-resistance does not move with the signal} 240 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 400 0 0 {name=R9 W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 370 0 0 {name=l137 lab=sw}
C {devices/lab_pin.sym} 240 430 0 0 {name=l138 lab=swgp}
C {devices/lab_pin.sym} 220 400 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=R10 W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l140 lab=sw}
C {devices/lab_pin.sym} 300 430 0 0 {name=l141 lab=swgn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l142 lab=vss}
T {channel bleeds to vss, 20 kohm a side: 50 ns with the coupling MIMs} 400 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R11 W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 400 430 0 0 {name=l144 lab=yp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 400 0 0 {name=R12 W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 370 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 460 430 0 0 {name=l147 lab=yn}
C {devices/lab_pin.sym} 440 400 0 0 {name=l148 lab=vss}

T {Input shunt} 0 540 0 0 0.2 0.2 {}
T {switches from each input pin to vss, 8 um in one finger, about 95 ohm at tt: 190 ohm across the pins cuts stage 1's drive in the low-gain mode and keeps the step over 15 dB fast, hot and at 1.62 V; their DC is the pins' 0 V} 0 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M9
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 660 0 0 {name=l149 lab=swip}
C {devices/lab_pin.sym} 20 630 0 0 {name=l150 lab=inp}
C {devices/lab_pin.sym} 20 660 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 20 690 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 660 0 0 {name=M10
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 660 0 0 {name=l153 lab=swin}
C {devices/lab_pin.sym} 140 630 0 0 {name=l154 lab=inn}
C {devices/lab_pin.sym} 140 660 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 140 690 0 0 {name=l156 lab=vss}
T {gate feeds, 20 kohm a side, apart from the tank switches' so that the tank does not reach the input through the gates} 240 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 660 0 0 {name=R13 W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 630 0 0 {name=l157 lab=sw}
C {devices/lab_pin.sym} 240 690 0 0 {name=l158 lab=swip}
C {devices/lab_pin.sym} 220 660 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 660 0 0 {name=R14 W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 630 0 0 {name=l160 lab=sw}
C {devices/lab_pin.sym} 300 690 0 0 {name=l161 lab=swin}
C {devices/lab_pin.sym} 280 660 0 0 {name=l162 lab=vss}
