v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA stage 2, transformer-feedback common source} -200 -300 0 0 0.5 0.5 {}
T {Gate and source coils, tanks and the output DC blocks are outside this cell. No gate-source MIM: any added Cgs shrinks the capacitive part of Z12 that the null needs.} -200 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} -160 -140 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} -160 -120 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} -160 -100 0 0 {name=p5 lab=dp}
C {devices/iopin.sym} -160 -80 0 0 {name=p6 lab=dn}
C {devices/iopin.sym} -160 -60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -160 -40 0 0 {name=p8 lab=vss}


T {drain-source MIM, 0.2 pF, with its damping resistor: makes Z12 of the device capacitive so that the source winding nulls it at n = 4.1 on the extracted core; it is also the whole tuning capacitance of tank 2; bottom plate on the resistor} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C12 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=dp}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=dampp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 300 0 0 {name=C13 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 270 0 0 {name=l19 lab=dn}
C {devices/lab_pin.sym} 80 330 0 0 {name=l20 lab=dampn}

T {Cds damping, six unit segments in parallel (about 170 ohm a side): without it the drain feeds the gate through Cds and the source winding, and stage-2 K falls to 0.26 near 7 GHz} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -340 0 0 {name=R11 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l200 lab=dampp}
C {devices/lab_pin.sym} 0 -310 0 0 {name=l201 lab=sp}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 30 -340 0 0 {name=R12 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 30 -370 0 0 {name=l203 lab=dampp}
C {devices/lab_pin.sym} 30 -310 0 0 {name=l204 lab=sp}
C {devices/lab_pin.sym} 10 -340 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 60 -340 0 0 {name=R13 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 -370 0 0 {name=l206 lab=dampp}
C {devices/lab_pin.sym} 60 -310 0 0 {name=l207 lab=sp}
C {devices/lab_pin.sym} 40 -340 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 90 -340 0 0 {name=R14 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 90 -370 0 0 {name=l209 lab=dampp}
C {devices/lab_pin.sym} 90 -310 0 0 {name=l210 lab=sp}
C {devices/lab_pin.sym} 70 -340 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 -340 0 0 {name=R15 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l212 lab=dampp}
C {devices/lab_pin.sym} 120 -310 0 0 {name=l213 lab=sp}
C {devices/lab_pin.sym} 100 -340 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 -340 0 0 {name=R16 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -370 0 0 {name=l215 lab=dampp}
C {devices/lab_pin.sym} 150 -310 0 0 {name=l216 lab=sp}
C {devices/lab_pin.sym} 130 -340 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 -340 0 0 {name=R17 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -370 0 0 {name=l218 lab=dampn}
C {devices/lab_pin.sym} 180 -310 0 0 {name=l219 lab=sn}
C {devices/lab_pin.sym} 160 -340 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 210 -340 0 0 {name=R18 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 210 -370 0 0 {name=l221 lab=dampn}
C {devices/lab_pin.sym} 210 -310 0 0 {name=l222 lab=sn}
C {devices/lab_pin.sym} 190 -340 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 -340 0 0 {name=R19 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -370 0 0 {name=l224 lab=dampn}
C {devices/lab_pin.sym} 240 -310 0 0 {name=l225 lab=sn}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 270 -340 0 0 {name=R20 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 270 -370 0 0 {name=l227 lab=dampn}
C {devices/lab_pin.sym} 270 -310 0 0 {name=l228 lab=sn}
C {devices/lab_pin.sym} 250 -340 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -340 0 0 {name=R21 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l230 lab=dampn}
C {devices/lab_pin.sym} 300 -310 0 0 {name=l231 lab=sn}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 330 -340 0 0 {name=R22 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 330 -370 0 0 {name=l233 lab=dampn}
C {devices/lab_pin.sym} 330 -310 0 0 {name=l234 lab=sn}
C {devices/lab_pin.sym} 310 -340 0 0 {name=l235 lab=vss}

T {drain shunt to the rail, one unit segment (about 1 kohm a side): with the mixer input it sets the stage-2 load, which rises with R while the stage-2 gm falls as 1/R; one segment rather than two wins back the 1 dB that the gate resistances and RF lines cost, in stage 2, where it leaves the IIP3 alone} 400 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R1 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 400 330 0 0 {name=l101 lab=dp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 300 0 0 {name=R6 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 0 {name=l122 lab=dn}
C {devices/lab_pin.sym} 600 300 0 0 {name=l123 lab=vss}

T {local decoupling of the rail for the tank returns, 20 pF in 16 units of 25 x 25 um} 900 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 900 330 0 0 {name=l32 lab=vss}
