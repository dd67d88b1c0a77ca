v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA symbol netlist test} -160 -260 0 0 0.4 0.4 {}
C {cells/lna.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} -120 -60 0 0 {name=p1 lab=top_inp}
C {devices/iopin.sym} -120 -40 0 0 {name=p2 lab=top_inn}
C {devices/iopin.sym} 120 -60 0 1 {name=p3 lab=top_outp}
C {devices/iopin.sym} 120 -40 0 1 {name=p4 lab=top_outn}
C {devices/iopin.sym} -120 40 0 0 {name=p5 lab=top_en}
C {devices/iopin.sym} -120 60 0 0 {name=p6 lab=top_lg}
C {devices/iopin.sym} 0 -120 0 0 {name=p7 lab=top_vdd}
C {devices/iopin.sym} -20 120 0 0 {name=p8 lab=top_vss}
C {devices/iopin.sym} 20 120 0 1 {name=p9 lab=top_vss1}
