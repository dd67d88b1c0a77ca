v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path [lindex [lsearch -inline -glob -index 1 [xschem symbols] *lna_core.sym] 1]]]/../spice/lna_core.spice])"
}
G {}
V {}
S {}
E {}
L 4 -140 -160 140 -160 {}
L 4 140 -160 140 160 {}
L 4 140 160 -140 160 {}
L 4 -140 160 -140 -160 {}
L 4 -160 -130 -140 -130 {}
L 4 -160 -110 -140 -110 {}
L 4 -160 -70 -140 -70 {}
L 4 -160 -50 -140 -50 {}
L 4 -160 -30 -140 -30 {}
L 4 -160 -10 -140 -10 {}
L 4 -160 10 -140 10 {}
L 4 -160 30 -140 30 {}
L 4 -160 50 -140 50 {}
L 4 -160 70 -140 70 {}
L 4 140 -70 160 -70 {}
L 4 140 -50 160 -50 {}
L 4 140 -30 160 -30 {}
L 4 140 -10 160 -10 {}
L 4 140 10 160 10 {}
L 4 140 30 160 30 {}
L 4 140 50 160 50 {}
L 4 140 70 160 70 {}
L 4 140 -130 160 -130 {}
L 4 140 -110 160 -110 {}
L 4 -160 110 -140 110 {}
L 4 -160 130 -140 130 {}
L 4 0 -180 0 -160 {}
L 4 140 110 160 110 {}
L 4 0 160 0 180 {}
B 5 -162.5 -132.5 -157.5 -127.5 {name=inp dir=in}
B 5 -162.5 -112.5 -157.5 -107.5 {name=inn dir=in}
B 5 -162.5 -72.5 -157.5 -67.5 {name=in1p dir=inout}
B 5 -162.5 -52.5 -157.5 -47.5 {name=in1n dir=inout}
B 5 -162.5 -32.5 -157.5 -27.5 {name=g1p dir=inout}
B 5 -162.5 -12.5 -157.5 -7.5 {name=g1n dir=inout}
B 5 -162.5 7.5 -157.5 12.5 {name=s1p dir=inout}
B 5 -162.5 27.5 -157.5 32.5 {name=s1n dir=inout}
B 5 -162.5 47.5 -157.5 52.5 {name=d1p dir=inout}
B 5 -162.5 67.5 -157.5 72.5 {name=d1n dir=inout}
B 5 157.5 -72.5 162.5 -67.5 {name=in2p dir=inout}
B 5 157.5 -52.5 162.5 -47.5 {name=in2n dir=inout}
B 5 157.5 -32.5 162.5 -27.5 {name=g2p dir=inout}
B 5 157.5 -12.5 162.5 -7.5 {name=g2n dir=inout}
B 5 157.5 7.5 162.5 12.5 {name=s2p dir=inout}
B 5 157.5 27.5 162.5 32.5 {name=s2n dir=inout}
B 5 157.5 47.5 162.5 52.5 {name=d2p dir=inout}
B 5 157.5 67.5 162.5 72.5 {name=d2n dir=inout}
B 5 157.5 -132.5 162.5 -127.5 {name=outp dir=out}
B 5 157.5 -112.5 162.5 -107.5 {name=outn dir=out}
B 5 -162.5 107.5 -157.5 112.5 {name=en dir=in}
B 5 -162.5 127.5 -157.5 132.5 {name=lg dir=in}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 157.5 107.5 162.5 112.5 {name=rail dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {inp} -135 -136 0 0 0.2 0.2 {}
T {inn} -135 -116 0 0 0.2 0.2 {}
T {in1p} -135 -76 0 0 0.2 0.2 {}
T {in1n} -135 -56 0 0 0.2 0.2 {}
T {g1p} -135 -36 0 0 0.2 0.2 {}
T {g1n} -135 -16 0 0 0.2 0.2 {}
T {s1p} -135 4 0 0 0.2 0.2 {}
T {s1n} -135 24 0 0 0.2 0.2 {}
T {d1p} -135 44 0 0 0.2 0.2 {}
T {d1n} -135 64 0 0 0.2 0.2 {}
T {in2p} 135 -76 0 1 0.2 0.2 {}
T {in2n} 135 -56 0 1 0.2 0.2 {}
T {g2p} 135 -36 0 1 0.2 0.2 {}
T {g2n} 135 -16 0 1 0.2 0.2 {}
T {s2p} 135 4 0 1 0.2 0.2 {}
T {s2n} 135 24 0 1 0.2 0.2 {}
T {d2p} 135 44 0 1 0.2 0.2 {}
T {d2n} 135 64 0 1 0.2 0.2 {}
T {outp} 135 -136 0 1 0.2 0.2 {}
T {outn} 135 -116 0 1 0.2 0.2 {}
T {en} -135 104 0 0 0.2 0.2 {}
T {lg} -135 124 0 0 0.2 0.2 {}
T {vdd} -10 -155 0 0 0.2 0.2 {}
T {rail} 135 104 0 1 0.2 0.2 {}
T {vss} -10 140 0 0 0.2 0.2 {}
T {@symname} -37 -10 0 0 0.3 0.3 {}
T {@name} -140 -180 0 0 0.2 0.2 {}
