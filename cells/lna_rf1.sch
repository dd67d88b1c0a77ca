v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA stage-1 RF device} -200 -300 0 0 0.5 0.5 {}
T {One side of stage 1. Its gate resistance, from the fingers drawn here, is written into the level above.} -200 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} -160 -180 0 0 {name=p1 lab=g}
C {devices/iopin.sym} -160 -160 0 0 {name=p2 lab=d}
C {devices/iopin.sym} -160 -140 0 0 {name=p3 lab=s}
C {devices/iopin.sym} -160 -120 0 0 {name=p4 lab=vss}
T {row-end dummies, a 1.5 um finger grounded at each end of the diffusion, source on both sides} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
W=3
L=0.15
nf=2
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=s}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=s}
T {RF device, 72 um in 48 fingers of 1.5 um, eight times its six-finger replica. Short fingers, each contacted at one end, keep the gate resistance near 6.4 ohm, which costs 0.07 dB of NF at tt} 80 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 0 {name=M1
W=72
L=0.15
nf=48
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
C {devices/lab_pin.sym} 120 0 0 0 {name=l5 lab=g}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l6 lab=d}
C {devices/lab_pin.sym} 160 0 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 160 30 0 0 {name=l8 lab=s}
