v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path [lindex [lsearch -inline -glob -index 1 [xschem symbols] *lna.sym] 1]]]/../spice/lna.spice])"
}
G {}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 0 -120 0 -100 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=outp dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=outn dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=en dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=lg dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=vss dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=vss1 dir=inout}
T {inp} -95 -66 0 0 0.2 0.2 {}
T {inn} -95 -46 0 0 0.2 0.2 {}
T {outp} 95 -66 0 1 0.2 0.2 {}
T {outn} 95 -46 0 1 0.2 0.2 {}
T {en} -95 34 0 0 0.2 0.2 {}
T {lg} -95 54 0 0 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -30 80 0 0 0.2 0.2 {}
T {vss1} 10 80 0 0 0.2 0.2 {}
T {@symname} -17 -10 0 0 0.3 0.3 {}
T {@name} -100 -120 0 0 0.2 0.2 {}
