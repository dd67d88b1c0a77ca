v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm reference} -300 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -440 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -300 -410 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -380 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -100 40 0 1 {name=p4 lab=nbias}
C {devices/iopin.sym} 420 -100 1 0 {name=p5 lab=iref1}
C {devices/iopin.sym} 620 -100 1 0 {name=p6 lab=iref2}
C {devices/iopin.sym} 820 -100 1 0 {name=p7 lab=ix}
C {devices/iopin.sym} 1020 -100 1 0 {name=p8 lab=bias1}
C {devices/iopin.sym} 1220 -100 1 0 {name=p9 lab=bias2}

T {pfet mirror} 0 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M4
W=20
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l2 lab=vdd}
T {L = 2 um, because its drain sits at nbias and moves with vdd while M5's does not. The current moves 1.4 % from 1.62 to 1.98 V} -260 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M5
W=20
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdd}
T {Mirror input, 3.0 uA a finger (12.0 uA at tt)} 240 -320 0 0 0.15 0.15 {}
N -20 -200 -20 -260 {lab=pgate}
N 180 -200 180 -260 {lab=pgate}
N -20 -260 180 -260 {lab=pgate}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l65 lab=pgate}
N 180 -200 180 -170 {lab=pgate}
N 180 -170 220 -170 {lab=pgate}

T {Outputs, fingers of 5/2 at the mirror's density} 380 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M6
W=920
L=2
nf=184
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l6 lab=vdd}
T {Stage-1 replica, its loop and M19, 535 uA at tt; its drain sits at the rail} 440 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M7
W=950
L=2
nf=190
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l8 lab=vdd}
T {Stage-2 replica, its loop and M20, 553 uA at tt} 640 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M8
W=40
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l10 lab=vdd}
T {Rail follower's replica, 23 uA at tt} 840 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M9
W=20
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l12 lab=vdd}
T {Stage-1 gate follower load} 1040 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M10
W=20
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l14 lab=vdd}
T {Stage-2 gate follower load} 1240 -320 0 0 0.15 0.15 {}
N 380 -200 380 -260 {lab=pgate}
N 580 -200 580 -260 {lab=pgate}
N 780 -200 780 -260 {lab=pgate}
N 980 -200 980 -260 {lab=pgate}
N 1180 -200 1180 -260 {lab=pgate}
N 180 -260 380 -260 {lab=pgate}
N 380 -260 580 -260 {lab=pgate}
N 580 -260 780 -260 {lab=pgate}
N 780 -260 980 -260 {lab=pgate}
N 980 -260 1180 -260 {lab=pgate}
N 420 -170 420 -100 {lab=iref1}
N 620 -170 620 -100 {lab=iref2}
N 820 -170 820 -100 {lab=ix}
N 1020 -170 1020 -100 {lab=bias1}
N 1220 -170 1220 -100 {lab=bias2}

