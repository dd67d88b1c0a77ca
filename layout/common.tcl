# Layout helpers

drc off
units microns

# Every coordinate is in um, offset by (ox, oy) for a block drawn in its own frame
set ox 0
set oy 0
set devs {}
set frames {}

proc rect {layer x1 y1 x2 y2} {
    global ox oy
    set x1 [expr {$x1 + $ox}]
    set x2 [expr {$x2 + $ox}]
    set y1 [expr {$y1 + $oy}]
    set y2 [expr {$y2 + $oy}]
    box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}

# horizontal or vertical wire of a given width between two points on its centre line
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# stacked via from metal a up to metal b at a point
proc via {x y from to} {
    set cut {1 via1 2 via2 3 via3 4 via4}
    set cuthalf {1 0.13 2 0.14 3 0.16 4 0.59}
    set padhalf {1 0.16 2 0.19 3 0.25 4 0.25 5 0.8}
    set metal {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
    for {set m $from} {$m < $to} {incr m} {
        set c [dict get $cuthalf $m]
        foreach n [list $m [expr {$m + 1}]] {
            set h [dict get $padhalf $n]
            if {$m == 4} {set h 0.8}
            rect [dict get $metal $n] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
        rect [dict get $cut $m] [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}

# Tables of stacked vias (x, y, from, to), rectangles (x1, y1, x2, y2) and wires (x1, y1, x2, y2),
# with every x multiplied by s to draw the table on either side of the axis
proc vias {table {s 1}} {
    foreach {x y from to} $table {via [expr {$s * $x}] $y $from $to}
}

proc rects {layer table {s 1}} {
    foreach {x1 y1 x2 y2} $table {rect $layer [expr {$s * $x1}] $y1 [expr {$s * $x2}] $y2}
}

proc wires {layer width table {s 1}} {
    foreach {x1 y1 x2 y2} $table {wire $layer $width [expr {$s * $x1}] $y1 [expr {$s * $x2}] $y2}
}

# kit device (gen without the sky130_fd_pr__ prefix) centred at (cx, cy), mirrored about its
# vertical axis if flip is set
proc device {gen name cx cy params {flip 0}} {
    global devs ox oy
    set gen sky130_fd_pr__$gen
    box 0um 0um 0um 0um
    set p [sky130::${gen}_defaults]
    foreach {k v} $params {dict set p $k $v}
    magic::gencell sky130::$gen $name {*}$p
    select cell $name
    set b [box values]
    set dx [expr {$cx + $ox - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$cy + $oy - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move e [format %.3fum $dx]
    move n [format %.3fum $dy]
    if {$flip} {sideways}
    select clear
    dict set p cx $cx
    dict set p cy $cy
    dict set p gen $gen
    dict set devs $name $p
}

# x of source/drain stripe k of a MOS
proc stripe {name k} {
    global devs
    set d [dict get $devs $name]
    set l [dict get $d l]
    set nf [dict get $d nf]
    set pitch [expr {$l + 0.29}]
    if {$l < 0.2 && $nf > 1} {set pitch 0.48}
    return [expr {[dict get $d cx] + ($k - $nf / 2.0) * $pitch}]
}

# join stripes to an m2 strap between y1 and y2 (relative to the device centre)
proc strap {name stripes y1 y2 {x1 ""} {x2 ""}} {
    global devs
    set d [dict get $devs $name]
    set cy [dict get $d cy]
    set xs {}
    foreach k $stripes {
        set x [stripe $name $k]
        lappend xs $x
        rect via1 [expr {$x - 0.13}] [expr {$cy + $y1 + 0.03}] [expr {$x + 0.13}] [expr {$cy + $y2 - 0.03}]
        rect metal1 [expr {$x - 0.13}] [expr {$cy + $y1}] [expr {$x + 0.13}] [expr {$cy + $y2}]
    }
    if {$x1 eq ""} {set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]}
    if {$x2 eq ""} {set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]}
    rect metal2 $x1 [expr {$cy + $y1}] $x2 [expr {$cy + $y2}]
}

# x of the centre of finger i
proc finger {name i} {
    return [expr {([stripe $name $i] + [stripe $name [expr {$i + 1}]]) / 2.0}]
}

# m1 and m2 bar over the gate pads of fingers i0..i1 on one side (1 top, -1 bottom), out to x1 and x2
proc gatebar {name i0 i1 side {x1 ""} {x2 ""}} {
    global devs
    set d [dict get $devs $name]
    set off 0.16
    if {[string match *pfet* [dict get $d gen]]} {set off 0.205}
    set l [dict get $d l]
    set half [expr {max(0.145, $l / 2.0 - 0.02)}]
    set ya [expr {[dict get $d cy] + $side * ([dict get $d w] / 2.0 + $off)}]
    set yb [expr {$ya + $side * 0.32}]
    set xa [expr {[finger $name $i0] - $half}]
    set xb [expr {[finger $name $i1] + $half}]
    if {$xb - $xa < 0.34} {
        set xm [expr {($xa + $xb) / 2.0}]
        set xa [expr {$xm - 0.17}]
        set xb [expr {$xm + 0.17}]
    }
    rect metal1 $xa $ya $xb $yb
    for {set x [expr {$xa + 0.17}]} {$x <= $xb - 0.17} {set x [expr {$x + 0.6}]} {
        rect via1 [expr {$x - 0.13}] [expr {min($ya,$yb) + 0.03}] [expr {$x + 0.13}] [expr {max($ya,$yb) - 0.03}]
    }
    if {$x1 eq ""} {set x1 $xa}
    if {$x2 eq ""} {set x2 $xb}
    rect metal2 [expr {min($x1,$xa)}] $ya [expr {max($x2,$xb)}] $yb
    return [expr {($ya + $yb) / 2.0}]
}

# tie the gate pad of finger i (pad on side 1 top or -1 bottom) to the guard ring's m1 on side dir (-1 left, 1 right)
proc dummytie {name i side dir} {
    global devs
    set d [dict get $devs $name]
    set w2 [expr {[dict get $d w] / 2.0}]
    set ring [expr {[stripe $name [expr {$dir < 0 ? 0 : [dict get $d nf]}]] + $dir * 0.57}]
    set y [expr {[dict get $d cy] + $side * ($w2 + 0.275)}]
    rect metal1 [finger $name $i] [expr {$y - 0.115}] $ring [expr {$y + 0.115}]
}

# nets of the stripes of a shared-source row: the source on every even stripe, the drains in turn
proc stripe_nets {source nf drains} {
    set stripes [dict create $source {}]
    for {set k 0} {$k <= $nf} {incr k 2} {dict lappend stripes $source $k}
    set k 1
    foreach net $drains {
        dict lappend stripes $net $k
        incr k 2
    }
    return $stripes
}

# strap or bar ends that reach out to x on its side of the device, for strap and gatebar
proc reach {name x} {
    global devs
    return [expr {$x < [dict get $devs $name cx] ? [list $x {}] : [list {} $x]}]
}

# single-finger nfets and pfets in rows, each stripe brought out sideways on metal1
proc logic {rows} {
    foreach {gen y params devices} $rows {
        foreach {name x w} $devices {
            device $gen $name $x $y [list w $w l 0.15 nf 1 {*}$params]
            rect metal1 [expr {$x - 1.28}] [expr {$y - 0.115}] [expr {[stripe $name 0] + 0.115}] [expr {$y + 0.115}]
            rect metal1 [expr {[stripe $name 1] - 0.115}] [expr {$y - 0.115}] [expr {$x + 1.28}] [expr {$y + 0.115}]
        }
    }
}

# nx unit segments side by side in one guard ring, their ends joined on metal1 below and above
proc segments {name cx cy nx flip {length 3.5}} {
    device res_high_po_1p41 $name $cx $cy [list l $length nx $nx viagl 100 viagr 100] $flip
    set half [expr {($nx - 1) * 0.945 + 0.655}]
    set inner [expr {$length / 2.0 - 0.055}]
    set outer [expr {$length / 2.0 + 2.05}]
    rect metal1 [expr {$cx - $half}] [expr {$cy - $outer}] [expr {$cx + $half}] [expr {$cy - $inner}]
    rect metal1 [expr {$cx - $half}] [expr {$cy + $inner}] [expr {$cx + $half}] [expr {$cy + $outer}]
}

# join the bottom plates of a two-column MIM array across its column gap
proc join_plates {cx cy h} {
    rect metal3 [expr {$cx - 0.7}] [expr {$cy - $h / 2.0 + 0.6}] [expr {$cx + 0.7}] [expr {$cy + $h / 2.0 - 0.6}]
}

# metal3 risers 0.4 um wide from a table of x, y1, m1, y2 and m2, each end stacked to its metal
proc risers {table} {
    foreach {x y1 m1 y2 m2} $table {
        if {$m1 != 3} {via $x $y1 [expr {min($m1, 3)}] [expr {max($m1, 3)}]}
        wire metal3 0.4 $x $y1 $x $y2
        if {$m2 != 3} {via $x $y2 [expr {min($m2, 3)}] [expr {max($m2, 3)}]}
    }
}

# metal4 runs 0.4 um wide from a table of x1, y, x2 and the metal stacked up from at x1
proc runs {table} {
    foreach {x1 y x2 from} $table {
        via $x1 $y $from 4
        via $x2 $y 3 4
        rect metal4 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    }
}

# metal3 from (x0, y0) to (x0, y1), metal2 across to x1, metal3 on to (x1, y2)
proc jog {x0 y0 y1 x1 y2} {
    wire metal3 0.4 $x0 $y0 $x0 $y1
    via $x0 $y1 2 3
    wire metal2 0.4 $x0 $y1 $x1 $y1
    via $x1 $y1 2 3
    wire metal3 0.4 $x1 $y1 $x1 $y2
}

# labelled exit stub
proc stub {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# labelled port on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# place a cell with its origin at (cx, cy), mirrored about its own y axis if flip is set
proc place {cell name cx cy {flip 0}} {
    global frames
    box 0um 0um 0um 0um
    getcell $cell
    identify $name
    set b [dict get $frames $cell]
    set mx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set my [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    if {$flip} {
        sideways
        set mx [expr {-$mx}]
    }
    set p [box values]
    move e [format %.3fum [expr {$cx + $mx - ([lindex $p 0] + [lindex $p 2]) / 2.0}]]
    move n [format %.3fum [expr {$cy + $my - ([lindex $p 1] + [lindex $p 3]) / 2.0}]]
    select clear
}

# record the loaded cell's frame for place
proc frame {cell} {
    global frames
    select top cell
    dict set frames $cell [box values]
    select clear
}

# x of the top-plate bridges of a two-column MIM array centred at cx
proc bridges {cx w flip} {
    set f [expr {$flip ? -1 : 1}]
    return [list [expr {$cx - $f * ($w / 2.0 + 2.26)}] [expr {$cx + $f * ($w / 2.0 + 0.8)}]]
}

# the core's ports, labelled on metal at its edge
proc pins {} {
    foreach s {-1 1} {
        set t [expr {$s < 0 ? "p" : "n"}]
        set edge [expr {$s * 200}]
        set inner [expr {$s * 199}]
        set xin [lindex [bridges [expr {$s * 90}] 27.3 [expr {$s < 0}]] 0]
        pin in$t metal3 [expr {$s * 105.2 - 1.5}] 0 [expr {$s * 105.2 + 1.5}] 1
        pin in1$t metal4 [expr {$xin - 1.0}] 0 [expr {$xin + 1.0}] 1
        pin g1$t metal3 [expr {$s * 6.2 - 1.0}] 0 [expr {$s * 6.2 + 1.0}] 1
        pin s1$t metal4 [expr {$s * 21.5 - 1.5}] 0 [expr {$s * 21.5 + 1.5}] 1
        pin d1$t metal5 [expr {$s * 36 - 2.0}] 0 [expr {$s * 36 + 2.0}] 1
        pin in2$t metal5 $inner 88 $edge 92
        pin g2$t metal5 $inner 248.85 $edge 256.85
        pin s2$t metal5 $inner 285.25 $edge 293.25
        pin d2$t metal4 [expr {$s * 164.25}] 359 [expr {$s * 167.25}] 360
        pin out$t metal4 [expr {$s * 177.25}] 359 [expr {$s * 178.75}] 360
        pin rail metal5 $inner 110.5 $edge 113.5
        pin vss metal3 $inner 2.5 $edge 357.5
        pin vdd metal5 $inner 128.2 $edge 129.8
    }
    pin en metal2 199 130.25 200 130.75
    pin lg metal2 199 131.25 200 131.75
}

# Write the cell once and before any DRC run, then quit: Magic drops the resistor implant from
# a cell's later output, after a DRC run or a second write.
proc finish {cell} {
    file mkdir build/layout
    load $cell
    select top cell
    gds write build/layout/$cell.gds
    puts "$cell: wrote build/layout/$cell.gds"
    quit -noprompt
}
