v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA coupling capacitors} -200 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -160 -260 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -160 -240 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -160 -220 0 0 {name=p3 lab=in1p}
C {devices/iopin.sym} -160 -200 0 0 {name=p4 lab=in1n}
C {devices/iopin.sym} -160 -180 0 0 {name=p5 lab=d1p}
C {devices/iopin.sym} -160 -160 0 0 {name=p6 lab=d1n}
C {devices/iopin.sym} -160 -140 0 0 {name=p7 lab=in2p}
C {devices/iopin.sym} -160 -120 0 0 {name=p8 lab=in2n}
C {devices/iopin.sym} -160 -100 0 0 {name=p9 lab=d2p}
C {devices/iopin.sym} -160 -80 0 0 {name=p10 lab=d2n}
C {devices/iopin.sym} -160 -60 0 0 {name=p11 lab=outp}
C {devices/iopin.sym} -160 -40 0 0 {name=p12 lab=outn}
C {devices/iopin.sym} -160 -20 0 0 {name=p13 lab=vss}

T {input DC blocks, 6 pF in 4 units of 27.3 x 27.3 um: 10 ohm of reactance in series with the 50 ohm source; top plate on the gate coil} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C1 model=cap_mim_m3_1 W=27.3 L=27.3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l1 lab=in1p}
C {devices/lab_pin.sym} 0 180 0 0 {name=l2 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 150 0 0 {name=C2 model=cap_mim_m3_1 W=27.3 L=27.3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 80 120 0 0 {name=l3 lab=in1n}
C {devices/lab_pin.sym} 80 180 0 0 {name=l4 lab=inn}

T {interstage MIMs, 0.5 pF: couple tank 1 into the stage-2 gate coil, a divider with the stage-2 input that sets part of the gain} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 150 0 0 {name=C3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 120 0 0 {name=l5 lab=in2p}
C {devices/lab_pin.sym} 240 180 0 0 {name=l6 lab=d1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 150 0 0 {name=C4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l7 lab=in2n}
C {devices/lab_pin.sym} 320 180 0 0 {name=l8 lab=d1n}

T {output DC blocks, 0.45 pF: about 145 ohm in series with the mixer input, so the power that reaches the mixer rises with the MIM value and offsets the tank detuning of the cap corner (S21 at cap high +0.22/-0.23 dB at 2.4/2.5 GHz, against -0.34/-0.63 dB with 2 pF); they also keep the mixer's 100 ohm off the tank's DC path} 480 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 150 0 0 {name=C5 model=cap_mim_m3_1 W=14.8 L=14.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 120 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 480 180 0 0 {name=l10 lab=d2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 150 0 0 {name=C6 model=cap_mim_m3_1 W=14.8 L=14.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 120 0 0 {name=l11 lab=outn}
C {devices/lab_pin.sym} 560 180 0 0 {name=l12 lab=d2n}