T {Beta multiplier} -60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1
W=40
L=1
nf=8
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
C {devices/lab_pin.sym} 20 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
T {Unit side, gm/Id of 21 per volt at tt, so near weak inversion} -260 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2
W=320
L=1
nf=64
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
C {devices/lab_pin.sym} 220 200 0 1 {name=l17 lab=vss}
T {K = 8: about 75 mV across R at tt} 240 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 100 0 0 {name=M3
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 100 0 1 {name=l18 lab=vss}
T {Native cascode: holds M2's drain near M1's (0.70 against 0.58 V), not at pgate, which moves with vdd} 240 80 0 0 0.15 0.15 {}
N 20 -170 20 40 {lab=nbias}
N 20 40 20 70 {lab=nbias}
N -20 100 -20 70 {lab=nbias}
N -20 70 20 70 {lab=nbias}
N -100 40 20 40 {lab=nbias}
N 20 40 140 40 {lab=nbias}
N 140 40 140 100 {lab=nbias}
N 140 100 180 100 {lab=nbias}
N 140 100 140 200 {lab=nbias}
N 140 200 180 200 {lab=nbias}
N 220 -170 220 40 {lab=pgate}
N 220 40 220 70 {lab=pgate}
N 220 130 220 150 {lab=cascode}
N 220 150 220 170 {lab=cascode}
C {devices/lab_pin.sym} 220 150 0 1 {name=l86 lab=cascode}
N 220 230 220 260 {lab=degen}
C {devices/lab_pin.sym} 220 260 0 1 {name=l63 lab=degen}

T {R = 6 units in series, 6 kohm at tt} 260 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 220 290 0 0 {name=R1 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 290 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 380 0 0 {name=R2 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 380 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 470 0 0 {name=R3 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 560 0 0 {name=R4 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 560 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 650 0 0 {name=R5 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 650 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 740 0 0 {name=R6 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 740 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 220 770 0 0 {name=l26 lab=vss}
N 220 320 220 350 {lab=r12}
N 220 410 220 440 {lab=r23}
N 220 500 220 530 {lab=r34}
N 220 590 220 620 {lab=r45}
N 220 680 220 710 {lab=r56}

T {Temperature slope} 600 60 0 0 0.2 0.2 {}
T {Each follower takes about one M1 Vgs over two units from its output. That current stays near 255 uA from -40 to 105 C at tt while the outputs are PTAT, so the replicas get a steeper slope: the stage currents rise 23 % from tt to ss_hot and fall 21 % to ff_cold} 600 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 200 0 0 {name=M19
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 170 0 1 {name=l66 lab=iref1}
C {devices/lab_pin.sym} 680 200 0 0 {name=l67 lab=nbias}
C {devices/lab_pin.sym} 720 200 0 1 {name=l68 lab=vss}
T {Native follower, 255 uA at tt, 210 uA at ss_hot and 315 uA at ff_cold; sink1 stays within 0.14 V of nbias at every corner} 740 180 0 0 0.15 0.15 {}
N 720 230 720 260 {lab=sink1}
C {devices/lab_pin.sym} 720 245 0 1 {name=l69 lab=sink1}
C {sky130_fd_pr/res_high_po.sym} 720 290 0 0 {name=R8 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 290 0 0 {name=l70 lab=vss}
N 720 320 720 350 {lab=sink1a}
C {sky130_fd_pr/res_high_po.sym} 720 380 0 0 {name=R9 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 380 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 720 410 0 0 {name=l73 lab=vss}
T {Two units, 2 kohm at tt} 740 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 200 0 0 {name=M20
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l74 lab=iref2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l75 lab=nbias}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l76 lab=vss}
T {The same for stage 2} 1040 180 0 0 0.15 0.15 {}
N 1020 230 1020 260 {lab=sink2}
C {devices/lab_pin.sym} 1020 245 0 1 {name=l77 lab=sink2}
C {sky130_fd_pr/res_high_po.sym} 1020 290 0 0 {name=R11 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l78 lab=vss}
N 1020 320 1020 350 {lab=sink2a}
C {sky130_fd_pr/res_high_po.sym} 1020 380 0 0 {name=R12 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 380 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l81 lab=vss}

T {Start-up} 1400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M11
W=0.42
L=8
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
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l29 lab=en_b}
T {Weak pull-up of kick, L = 8 um} 1640 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -60 0 0 {name=M12
W=40
L=1
nf=8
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
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l32 lab=vss}
T {Copy of M1, so once the loop runs it outpulls M11 and takes kick low} 1640 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -60 0 0 {name=M13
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
C {devices/lab_pin.sym} 1820 -90 0 0 {name=l33 lab=pgate}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=l35 lab=vss}
T {Pulls pgate down while kick is high} 1840 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M16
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
C {devices/lab_pin.sym} 1580 100 0 0 {name=l36 lab=en_b}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l38 lab=vss}
T {Holds kick low when disabled} 1640 80 0 0 0.15 0.15 {}
N 1620 -170 1620 -120 {lab=kick}
N 1620 -120 1620 -90 {lab=kick}
N 1620 -120 1760 -120 {lab=kick}
N 1760 -120 1760 -60 {lab=kick}
N 1760 -60 1780 -60 {lab=kick}
N 1620 70 1620 40 {lab=kick}
N 1620 40 1700 40 {lab=kick}
N 1700 40 1700 -120 {lab=kick}
C {devices/lab_pin.sym} 1700 40 0 1 {name=l64 lab=kick}

T {Enable} 1400 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M14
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
C {devices/lab_pin.sym} 1620 270 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l42 lab=pgate}
T {Turns the pfet side off} 1640 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M15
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
C {devices/lab_pin.sym} 1820 270 0 0 {name=l43 lab=nbias}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l44 lab=en_b}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l46 lab=vss}
T {Turns the nfet side and every sink off} 1840 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 460 0 0 {name=M17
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
C {devices/lab_pin.sym} 1620 430 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1620 460 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 560 0 0 {name=M18
W=0.5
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
C {devices/lab_pin.sym} 1620 590 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1620 560 0 1 {name=l50 lab=vss}
T {Enable inverter} 1640 500 0 0 0.15 0.15 {}
N 1580 460 1580 560 {lab=en}
N 1540 510 1580 510 {lab=en}
C {devices/lab_pin.sym} 1540 510 0 0 {name=l51 lab=en}
N 1620 490 1620 510 {lab=en_b}
N 1620 510 1620 530 {lab=en_b}
N 1620 510 1700 510 {lab=en_b}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l52 lab=en_b}
