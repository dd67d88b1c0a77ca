v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA core symbol netlist test} -160 -260 0 0 0.4 0.4 {}
C {cells/lna_core.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} -160 -130 0 0 {name=p1 lab=top_inp}
C {devices/iopin.sym} -160 -110 0 0 {name=p2 lab=top_inn}
C {devices/iopin.sym} -160 -70 0 0 {name=p3 lab=top_in1p}
C {devices/iopin.sym} -160 -50 0 0 {name=p4 lab=top_in1n}
C {devices/iopin.sym} -160 -30 0 0 {name=p5 lab=top_g1p}
C {devices/iopin.sym} -160 -10 0 0 {name=p6 lab=top_g1n}
C {devices/iopin.sym} -160 10 0 0 {name=p7 lab=top_s1p}
C {devices/iopin.sym} -160 30 0 0 {name=p8 lab=top_s1n}
C {devices/iopin.sym} -160 50 0 0 {name=p9 lab=top_d1p}
C {devices/iopin.sym} -160 70 0 0 {name=p10 lab=top_d1n}
C {devices/iopin.sym} 160 -70 0 1 {name=p11 lab=top_in2p}
C {devices/iopin.sym} 160 -50 0 1 {name=p12 lab=top_in2n}
C {devices/iopin.sym} 160 -30 0 1 {name=p13 lab=top_g2p}
C {devices/iopin.sym} 160 -10 0 1 {name=p14 lab=top_g2n}
C {devices/iopin.sym} 160 10 0 1 {name=p15 lab=top_s2p}
C {devices/iopin.sym} 160 30 0 1 {name=p16 lab=top_s2n}
C {devices/iopin.sym} 160 50 0 1 {name=p17 lab=top_d2p}
C {devices/iopin.sym} 160 70 0 1 {name=p18 lab=top_d2n}
C {devices/iopin.sym} 160 -130 0 1 {name=p19 lab=top_outp}
C {devices/iopin.sym} 160 -110 0 1 {name=p20 lab=top_outn}
C {devices/iopin.sym} -160 110 0 0 {name=p21 lab=top_en}
C {devices/iopin.sym} -160 130 0 0 {name=p22 lab=top_lg}
C {devices/iopin.sym} 0 -180 0 0 {name=p23 lab=top_vdd}
C {devices/iopin.sym} 160 110 0 1 {name=p24 lab=top_rail}
C {devices/iopin.sym} 0 180 0 0 {name=p25 lab=top_vss}
