# Stage-2 RF device

source [file join [file dirname [info script]] common.tcl]

# Place 6 fingers of 2 um between a grounded dummy finger at each end
load lna_rf2 -silent
set gate -3.5
device nfet_01v8 m2 0 0 {w 2 l 0.15 nf 8 viagl 100 viagr 100 viagt 0 viagb 0}
strap m2 {2 4 6} 0.05 0.55 "" 5.5
strap m2 {0 1 3 5 7 8} -0.75 -0.15 "" 4.0
set yt [gatebar m2 1 5 1 $gate]
set yb [gatebar m2 2 6 -1 $gate]
dummytie m2 0 -1 -1
dummytie m2 7 1 1

# Join the gate bars
via $gate $yt 2 3
via $gate $yb 2 3
wire metal3 0.5 $gate $yb $gate $yt

# Bring the source out
rect metal2 3.0 -1.14 4.0 -0.15
foreach x {3.2 3.8} {
    foreach y {-0.95 -0.45} {via $x $y 2 3}
}

# Keep the drain's cuts 1.34 um off the MIM, whose capm rule counts the drain's metal3 as unrelated.
rect metal2 4.5 0.05 5.5 1.0
foreach x {4.75 5.25} {
    foreach y {0.3 0.8} {via $x $y 2 4}
}
wire metal4 1.0 4.75 0.3 7.2 0.3

# Label the pins
pin g metal3 [expr {$gate - 0.25}] [expr {$yb - 0.1}] [expr {$gate + 0.25}] $yt
pin d metal4 6.2 -0.2 7.2 0.8
pin s metal3 3.0 -1.2 4.0 -0.2
pin vss metal1 -2.605 -0.5 -2.375 0.5
finish lna_rf2
