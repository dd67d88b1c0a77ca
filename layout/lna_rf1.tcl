# Stage-1 RF device

source [file join [file dirname [info script]] common.tcl]

# gate bars on metal1 to metal3 over fingers i0..i1, out to x1; returns the y of the bar's centre
proc widebar {name i0 i1 side x1} {
    set y [gatebar $name $i0 $i1 $side $x1]
    set ya [expr {$y - $side * 0.16}]
    set yc [expr {$y - $side * 0.07}]
    set yb [expr {$y + $side * 1.84}]
    set xa [expr {min($x1, [finger $name $i0] - 0.145)}]
    set xb [expr {max($x1, [finger $name $i1] + 0.145)}]
    rect metal2 $xa $ya $xb $yb
    rect metal3 $xa $yc $xb $yb
    for {set x [expr {$xa + 0.3}]} {$x <= $xb - 0.3} {set x [expr {$x + 0.6}]} {
        rect via2 [expr {$x - 0.14}] [expr {min($yc,$yb) + 0.1}] [expr {$x + 0.14}] [expr {max($yc,$yb) - 0.1}]
    }
    return [expr {($ya + $yb) / 2.0}]
}

# Place 48 fingers of 1.5 um between a grounded dummy finger at each end
load lna_rf1 -silent
set in -15.3
set out 14.5
device nfet_01v8 m1 0 0 {w 1.5 l 0.15 nf 50 viagl 100 viagr 100 viagt 0 viagb 0}
set drains {}
set sources {0 50}
for {set k 1} {$k < 50} {incr k 2} {lappend sources $k}
for {set k 2} {$k < 50} {incr k 2} {lappend drains $k}

# Keep the drain strap on metal2 alone and narrow, because the gate bars run beside it the
# whole length of the row and any more drain metal there adds to Cgd.
strap m1 $drains 0.15 0.5 "" $out
strap m1 $sources -0.65 -0.15
via $out 0.3 2 4
foreach x {-1 0 1} {via $x -0.4 2 4}

# Join the gate bars at the inner end
set yt [widebar m1 1 47 1 $in]
set yb [widebar m1 2 48 -1 $in]
rect metal3 [expr {$in - 0.5}] $yb [expr {$in + 0.5}] $yt
dummytie m1 0 -1 -1
dummytie m1 49 1 1

# Label the pins
pin g metal3 [expr {$in - 0.5}] -0.5 [expr {$in + 0.5}] 0.5
pin d metal4 [expr {$out - 0.4}] -0.1 [expr {$out + 0.4}] 0.7
pin s metal4 -1.4 -0.8 1.4 0.0
set ring [expr {[stripe m1 0] - 0.57}]
pin vss metal1 [expr {$ring - 0.115}] -0.5 [expr {$ring + 0.115}] 0.5
finish lna_rf1
