v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank rail and replica bias} -300 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -640 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -300 -610 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -580 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -300 -550 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} 220 -560 3 0 {name=p5 lab=ix}
C {devices/iopin.sym} 1100 -360 0 1 {name=p6 lab=rail}
C {devices/iopin.sym} 20 150 3 0 {name=p7 lab=iref1}
C {devices/iopin.sym} 760 340 3 0 {name=p8 lab=bias1}
C {devices/iopin.sym} 800 520 1 0 {name=p9 lab=g1p}
C {devices/iopin.sym} 900 520 1 0 {name=p10 lab=g1n}
C {devices/iopin.sym} 20 950 3 0 {name=p11 lab=iref2}
C {devices/iopin.sym} 760 1140 3 0 {name=p12 lab=bias2}
C {devices/iopin.sym} 800 1320 1 0 {name=p13 lab=g2p}
C {devices/iopin.sym} 900 1320 1 0 {name=p14 lab=g2n}

T {Rail: vdd less one pfet diode and two unit segments, followed by a native pair at one current density} -260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M1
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -570 20 -530 {lab=switched}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M30
W=10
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
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l100 lab=en_b}
T {Opens the drop chain when disabled, since M3 conducts at zero Vgs (20 uA)} 40 -620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l2 lab=vdd}
T {Drop to tap of 0.66 V at tt and 0.63 to 0.80 V over the corners; the rail sits 0.60 to 0.76 V below vdd. The diode's Vsg grows in the cold, as the follower's Vgs does, which keeps M8 of the reference saturated} -260 -620 0 0 0.15 0.15 {}
N -20 -500 -20 -470 {lab=drop}
N -20 -470 20 -470 {lab=drop}
N 20 -470 20 -440 {lab=drop}
C {sky130_fd_pr/res_high_po.sym} 20 -410 0 0 {name=R1 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -410 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 -320 0 0 {name=R2 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l4 lab=vss}
T {Two units, 2 kohm at tt} -180 -360 0 0 0.15 0.15 {}
N 20 -380 20 -350 {lab=drop2}
N 20 -290 20 -230 {lab=tap}
N 20 -230 20 -200 {lab=tap}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 lab=tap}
C {sky130_fd_pr/nfet_01v8.sym} 0 -170 0 0 {name=M2
W=165
L=1
nf=33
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
C {devices/lab_pin.sym} -20 -170 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l8 lab=vss}
T {Sinks the drop current and M3's, 53 uA at tt} -240 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 -290 0 0 {name=M3
W=1.5
L=0.5
nf=1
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
C {devices/lab_pin.sym} 220 -290 0 1 {name=l9 lab=vss}
T {Replica of the follower, 1.5 um against 400 um, at about 70 % of its density: ix sits one native Vgs above tap, low enough that the ix source keeps 86 mV at ff, 105 C and 1.62 V (32 mV at 1 um on the 7-unit reference)} 240 -280 0 0 0.15 0.15 {}
N 180 -290 180 -320 {lab=ix}
N 180 -320 220 -320 {lab=ix}
N 220 -320 220 -350 {lab=ix}
N 220 -350 220 -520 {lab=ix}
N 220 -520 220 -560 {lab=ix}
N 220 -260 220 -230 {lab=tap}
N 220 -230 20 -230 {lab=tap}
C {sky130_fd_pr/nfet_01v8.sym} 300 -170 0 0 {name=M8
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
C {devices/lab_pin.sym} 280 -170 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 320 -140 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l12 lab=vss}
T {Turns the rail off when disabled} 340 -190 0 0 0.15 0.15 {}
N 320 -200 320 -350 {lab=ix}
N 320 -350 220 -350 {lab=ix}

T {Rail follower, 4 x 100/0.5 native, 7.7 mA at tt} 380 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -450 0 0 {name=M4
W=100
L=0.5
nf=20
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
C {devices/lab_pin.sym} 420 -480 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 -450 0 0 {name=M5
W=100
L=0.5
nf=20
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
C {devices/lab_pin.sym} 620 -480 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 -450 0 0 {name=M6
W=100
L=0.5
nf=20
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
C {devices/lab_pin.sym} 820 -480 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 -450 0 0 {name=M7
W=100
L=0.5
nf=20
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
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l20 lab=vss}
T {The kit bins this device by total width up to 101 um, so the follower is four instances} 1060 -560 0 0 0.15 0.15 {}
N 220 -520 380 -520 {lab=ix}
N 380 -520 380 -450 {lab=ix}
N 380 -520 580 -520 {lab=ix}
N 580 -520 580 -450 {lab=ix}
N 580 -520 780 -520 {lab=ix}
N 780 -520 780 -450 {lab=ix}
N 780 -520 980 -520 {lab=ix}
N 980 -520 980 -450 {lab=ix}
N 420 -420 420 -360 {lab=rail}
N 620 -420 620 -360 {lab=rail}
N 820 -420 820 -360 {lab=rail}
N 1020 -420 1020 -360 {lab=rail}
N 420 -360 620 -360 {lab=rail}
N 620 -360 820 -360 {lab=rail}
N 820 -360 1020 -360 {lab=rail}
N 1020 -360 1100 -360 {lab=rail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -450 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -480 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1300 -420 0 0 {name=l22 lab=vss}
T {vdd decoupling, 20 pF in 16 units of 25 x 25 um; the stages' own MIMs now sit on the rail} 1340 -470 0 0 0.15 0.15 {}

T {Stage-1 replica loop; M11 is six fingers of the RF device's 1.5 um, one eighth of it} -260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M11
W=9
L=0.15
nf=6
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
C {devices/lab_pin.sym} 20 430 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {Replica: two fingers of the stage-1 RF device (1/8 of it), since the kit bins by total width and one 4 um finger carries 13 % less at tt} -260 460 0 0 0.15 0.15 {}
N 20 370 20 200 {lab=iref1}
N 20 200 20 150 {lab=iref1}
N 20 200 220 200 {lab=iref1}
N 220 200 220 220 {lab=iref1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 250 0 0 {name=M12
W=5
L=0.5
nf=1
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
C {devices/lab_pin.sym} 220 250 0 1 {name=l25 lab=iref1}
T {Common gate: holds iref1 one Vsg above p1, so at the rail} 240 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 150 0 0 {name=M13
W=5
L=0.5
nf=1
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
C {devices/lab_pin.sym} 420 120 0 0 {name=l26 lab=rail}
C {devices/lab_pin.sym} 420 150 0 1 {name=l27 lab=rail}
T {Matches M12 in size, current and well bias} 440 100 0 0 0.15 0.15 {}
N 380 150 380 180 {lab=p1}
N 380 180 420 180 {lab=p1}
N 420 180 420 230 {lab=p1}
N 420 230 420 300 {lab=p1}
N 420 230 160 230 {lab=p1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l97 lab=p1}
N 160 230 160 250 {lab=p1}
N 160 250 180 250 {lab=p1}
C {sky130_fd_pr/nfet_01v8.sym} 400 330 0 0 {name=M14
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
C {devices/lab_pin.sym} 380 330 0 0 {name=l28 lab=nbias}
C {devices/lab_pin.sym} 420 360 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 420 330 0 1 {name=l30 lab=vss}
T {12 uA at tt, a copy of the reference's M1} 440 320 0 0 0.15 0.15 {}
N 220 280 220 420 {lab=z1}
N 220 420 220 470 {lab=z1}
N 220 420 300 420 {lab=z1}
N 300 420 560 420 {lab=z1}
N 300 420 300 470 {lab=z1}
N 560 420 560 450 {lab=z1}
N 560 450 580 450 {lab=z1}
C {devices/lab_pin.sym} 560 420 0 1 {name=l31 lab=z1}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M15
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
C {devices/lab_pin.sym} 180 500 0 0 {name=l32 lab=nbias}
C {devices/lab_pin.sym} 220 530 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 220 500 0 1 {name=l34 lab=vss}
T {Load of M12, 12 uA; the replica carries iref1 less this} 40 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 530 0 0 {name=l35 lab=vss}
T {7.2 pF in 4 units of 30 x 30 um, the loop's dominant pole} 320 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 450 0 0 {name=M17
W=5
L=0.5
nf=1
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
C {devices/lab_pin.sym} 620 480 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 620 450 0 1 {name=l37 lab=bias1}
T {Follower: lifts z1 by one Vsg to the gate bias, fed by M9 of the reference} 640 470 0 0 0.15 0.15 {}
N -20 400 -60 400 {lab=bias1}
N -60 400 -60 600 {lab=bias1}
N -60 600 700 600 {lab=bias1}
N 700 600 700 380 {lab=bias1}
N 700 380 620 380 {lab=bias1}
N 620 380 620 420 {lab=bias1}
N 700 380 760 380 {lab=bias1}
N 760 380 760 340 {lab=bias1}
N 760 380 800 380 {lab=bias1}
N 800 380 800 420 {lab=bias1}
N 800 380 900 380 {lab=bias1}
N 900 380 900 420 {lab=bias1}
C {sky130_fd_pr/res_high_po.sym} 800 450 0 0 {name=R13 W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 450 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 450 0 0 {name=R14 W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 450 0 0 {name=l39 lab=vss}
T {RF gate feeds, 20 kohm} 940 440 0 0 0.15 0.15 {}
N 800 480 800 520 {lab=g1p}
N 900 480 900 520 {lab=g1n}

T {Stage-2 replica loop} -260 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M21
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l41 lab=vss}
T {Replica: one 2 um finger of the six-finger stage-2 RF device. The kit bins it apart from the RF device, yet at this bias the RF device stays within 5.1 % of six times it at every corner (ff_cold the worst)} -260 1260 0 0 0.15 0.15 {}
N 20 1170 20 1000 {lab=iref2}
N 20 1000 20 950 {lab=iref2}
N 20 1000 220 1000 {lab=iref2}
N 220 1000 220 1020 {lab=iref2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1050 0 0 {name=M22
W=5
L=0.5
nf=1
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
C {devices/lab_pin.sym} 220 1050 0 1 {name=l42 lab=iref2}
T {Common gate: holds iref2 at the rail} 240 1070 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 950 0 0 {name=M23
W=5
L=0.5
nf=1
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
C {devices/lab_pin.sym} 420 920 0 0 {name=l43 lab=rail}
C {devices/lab_pin.sym} 420 950 0 1 {name=l44 lab=rail}
T {Matches M22} 440 900 0 0 0.15 0.15 {}
N 380 950 380 980 {lab=p2}
N 380 980 420 980 {lab=p2}
N 420 980 420 1030 {lab=p2}
N 420 1030 420 1100 {lab=p2}
N 420 1030 160 1030 {lab=p2}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l98 lab=p2}
N 160 1030 160 1050 {lab=p2}
N 160 1050 180 1050 {lab=p2}
C {sky130_fd_pr/nfet_01v8.sym} 400 1130 0 0 {name=M24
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
C {devices/lab_pin.sym} 380 1130 0 0 {name=l45 lab=nbias}
C {devices/lab_pin.sym} 420 1160 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l47 lab=vss}
T {12 uA at tt} 440 1120 0 0 0.15 0.15 {}
N 220 1080 220 1220 {lab=z2}
N 220 1220 220 1270 {lab=z2}
N 220 1220 300 1220 {lab=z2}
N 300 1220 560 1220 {lab=z2}
N 300 1220 300 1270 {lab=z2}
N 560 1220 560 1250 {lab=z2}
N 560 1250 580 1250 {lab=z2}
C {devices/lab_pin.sym} 560 1220 0 1 {name=l48 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M25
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
C {devices/lab_pin.sym} 180 1300 0 0 {name=l49 lab=nbias}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l51 lab=vss}
T {Load of M22, 12 uA} 40 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=C21 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l52 lab=vss}
T {7.2 pF in 4 units of 30 x 30 um, the loop's dominant pole} 320 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1250 0 0 {name=M27
W=2
L=0.75
nf=1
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
C {devices/lab_pin.sym} 620 1280 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l54 lab=bias2}
T {Follower, fed by M10 of the reference. At 2/0.75 its Vsg sets z2 high enough that M25 keeps its headroom at slow, cold corners up to 1.98 V (37 mV at 2/1 with the 6-unit reference), while M22 keeps its own at ss_hot (0.10 V at 5/0.5 on the 7-unit reference)} 640 1270 0 0 0.15 0.15 {}
N -20 1200 -60 1200 {lab=bias2}
N -60 1200 -60 1400 {lab=bias2}
N -60 1400 700 1400 {lab=bias2}
N 700 1400 700 1180 {lab=bias2}
N 700 1180 620 1180 {lab=bias2}
N 620 1180 620 1220 {lab=bias2}
N 700 1180 760 1180 {lab=bias2}
N 760 1180 760 1140 {lab=bias2}
N 760 1180 800 1180 {lab=bias2}
N 800 1180 800 1220 {lab=bias2}
N 800 1180 900 1180 {lab=bias2}
N 900 1180 900 1220 {lab=bias2}
C {sky130_fd_pr/res_high_po.sym} 800 1250 0 0 {name=R23 W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1250 0 0 {name=R24 W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l56 lab=vss}
T {RF gate feeds, 20 kohm} 940 1240 0 0 0.15 0.15 {}
N 800 1280 800 1320 {lab=g2p}
N 900 1280 900 1320 {lab=g2n}

T {Enable} 1300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=M16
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
C {devices/lab_pin.sym} 1420 120 0 0 {name=l57 lab=z1}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l58 lab=en_b}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M18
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
C {devices/lab_pin.sym} 1620 120 0 0 {name=l61 lab=bias1}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l62 lab=en_b}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l64 lab=vss}
T {Pull the stage-1 loop and, through R13 and R14, both RF gates to vss} 1400 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=M26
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
C {devices/lab_pin.sym} 1420 320 0 0 {name=l65 lab=z2}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l66 lab=en_b}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=M28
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
C {devices/lab_pin.sym} 1620 320 0 0 {name=l69 lab=bias2}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l70 lab=en_b}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l72 lab=vss}
T {The same for stage 2} 1400 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 550 0 0 {name=M9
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
C {devices/lab_pin.sym} 1420 520 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 650 0 0 {name=M10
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
C {devices/lab_pin.sym} 1420 680 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l76 lab=vss}
T {Enable inverter} 1440 590 0 0 0.15 0.15 {}
N 1380 550 1380 650 {lab=en}
N 1340 600 1380 600 {lab=en}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l77 lab=en}
N 1420 580 1420 600 {lab=en_b}
N 1420 600 1420 620 {lab=en_b}
N 1420 600 1500 600 {lab=en_b}
C {devices/lab_pin.sym} 1500 600 0 1 {name=l78 lab=en_b}
