v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA stage 1, transformer-feedback common source} -200 -300 0 0 0.5 0.5 {}
T {Gate and source coils, tanks and the interstage MIM are outside this cell.} -200 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} -160 -180 0 0 {name=p1 lab=gp}
C {devices/iopin.sym} -160 -160 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} -160 -140 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} -160 -120 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} -160 -100 0 0 {name=p5 lab=dp}
C {devices/iopin.sym} -160 -80 0 0 {name=p6 lab=dn}
C {devices/iopin.sym} -160 -60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -160 -40 0 0 {name=p8 lab=vss}


T {gate-source MIM, 0.2 pF: small, so the 50 ohm match needs only 0.53 nH of Ls + M, which the Z12 null also asks for; bottom plate on the source} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=gp}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 300 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 270 0 0 {name=l19 lab=gn}
C {devices/lab_pin.sym} 80 330 0 0 {name=l20 lab=sn}

T {drain-source MIM, 0.3 pF: makes Z12 of the device capacitive so that the source winding nulls it at n = 16.5 on the extracted core (-44.5 dB; on the schematic -45.1 dB against -37.6 dB without); it also tunes tank 1; bottom plate on the source} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=C12 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l45 lab=dp}
C {devices/lab_pin.sym} 0 -310 0 0 {name=l46 lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -340 0 0 {name=C13 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -370 0 0 {name=l47 lab=dn}
C {devices/lab_pin.sym} 80 -310 0 0 {name=l48 lab=sn}

T {drain shunt to the rail, two segments of 1.41 x 4.5 um in parallel a side (about 640 ohm): with the tank loss and the stage-2 input it sets the stage-1 load; the segments are longer than the unit so that stage 1 wins back the gain that the low-gain switch's off load on tank 1 costs} 400 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R1 W=1.41 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 400 330 0 0 {name=l101 lab=dp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 430 300 0 0 {name=R3 W=1.41 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 430 270 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 430 330 0 0 {name=l107 lab=dp}
C {devices/lab_pin.sym} 410 300 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 300 0 0 {name=R2 W=1.41 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 270 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 540 330 0 0 {name=l104 lab=dn}
C {devices/lab_pin.sym} 520 300 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 570 300 0 0 {name=R4 W=1.41 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 570 270 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 570 330 0 0 {name=l110 lab=dn}
C {devices/lab_pin.sym} 550 300 0 0 {name=l111 lab=vss}

T {local decoupling of the rail for the tank returns, 20 pF in 16 units of 25 x 25 um} 700 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 700 330 0 0 {name=l32 lab=vss}
