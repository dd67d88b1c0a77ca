# LNA core layout

# Geometry helpers, all in um, offset by (ox, oy) for a block drawn in its own frame
set ox 0
set oy 0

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

# kit device centred at (cx, cy), turned a quarter clockwise if turn is set
proc device {gen name cx cy params {flip 0}} {
    global devs ox oy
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

# labelled port on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# RF device cells, drawn at the origin with the gate joiner at x = in and the drain exit at x = out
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

# record a finished cell's frame for place
proc frame {cell} {
    global frames
    select top cell
    dict set frames $cell [box values]
    select clear
}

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

# Stage-1 device: 48 fingers of 1.5 um between a grounded dummy finger at each end
proc rf1_cell {} {
    load lna_rf1 -silent
    set in -15.3
    set out 14.5
    device sky130_fd_pr__nfet_01v8 m1 0 0 {w 1.5 l 0.15 nf 50 viagl 100 viagr 100 viagt 0 viagb 0}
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

    # gate bars joined at the inner end
    set yt [widebar m1 1 47 1 $in]
    set yb [widebar m1 2 48 -1 $in]
    rect metal3 [expr {$in - 0.5}] $yb [expr {$in + 0.5}] $yt
    dummytie m1 0 -1 -1
    dummytie m1 49 1 1

    pin g metal3 [expr {$in - 0.5}] -0.5 [expr {$in + 0.5}] 0.5
    pin d metal4 [expr {$out - 0.4}] -0.1 [expr {$out + 0.4}] 0.7
    pin s metal4 -1.4 -0.8 1.4 0.0
    set ring [expr {[stripe m1 0] - 0.57}]
    pin vss metal1 [expr {$ring - 0.115}] -0.5 [expr {$ring + 0.115}] 0.5
    frame lna_rf1
}

# Stage 1, in the core's frame
proc stage1_side {s} {
    set t [expr {$s < 0 ? "p" : "n"}]
    set flip [expr {$s < 0}]
    set y0 40
    set out [expr {$s * 36}]
    set in [expr {$s * 6.2}]
    set xs [expr {$s * 21.5}]

    # guard ring sides down to the ground bar
    foreach x [list [expr {$s * 8.93}] [expr {$s * 34.07}]] {
        wire metal1 0.23 $x 35.5 $x 39
    }

    # gate line from the pin, 2 um up to the device, then the feed
    rect metal3 [expr {$in - 1}] 0 [expr {$in + 1}] [expr {$y0 + 3}]
    wire metal3 0.5 $in [expr {$y0 + 3}] $in 74

    # source line on metal4 from the device down to the pin
    rect metal4 [expr {$xs - 1.5}] 0 [expr {$xs + 1.5}] [expr {$y0 - 0.4}]

    # gate-source MIM, bottom plate bridged to the source line
    device sky130_fd_pr__cap_mim_m3_1 c1$t [expr {$s * 14.5}] 22 {w 9.85 l 9.85} $flip
    wire metal4 1.0 [expr {$s * 10}] 22 $in 22
    via $in 22 3 4

    # drain-source MIM, bottom plate on the same bridge
    device sky130_fd_pr__cap_mim_m3_1 c12$t [expr {$s * 30}] 22 {w 12.1 l 12.1} $flip
    wire metal3 2.0 [expr {$s * 17}] 22 [expr {$s * 25}] 22
    foreach dy {-0.5 0.5} {via $xs [expr {22 + $dy}] 3 4}

    # drain line on metal5 from the device down to the pin, Cds tapped on the way
    rect metal5 [expr {$out - 2}] 0 [expr {$out + 2}] [expr {$y0 + 1.2}]
    via $out [expr {$y0 + 0.3}] 4 5
    via [expr {$s * 35}] 22 4 5
    wire metal4 1.5 $out [expr {$y0 + 0.3}] $out 72

    # interstage MIM, bottom plate on the drain
    device sky130_fd_pr__cap_mim_m3_1 c4$t [expr {$s * 49}] 50 {w 15.66 l 15.66} $flip
    via $out 50 3 4
    wire metal3 1.0 $out 50 [expr {$s * 42}] 50

    # interstage line on metal5 up and out to the side
    via [expr {$s * 49}] 50 4 5
    rect metal5 [expr {$s * 47}] 49.2 [expr {$s * 51}] 92
    rect metal5 [expr {$s * 47}] 88 [expr {$s * 200}] 92

    # shunt to the tank rail, two segments
    segments r1$t $out 74 2 0 4.5
    via $out 71.25 1 4
    set ring [expr {$out + $s * 2.215}]
    wire metal1 0.3 $ring 35.5 $ring 74
}

# stage 1: both halves, the replica between them and the ground bar under the row
proc stage1 {} {
    stage1_side -1
    stage1_side 1

    # replica: six fingers of the RF device at the same orientation
    device sky130_fd_pr__nfet_01v8 m11 0 40 {w 1.5 l 0.15 nf 6 viagl 100 viagr 100 viagt 0 viagb 0}
    strap m11 {1 3 5} 0.15 0.65
    strap m11 {0 2 4 6} -0.65 -0.15 -2.01 2.01
    via -2.01 39.6 1 2
    via 2.01 39.6 1 2
    set yt [gatebar m11 1 5 1 "" 2.4]
    set yb [gatebar m11 0 4 -1 "" 2.4]
    via 2.4 $yt 2 3
    via 2.4 $yb 2 3
    wire metal3 0.5 2.4 $yb 2.4 110
    via 0 40.4 2 3
    wire metal3 0.5 0 40.4 0 122
    foreach x {-2.01 2.01} {wire metal1 0.23 $x 35.5 $x 39}

    # ground bar under the device row
    wire metal1 1.0 -38.5 35.5 38.5 35.5
    via -17.5 35.5 1 2
    via 17.5 35.5 1 2
}

# gate feeds of stage 1 from bias1, joined to the replica's gate line
proc stage1_feed {} {
    foreach s {-1 1} {
        set t [expr {$s < 0 ? "p" : "n"}]
        set x [expr {$s * 6.2}]
        device sky130_fd_pr__res_high_po_0p69 r13$t $x 97.65 {l 41.3 viagl 100 viagr 100}
        wire metal3 0.5 $x 74 $x 76
        via $x 76 1 3
        via $x 119.3 1 3
        set ring [expr {$s * 7.11}]
        wire metal1 0.3 $ring 35.5 $ring 75
    }
    wire metal3 0.5 2.4 110 2.4 119.3
    via 2.4 119.3 2 3
    via -6.2 119.3 2 3
    via 6.2 119.3 2 3
    wire metal2 0.5 -6.2 119.3 6.2 119.3
}

# x of the top-plate bridges of a two-column MIM array centred at cx
proc bridges {cx w flip} {
    set f [expr {$flip ? -1 : 1}]
    return [list [expr {$cx - $f * ($w / 2.0 + 2.26)}] [expr {$cx + $f * ($w / 2.0 + 0.8)}]]
}

# decoupling MIM of eight 25 um units, bottom plate on ground; returns the x of its top-plate bridges
proc decap {name cx cy flip} {
    device sky130_fd_pr__cap_mim_m3_1 $name $cx $cy {w 25 l 25 nx 2 ny 4} $flip
    join_plates $cx $cy 106.4
    return [bridges $cx 25 $flip]
}

# input DC blocks, stage-1 rail decoupling and the band's exits
proc band1 {} {
    foreach s {-1 1} {
        set t [expr {$s < 0 ? "p" : "n"}]
        set flip [expr {$s < 0}]

        # input DC block: bottom plate on the pad side, top plate to the input transformer
        set cx [expr {$s * 90}]
        device sky130_fd_pr__cap_mim_m3_1 cin$t $cx 32 {w 27.3 l 27.3 nx 2 ny 2} $flip
        rect metal3 [expr {$s * 105.2 - 1.5}] 0 [expr {$s * 105.2 + 1.5}] 10
        set xin [lindex [bridges $cx 27.3 $flip] 0]
        rect metal4 [expr {$xin - 1}] 0 [expr {$xin + 1}] 2.4
        foreach x [bridges $cx 27.3 $flip] {wire metal4 0.52 $x 1.8 $x 3.6}
        wire metal4 1.2 [expr {$cx - 17}] 1.8 [expr {$cx + 17}] 1.8
        join_plates $cx 32 57.8

        # tank rail decoupling, bottom plate on ground
        set cx [expr {$s * 160}]
        wire metal2 1.0 [expr {$s * 17.5}] 35.5 [expr {$s * 132}] 35.5
        via [expr {$s * 132}] 35.5 2 3
        wire metal3 1.0 [expr {$s * 132}] 35.5 [expr {$s * 133.5}] 35.5
        wire metal3 2.0 [expr {$s * 186}] 35.5 [expr {$s * 197}] 35.5
        foreach x [decap cd1$t $cx 55 $flip] {
            wire metal4 0.52 $x 107.5 $x 112
            via $x 112 4 5
        }

        # shunt to the rail bus
        via [expr {$s * 36}] 76.75 1 3
        wire metal3 0.5 [expr {$s * 36}] 76.75 [expr {$s * 43}] 76.75
        wire metal3 0.5 [expr {$s * 43}] 76.75 [expr {$s * 43}] 112
        via [expr {$s * 43}] 112 3 5
    }
    wire metal5 3.0 -198.5 112 198.5 112
}

# join the bottom plates of a two-column MIM array across its column gap
proc join_plates {cx cy h} {
    rect metal3 [expr {$cx - 0.7}] [expr {$cy - $h / 2.0 + 0.6}] [expr {$cx + 0.7}] [expr {$cy + $h / 2.0 - 0.6}]
}

# Gain step, in the core's frame

# tank-1 shunt of side s, in the band between the input DC block and the interstage line
proc tank_shunt {s} {
    set t [expr {$s < 0 ? "p" : "n"}]
    set flip [expr {$s < 0}]
    set cy 76.32

    # coupling MIM, top plate tapped from the drain line above the device
    set cx [expr {$s * 84.56}]
    device sky130_fd_pr__cap_mim_m3_1 step_c$t $cx $cy {w 30 l 21 nx 2} $flip
    join_plates $cx $cy 21.4
    rect metal4 [expr {$s * 36}] 67 [expr {$s * 52.8}] 71

    # The bottom plate's via strip lies between the two top plates, so join them on metal5.
    foreach x {80.8 87.0} {
        foreach y {70.8 74.4 78.0} {via [expr {$s * $x}] $y 4 5}
    }
    rect metal5 [expr {$s * 80}] 70 [expr {$s * 87.8}] 78.8

    # series resistors stacked beside the plate, heads alternating xp and yp so that like heads face
    set xr [expr {$s * 123.2}]
    foreach y {64.0 70.82 77.64 84.46} k {1 2 3 4} {
        device sky130_fd_pr__res_high_po_5p73 step_r$k$t $xr $y {l 0.51 viagl 100 viagr 100}
        foreach dy {-2.0 -1.45 1.45 2.0} {
            foreach x {121.0 122.0 123.0 124.0 125.0} {via [expr {$s * $x}] [expr {$y + $dy}] 1 3}
        }
        rect metal1 [expr {$s * 126.515}] [expr {$y - 0.3}] [expr {$s * 127.705}] [expr {$y + 0.3}]
    }
    foreach {y1 y2} {61.73 62.8 72.02 76.44 85.66 86.73} {
        rect metal3 [expr {$s * 116.8}] $y1 [expr {$s * 125.6}] $y2
    }
    rect metal3 [expr {$s * 116.8}] 61.73 [expr {$s * 117.6}] 76.44
    foreach {y1 y2} {65.2 69.62 78.84 83.26} {
        rect metal3 [expr {$s * 120.6}] $y1 [expr {$s * 127}] $y2
    }
    rect metal3 [expr {$s * 126.2}] 65.2 [expr {$s * 127}] 90.36

    # switch to vss above the resistors, drains down to them, sources out to the decoupling's plate
    set m step_m$t
    set xm [expr {$s * 123.2}]
    set ym 91.46
    device sky130_fd_pr__nfet_01v8 $m $xm $ym {w 5 l 0.15 nf 12 viagl 100 viagr 100}
    strap $m {1 3 5 7 9 11} -2.3 -1.1
    if {$s > 0} {
        strap $m {0 2 4 6 8 10 12} 1.1 2.3 "" 132.4
    } else {
        strap $m {0 2 4 6 8 10 12} 1.1 2.3 -132.4 ""
    }
    for {set x 120.6} {$x <= 125.9} {set x [expr {$x + 0.6}]} {via [expr {$s * $x}] [expr {$ym - 1.7}] 2 3}
    rect metal3 [expr {$s * 120.64}] [expr {$ym - 2.3}] [expr {$s * 127}] [expr {$ym - 1.1}]
    for {set x 120.4} {$x <= 132.3} {set x [expr {$x + 0.6}]} {via [expr {$s * $x}] [expr {$ym + 1.7}] 2 3}
    rect metal3 [expr {$s * 120.2}] [expr {$ym + 1.1}] [expr {$s * 132.7}] [expr {$ym + 2.3}]
    via [expr {$s * 126.75}] [expr {$ym + 1.7}] 1 2

    # gate bars joined on the inner side, the upper one out to the feed
    if {$s > 0} {
        set yt [gatebar $m 0 11 1 119.2 131.3]
        set yb [gatebar $m 0 11 -1 119.2 ""]
    } else {
        set yt [gatebar $m 0 11 1 -131.3 -119.2]
        set yb [gatebar $m 0 11 -1 "" -119.2]
    }
    wire metal2 0.4 [expr {$s * 119.4}] $yb [expr {$s * 119.4}] $yt

    # gate feed beside the decoupling, sw below and the gate above
    set xf [expr {$s * 131.1}]
    device sky130_fd_pr__res_high_po_0p69 step_feed$t $xf 72.9 {l 41.3 viagl 100 viagr 100}
    via $xf $yt 1 2
    via $xf 51.25 1 4
    via [expr {$s * 132.01}] 72.9 1 3
    rect metal3 [expr {$s * 131.76}] 72.65 [expr {$s * 132.7}] 73.15

    # bleed from the switch's drain to the ground line
    set xb [expr {$s * 128.5}]
    device sky130_fd_pr__res_high_po_0p69 step_bleed$t $xb 63.5 {l 41.3 viagl 100 viagr 100}
    via $xb 85.15 1 3
    wire metal3 0.6 $xb 85.15 [expr {$s * 126.6}] 85.15
    via $xb 41.85 1 2
    wire metal2 0.5 $xb 41.85 $xb 35.5
    rect metal1 [expr {$xb - 1.025}] 41.45 [expr {$xb + 1.025}] 42.25
}

# input shunt of side s, at the outer corner of the input DC block's bottom plate
proc input_shunt {s} {
    set t [expr {$s < 0 ? "p" : "n"}]
    set m in_m$t
    set xm [expr {$s * 122.5}]
    set ym 8.0
    device sky130_fd_pr__nfet_01v8 $m $xm $ym {w 8 l 0.15 nf 1 viagl 100 viagr 100}
    set drain [expr {$s > 0 ? 0 : 1}]
    set source [expr {1 - $drain}]

    # drain to the plate on metal3, source to the decoupling's plate
    if {$s > 0} {
        strap $m $drain 0.3 2.9 119.5 ""
        strap $m $source -2.9 -0.3 "" 132.4
        set yg [gatebar $m 0 0 -1 "" 131.3]
    } else {
        strap $m $drain 0.3 2.9 "" -119.5
        strap $m $source -2.9 -0.3 -132.4 ""
        set yg [gatebar $m 0 0 -1 -131.3 ""]
    }
    foreach x {120.1 120.7 121.3} {
        foreach y {8.9 9.9} {via [expr {$s * $x}] $y 2 3}
    }
    rect metal3 [expr {$s * 119.4}] 8.3 [expr {$s * 121.6}] 10.9
    foreach y {5.3 5.9} {via [expr {$s * 132.2}] $y 2 3}
    rect metal3 [expr {$s * 131.95}] 4.1 [expr {$s * 132.7}] 6.7
    via [expr {$s * 123.29}] 5.4 1 2
    rect metal1 [expr {$xm - 0.2}] 12.16 [expr {$xm + 0.2}] 12.39

    # gate feed in the same column as the tank switch's, swip below and sw above
    set xf [expr {$s * 131.1}]
    device sky130_fd_pr__res_high_po_0p69 in_feed$t $xf 25.0 {l 41.3 viagl 100 viagr 100}
    via $xf $yg 1 2
    via $xf 46.65 1 4
    via [expr {$s * 132.01}] 20 1 3
    rect metal3 [expr {$s * 131.76}] 19.75 [expr {$s * 132.7}] 20.25
}

# mode gate by the right edge: NAND of lg and en, then the inverter that drives sw
proc mode_gate {} {
    global devs
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set yn 116.5
    set yp 120.7

    # nfets below pfets, one column for each gate input
    foreach {name x w} {gate_m3 160 1 gate_m4 163.5 1 gate_m6 167 1} {
        device $nfet $name $x $yn [list w $w l 0.15 nf 1 viagb 100]
    }
    foreach {name x w} {gate_m1 160 1 gate_m2 163.5 1 gate_m5 167 2} {
        device $pfet $name $x $yp [list w $w l 0.15 nf 1 viagt 100]
    }
    rect nwell 158.945 118.605 168.055 122.795

    # bring each stripe out sideways
    foreach name {gate_m3 gate_m4 gate_m6 gate_m1 gate_m2 gate_m5} {
        set x [dict get $devs $name cx]
        set y [dict get $devs $name cy]
        rect metal1 [expr {$x - 1.28}] [expr {$y - 0.115}] [expr {[stripe $name 0] + 0.115}] [expr {$y + 0.115}]
        rect metal1 [expr {[stripe $name 1] - 0.115}] [expr {$y - 0.115}] [expr {$x + 1.28}] [expr {$y + 0.115}]
    }

    # join stack, vss, vdd, lgb and sw
    rect metal1 161.0 116.385 162.5 116.615
    rect metal1 164.5 116.385 166.0 116.615
    rect metal1 161.0 120.585 162.5 120.815
    wire metal1 0.23 158.8 116.5 158.8 120.7
    wire metal1 0.23 164.7 118.6 164.7 120.7
    wire metal1 0.23 168.2 116.5 168.2 124.3

    # gates of each column, lgb across on metal2
    foreach {x top} {160 119.995 163.5 119.995 167 119.495} {
        rect metal1 [expr {$x - 0.145}] 117.16 [expr {$x + 0.145}] $top
    }
    foreach x {158.8 164.7 167} {via $x 118.6 1 2}
    wire metal2 0.3 158.8 118.6 167 118.6

    # ground the nfet rings and sources to the ground spine
    rect metal1 159.2 115.1 169.0 115.33
    wire metal1 0.23 165.25 115.2 165.25 116.5
    via 168.7 115.215 1 2
    wire metal2 0.4 168.7 115.215 197 115.215
    via 197 115.215 2 3

    # tie the pfet rings and sources to the supply line
    rect metal1 159.2 121.915 165.9 122.645
    rect metal1 165.5 122.415 166.5 122.645
    wire metal1 0.23 165.72 120.7 165.72 122.645
    wire metal1 0.23 161.75 120.7 161.75 129
    via 161.75 129 1 4

    # Widen the unused gate pads, which alone are under the metal1 minimum area.
    foreach {x y1 y2} {160 115.61 115.84 163.5 115.61 115.84 167 115.61 115.84
        160 121.405 121.635 163.5 121.405 121.635 167 121.905 122.135} {
        rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }

    # lg from the right edge and en from its line
    via 160 119.3 1 3
    wire metal3 0.4 160 119.3 160 131.5
    via 160 131.5 2 3
    wire metal2 0.5 160 131.5 199.75 131.5
    via 163.5 119.3 1 3
    wire metal3 0.4 163.5 119.3 163.5 130.5
    via 163.5 130.5 2 3
}

# gain step: both shunts of each side, the mode gate and the sw line along the shield
proc gainstep {} {
    foreach s {-1 1} {
        tank_shunt $s
        input_shunt $s
        wire metal4 0.5 [expr {$s * 131.1}] 46.65 [expr {$s * 131.1}] 124.3
    }
    mode_gate
    wire metal4 0.5 -131.1 124.3 168.2 124.3
    via 168.2 124.3 1 4
}

# Stage 2, in its own frame: origin at the middle of its bottom edge

# paint a labelled exit stub
proc stub {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# nx unit segments side by side in one guard ring, their ends joined on metal1 below and above
proc segments {name cx cy nx flip {length 3.5}} {
    device sky130_fd_pr__res_high_po_1p41 $name $cx $cy [list l $length nx $nx viagl 100 viagr 100] $flip
    set half [expr {($nx - 1) * 0.945 + 0.655}]
    set inner [expr {$length / 2.0 - 0.055}]
    set outer [expr {$length / 2.0 + 2.05}]
    rect metal1 [expr {$cx - $half}] [expr {$cy - $outer}] [expr {$cx + $half}] [expr {$cy - $inner}]
    rect metal1 [expr {$cx - $half}] [expr {$cy + $inner}] [expr {$cx + $half}] [expr {$cy + $outer}]
}

# draw one half of stage 2 on side s (-1 p, 1 n)
# The half sits at its side of the core, next to its transformer's pins, so it is drawn mirrored
# about x = side * 94: its device faces outwards, and its drain, MIMs and shunt lie inwards.
proc stage2_side {side} {
    global ox
    set t [expr {$side < 0 ? "p" : "n"}]
    set s [expr {-$side}]
    set flip [expr {$s < 0}]
    set y0 55
    set frame $ox
    set ox [expr {$frame + $side * 188}]

    set gate [expr {$s * 6.5}]
    set source [expr {$s * 13.5}]
    set drain [expr {$s * 21.5}]

    # tie the guard ring to the ground bar
    foreach x [list [expr {$s * 10 - 2.49}] [expr {$s * 10 + 2.49}]] {
        wire metal1 0.23 $x 50.5 $x 53.5
    }

    # run the gate line down on metal3
    wire metal3 2.0 $gate 2.85 $gate [expr {$y0 - 1.32}]

    # place the gate resistor, bias2 on top, gate below
    set r r2$t
    set xr [expr {$s * 4}]
    device sky130_fd_pr__res_high_po_0p69 $r $xr 24.5 {l 41.3 viagl 100 viagr 100} $flip
    via $xr 2.85 1 2
    wire metal2 0.5 $xr 2.85 $gate 2.85
    via $gate 2.85 2 5
    via $xr 46.15 1 2
    foreach x [list [expr {$xr - 0.91}] [expr {$xr + 0.91}]] {
        wire metal1 0.23 $x 47.5 $x 50.5
    }

    # run the source line down on metal3
    wire metal3 1.0 $source 39.25 $source [expr {$y0 - 0.45}]

    # place the drain-source MIM, top plate inwards
    set xc [expr {$s * 22.5}]
    device sky130_fd_pr__cap_mim_m3_1 cds2$t $xc 57 {w 9.85 l 9.85} $flip

    # place the damping units, source below, damp above
    segments rdamp2$t $xc 42 6 $flip
    foreach dx {-3.5 0 3.5} {
        via [expr {$xc + $dx}] 39.25 1 3
        via [expr {$xc + $dx}] 44.75 1 3
    }
    wire metal3 1.0 [expr {$xc - $s * 3.5}] 39.25 $source 39.25
    rect metal3 [expr {$xc - 4.5}] 44.25 [expr {$xc + 4.5}] 52.5
    foreach x [list [expr {$xc - 6.0}] [expr {$xc + 6.0}]] {
        wire metal1 0.23 $x 46 $x 50.5
    }

    # lift the source to metal5
    via $source 39.25 3 5

    # run the drain line up on metal4
    rect metal4 [expr {$drain - $s * 0.75}] 61 [expr {$drain + $s * 2.25}] 109

    # place the shunt units, drain below, rail above
    set xs [expr {$s * 36}]
    segments rshunt2$t $xs 70 1 $flip
    via $xs 67.25 1 4
    via $xs 72.75 1 5
    wire metal4 1.0 $xs 67.25 $drain 67.25
    foreach x [list [expr {$xs - 1.27}] [expr {$xs + 1.27}]] {
        wire metal1 0.23 $x 50.5 $x 68
    }

    # place the output DC block, bottom plate on the drain
    set xo [expr {$s * 11}]
    device sky130_fd_pr__cap_mim_m3_1 cout2$t $xo 90 {w 14.8 l 14.8} $flip
    rect metal4 $drain 86 [expr {$xo + $s * 7.83}] 94
    rect metal4 [expr {$s * 9.25}] 96 [expr {$s * 10.75}] 109

    # bring the exits to the top edge
    stub d2$t metal4 [expr {$drain - $s * 0.75}] 109 [expr {$drain + $s * 2.25}] 110
    stub out$t metal4 [expr {$s * 9.25}] 109 [expr {$s * 10.75}] 110
    set ox $frame
}

# Stage-2 device: 6 fingers of 2 um between a grounded dummy finger at each end
proc rf2_cell {} {
    load lna_rf2 -silent
    set gate -3.5
    device sky130_fd_pr__nfet_01v8 m2 0 0 {w 2 l 0.15 nf 8 viagl 100 viagr 100 viagt 0 viagb 0}
    strap m2 {2 4 6} 0.05 0.55 "" 5.5
    strap m2 {0 1 3 5 7 8} -0.75 -0.15 "" 4.0
    set yt [gatebar m2 1 5 1 $gate]
    set yb [gatebar m2 2 6 -1 $gate]
    dummytie m2 0 -1 -1
    dummytie m2 7 1 1

    # gate joiner, source and drain exits
    via $gate $yt 2 3
    via $gate $yb 2 3
    wire metal3 0.5 $gate $yb $gate $yt
    rect metal2 3.0 -1.14 4.0 -0.15
    foreach x {3.2 3.8} {
        foreach y {-0.95 -0.45} {via $x $y 2 3}
    }
    # Keep these cuts 1.34 um off the MIM, whose capm rule counts the drain's metal3 as unrelated.
    rect metal2 4.5 0.05 5.5 1.0
    foreach x {4.75 5.25} {
        foreach y {0.3 0.8} {via $x $y 2 4}
    }
    wire metal4 1.0 4.75 0.3 7.2 0.3

    pin g metal3 [expr {$gate - 0.25}] [expr {$yb - 0.1}] [expr {$gate + 0.25}] $yt
    pin d metal4 6.2 -0.2 7.2 0.8
    pin s metal3 3.0 -1.2 4.0 -0.2
    pin vss metal1 -2.605 -0.5 -2.375 0.5
    frame lna_rf2
}

# draw stage 2 with its replica, ground bar and exits
proc stage2 {} {
    stage2_side -1
    stage2_side 1

    # place the replica at the RF orientation
    device sky130_fd_pr__nfet_01v8 m21 0 55 {w 2 l 0.15 nf 1 viagl 100 viagr 100 viagt 0 viagb 0}
    strap m21 {1} 0.15 0.75 "" 1.6
    strap m21 {0} -0.75 -0.15 -0.79
    via -0.79 54.55 1 2
    via 1.6 55.45 2 3
    rect metal3 1.35 1 1.85 55.45
    set yb [gatebar m21 0 0 -1]
    via 0 $yb 2 3
    rect metal3 -0.25 1 0.25 $yb
    # Widen the unused top gate pad, which alone is under the metal1 minimum area.
    rect metal1 -0.17 56.16 0.17 56.48
    foreach x {-0.79 0.79} {wire metal1 0.23 $x 50.5 $x 53.5}

    # join bias2 to both gate resistors
    wire metal2 0.5 -184 46.15 184 46.15
    via 0 46.15 2 3

    # run the replica's ground bar and its legs to the bottom edge
    wire metal1 1.0 -10 50.5 10 50.5
    foreach x {-9 -4 4 9} {
        via $x 50.5 1 3
        rect metal3 [expr {$x - 1}] 1 [expr {$x + 1}] 50.5
        stub vss metal3 [expr {$x - 1}] 0 [expr {$x + 1}] 1
    }

    # label the bias exits
    stub bias2 metal3 -0.25 0 0.25 1
    stub iref2 metal3 1.35 0 1.85 1
}

# stage-2 rail decoupling, ground and exits, in the stage-2 frame
proc band2 {} {
    foreach s {-1 1} {
        set t [expr {$s < 0 ? "p" : "n"}]
        set flip [expr {$s < 0}]

        # tank rail decoupling between the replica and the half, bottom plate to the replica's legs
        set cx [expr {$s * 75}]
        foreach x [decap cd2$t $cx 52.2 $flip] {
            wire metal4 0.52 $x 104.9 $x 108.8
            via $x 108.8 4 5
        }
        wire metal5 1.6 [expr {$s * 61}] 108.8 [expr {$s * 192}] 108.8
        via [expr {$s * 192}] 108.8 4 5
        wire metal3 2.0 [expr {$s * 9}] 52.2 [expr {$s * 49}] 52.2
        rect metal3 [expr {$s * 8}] 50.5 [expr {$s * 10}] 53.2

        # ground bar of the half, to the ground spine
        wire metal1 1.0 [expr {$s * 149}] 50.5 [expr {$s * 197}] 50.5
        via [expr {$s * 196.5}] 50.5 1 3

        # Run a grounded metal3 leg either side of the gate line, down to the shield under the band.
        foreach x [list [expr {$s * 179}] [expr {$s * 184}]] {
            via $x 50.5 1 3
            rect metal3 [expr {$x - 1}] -3.25 [expr {$x + 1}] 50.5
            via $x -3 3 4
        }

        # gate, source and rail out to the side
        rect metal5 [expr {$s * 181.5}] -1.15 [expr {$s * 200}] 6.85
        rect metal5 [expr {$s * 174.5}] 35.25 [expr {$s * 200}] 43.25
        wire metal5 2.0 [expr {$s * 152}] 72.75 [expr {$s * 192}] 72.75
        via [expr {$s * 192}] 72.75 4 5
    }
}

# Reference and bias, in its own frame: origin at its lower-left corner
proc draw_bias {} {
    global devs
    set height 108.0

    # Paint supply columns and capacitor ground
    rect metal3 0 0 5 $height
    rect metal3 139 0 144 $height
    rect metal3 5 2 137.04 64
    set mim {w 30 l 30 nx 2 ny 2}
    device sky130_fd_pr__cap_mim_m3_1 bias_xc11 38.46 33 $mim
    device sky130_fd_pr__cap_mim_m3_1 bias_xc21 104.58 33 $mim

    # Join the top-plate columns of each array
    foreach x {38.46 104.58} {
        foreach dx {-17.26 15.8} {
            wire metal4 0.52 [expr {$x + $dx}] 64.3 [expr {$x + $dx}] 66.1
        }
        rect metal4 [expr {$x - 17.52}] 65.3 [expr {$x + 16.06}] 66.1
    }

    # Draw the pfet mirror under the capacitors
    set level {vdd -2.45 iref1 -1.83 bias1 -1.21 pgate -0.59 nbias 0.03 ix 0.65 bias2 1.27 iref2 1.89}
    set bus {pgate 7.9 nbias 6.65 iref1 125.9 bias1 126.9 ix 127.8 iref2 128.6 bias2 129.4}
    set outer [lrepeat 12 iref2 iref1]
    lappend outer iref2
    set drains [list $outer $outer $outer]
    lappend drains [list iref2 iref1 iref2 iref1 iref2 iref1 iref2 iref1 iref2 \
        ix bias1 pgate nbias bias2 ix \
        iref1 iref2 iref1 iref1 iref2 iref1 iref1 iref2 iref1 vdd]
    lappend drains [list iref1 iref2 iref1 iref2 iref1 iref2 iref1 iref2 iref1 \
        ix bias2 nbias pgate bias1 ix \
        iref2 iref1 iref2 iref1 iref2 iref1 iref2 iref1 iref2 iref1]
    lappend drains $outer $outer $outer
    set cx 66.905
    for {set row 0} {$row < 8} {incr row} {
        set cy [expr {9.69 + $row * 6.66}]
        set name ref_mirror$row
        # Contact every other ring side, because the shared rings would crowd the cuts.
        device sky130_fd_pr__pfet_01v8_lvt $name $cx $cy [list w 5 l 2 nf 50 viagr [expr {$row % 2 ? 0 : 100}]]
        # Tie the spare drain's two gates to vdd, so that both fingers drop out as dummies.
        set end [expr {$row == 3 ? [stripe $name 48] - 0.075 : [stripe $name 50] + 0.115}]
        foreach side {1 -1} {
            set y1 [expr {$cy + $side * 2.705}]
            set y2 [expr {$cy + $side * 2.935}]
            rect metal1 7.5 $y1 $end $y2
            if {$row == 3} {rect metal1 [expr {[stripe $name 48] + 0.165}] $y1 124.84 $y2}
        }
        set stripes [stripe_nets vdd 50 [lindex $drains $row]]
        dict for {net list} $stripes {
            set y [dict get $level $net]
            if {$net eq "vdd"} {
                strap $name $list $y [expr {$y + 0.4}] {} 144
                via 124.725 [expr {$cy + $y + 0.2}] 1 2
                rect via2 139.2 [expr {$cy + $y + 0.06}] 143.8 [expr {$cy + $y + 0.34}]
            } elseif {[dict get $bus $net] < $cx} {
                strap $name $list $y [expr {$y + 0.4}] [expr {[dict get $bus $net] - 0.2}] {}
                via [dict get $bus $net] [expr {$cy + $y + 0.2}] 1 2
            } else {
                strap $name $list $y [expr {$y + 0.4}] {} [expr {[dict get $bus $net] + 0.2}]
                via [dict get $bus $net] [expr {$cy + $y + 0.2}] 1 2
            }
        }
    }
    rect metal1 124.61 6.275 124.84 59.725

    # Run the mirror buses up past the capacitors
    wire metal1 0.8 7.9 6.755 7.9 68
    foreach net {nbias ix bias1 bias2} {
        wire metal1 0.4 [dict get $bus $net] 29 [dict get $bus $net] 68
    }
    foreach net {iref1 iref2} {
        wire metal1 0.6 [dict get $bus $net] 7.5 [dict get $bus $net] 68
    }

    # Place the common-centroid pair and the nbias bank
    set nfet sky130_fd_pr__nfet_01v8
    set rows {71.0 77.57 84.14}
    set units {15.815 27.275 38.735}
    foreach y $rows s {0 1 2} {
        foreach x $units c {0 1 2} {
            set name [expr {$s == 1 && $c == 1 ? "ref_m1" : "ref_m2_$s$c"}]
            # Contact the ring at one outer unit only, because shared corners would crowd the cuts.
            device $nfet $name $x $y [list w 5 l 1 nf 8 viagb [expr {$s || $c ? 0 : 100}]]
        }
    }
    foreach y $rows s {0 1 2} {
        device $nfet nbank$s 61.16 $y [list w 5 l 1 nf 25 viagb [expr {$s ? 0 : 100}]]
    }

    # Place the resistor row and the native devices
    device sky130_fd_pr__res_high_po_1p41 res_row 26.475 93.6 {l 3.5 nx 17 viagl 100 viagr 100}
    set nvt sky130_fd_pr__nfet_03v3_nvt
    device $nvt ref_m19 46.5 92.6 {w 5 l 0.5 nf 4 viagt 100}
    device $nvt ref_m20 51.89 92.6 {w 5 l 0.5 nf 4 viagt 100}
    device $nvt ref_m3 56.49 92.6 {w 5 l 0.5 nf 2 viagt 100 viagb 100}
    device $nvt bias_m3 59.905 92.6 {w 1.5 l 0.5 nf 1 viagb 100}

    # Place the followers
    device $nvt bias_follow 105.885 100.6 {w 5 l 0.5 nf 80 viagb 100}

    # Place the common-gate loops
    set lvt sky130_fd_pr__pfet_01v8_lvt
    device $lvt bias_m17 81.8 71.0 {w 5 l 0.5 nf 1 viagt 100}
    device $lvt bias_m12 85.53 71.0 {w 5 l 0.5 nf 1 viagt 100}
    device $lvt bias_m13 89.26 71.0 {w 5 l 0.5 nf 1 viagt 100}
    device $lvt bias_m23 91.19 71.0 {w 5 l 0.5 nf 1}
    device $lvt bias_m22 94.92 71.0 {w 5 l 0.5 nf 1 viagt 100}
    device $lvt bias_m27 98.9 71.0 {w 2 l 0.75 nf 1 viagt 100}

    # Tie the nfet gate bars to the nbias spine. The last finger of the two lower bank rows
    # has its gate on vss, so that it drops out as a dummy.
    foreach y $rows s {0 1 2} {
        set end [expr {$s == 2 ? 77.4 : [stripe nbank$s 24]}]
        foreach side {1 -1} {
            rect metal1 9.0 [expr {$y + $side * 2.66}] $end [expr {$y + $side * 2.89}]
        }
        if {$s < 2} {
            set x [stripe nbank$s 25]
            rect metal1 [expr {[stripe nbank$s 24] + 0.165}] [expr {$y + 2.66}] [expr {$x + 0.115}] [expr {$y + 2.89}]
            rect metal1 [expr {$x - 0.115}] [expr {$y + 2.5}] [expr {$x + 0.115}] [expr {$y + 2.89}]
        }
    }
    rect metal1 9.0 66.6 9.4 99.66
    via 6.65 66.8 1 2
    via 9.2 66.8 1 2
    rect metal2 6.49 66.63 9.36 66.97

    # Strap the pair's degen, cascode and unit side
    set even {0 2 4 6 8}
    set odd {1 3 5 7}
    foreach y $rows s {0 1 2} {
        foreach c {0 1 2} {
            if {$s == 1 && $c == 1} {
                strap ref_m1 $even -1.7 -1.3 4.4 {}
                strap ref_m1 $odd -1.1 -0.7 9.0 {}
                via 4.6 [expr {$y - 1.5}] 2 3
                via 9.2 [expr {$y - 0.9}] 1 2
            } else {
                strap ref_m2_$s$c $even -2.3 -1.9 10.5 44.06
                strap ref_m2_$s$c $odd 1.9 2.3 10.1 44.06
            }
        }
        via 13.245 [expr {$y - 2.1}] 2 3
        via 10.3 [expr {$y + 2.1}] 2 3
    }
    wire metal3 0.4 13.245 68.9 13.245 90.6
    via 13.245 90.6 1 3
    wire metal3 0.4 10.3 73.1 10.3 93.2
    via 10.3 93.2 2 3

    # Strap the bank's sources and drains
    set drains {
        {kick kick p1 z1 p1 z1 p1 z1 p1 z1 kick kick vss}
        {tap tap p2 z2 p2 z2 p2 z2 p2 z2 tap tap vss}
        {tap tap tap tap tap tap tap tap tap tap tap tap tap}
    }
    set level {vss 1.9 kick 1.3 tap -0.5 p1 -1.7 z1 -2.3 p2 -1.1 z2 -0.5}
    foreach y $rows s {0 1 2} {
        set stripes [stripe_nets vss 24 [lindex $drains $s]]
        dict for {net list} $stripes {
            set y1 [dict get $level $net]
            if {$s == 1 && $net eq "tap"} {set y1 -2.3}
            set x1 [expr {$net eq "tap" ? 45.4 : {}}]
            set x2 [expr {$net eq "vss" ? 78.7 : {}}]
            strap nbank$s $list $y1 [expr {$y1 + 0.4}] $x1 $x2
        }
        via 78.5 [expr {$y + 2.1}] 2 3
    }
    wire metal3 0.4 78.5 64 78.5 86.24

    # Raise tap and kick from the bank
    via 45.68 75.47 2 3
    via 45.68 83.84 2 3
    wire metal3 0.4 45.68 75.47 45.68 96.4
    via 71.48 72.5 2 3
    wire metal3 0.4 71.48 72.5 71.48 87.6

    # Tie the nfet block's ring
    rect metal1 10.11 67.6 78.66 67.83
    via 78.5 67.715 1 3

    # Join the resistor segments and ground the dummies
    set segment {}
    for {set i 0} {$i <= 16} {incr i} {lappend segment [expr {26.475 + ($i - 8) * 1.89}]}
    foreach {a b} {1 2 3 4 5 6 8 9 11 12} {
        rect metal1 [lindex $segment $a] 95.8 [lindex $segment $b] 96.9
    }
    foreach {a b} {2 3 4 5 6 7 9 10 12 13 14 15} {
        rect metal1 [lindex $segment $a] 90.3 [lindex $segment $b] 91.4
    }
    foreach {y1 y2} {90.3 91.4 95.8 97.26} {
        rect metal1 10.2 $y1 [lindex $segment 0] $y2
        rect metal1 [lindex $segment 16] $y1 42.75 $y2
    }
    rect metal2 4.4 96.9 42.98 97.3
    foreach x [list 4.6 10.085 [lindex $segment 7] [lindex $segment 10] [lindex $segment 13] 42.865] {
        via $x 97.1 1 2
    }
    via 4.6 97.1 2 3

    # Short the last unit of the reference chain and of each follower chain, so that they run on
    # six and two units and the shorted units stay in the row as dummies
    foreach i {7 10 13} {
        set x [lindex $segment $i]
        rect metal1 [expr {$x - 0.3}] 90.3 [expr {$x + 0.3}] 96.9
    }

    # Strap the native sinks and cascode
    set sinks {ref_m19 iref1 -2.3 47.29 ref_m20 iref2 -1.6 52.68}
    foreach {name net y1 x} $sinks {
        strap $name {0 2 4} $y1 [expr {$y1 + 0.4}] [expr {$name eq "ref_m19" ? 26.3 : 31.98}] {}
        strap $name {1 3} -0.9 -0.5
        via $x 91.9 2 3
    }
    via [lindex $segment 8] 90.5 1 2
    via [lindex $segment 11] 91.2 1 2
    strap ref_m3 {0 2} 0.4 0.8 10.1 {}
    strap ref_m3 {1} 1.2 1.6 7.7 {}
    via 7.9 67.8 1 3
    wire metal3 0.4 7.9 67.8 7.9 98.9
    via 7.9 94.0 2 3
    rect metal1 45.085 89.71 57.115 89.94
    rect metal1 45.1 86.8 45.5 89.94
    # Tie the native rings over their tops, because nbias enters from below.
    foreach {x1 x2} {42.75 44.6 48.5 49.9 54.0 55.3} {
        rect metal1 $x1 95.95 $x2 96.18
    }
    rect metal1 57.7 89.02 59.1 91.0

    # Join the replica diode and its pull-down
    strap bias_m3 {0} -0.2 0.2 45.5 {}
    via 45.68 92.6 2 3
    rect metal1 59.675 93.51 60.415 93.74
    rect metal1 60.185 93.35 60.415 93.51
    device $nfet bias_m8 63.0 92.6 {w 1 l 0.15 nf 1 viagl 100 viagr 100}
    via 60.3 92.3 1 2
    via 62.78 92.3 1 2
    rect metal2 60.13 92.13 62.95 92.47
    via 63.22 92.85 1 2
    via 63.79 92.85 1 2
    rect metal2 63.05 92.68 63.95 93.02
    rect metal1 59.9 90.77 62.325 91.0
    rect metal1 62.095 90.77 62.325 91.4

    # Place start-up and enable devices, nfets below pfets
    set pfet sky130_fd_pr__pfet_01v8
    set ny 99.8
    set py 103.3
    foreach {name x w} {ref_m18 12.0 0.5 bias_m10 15.5 0.5 ref_m13 19.0 1 ref_m15 24.0 1 ref_m16 29.1 1} {
        device $nfet $name $x $ny [list w $w l 0.15 nf 1 viagb 100]
    }
    foreach {name x} {ref_m17 12.0 bias_m9 15.5 ref_m14 19.0} {
        device $pfet $name $x $py {w 1 l 0.15 nf 1 viagt 100}
    }
    device $pfet ref_m11 25.0 $py {w 0.42 l 8 nf 1 viagt 100}
    rect nwell 10.3 101.705 30.0 104.895

    # Bring each small device's stripes out sideways
    set sides {
        ref_m18 vss en_b_r bias_m10 vss en_b_b ref_m13 vss pgate ref_m15 nbias vss ref_m16 vss kick
        ref_m17 vdd en_b_r bias_m9 vdd en_b_b ref_m14 vdd pgate
    }
    foreach {name left right} $sides {
        set d [dict get $devs $name]
        set x [dict get $d cx]
        set y [dict get $d cy]
        rect metal1 [expr {$x - 1.28}] [expr {$y - 0.115}] [expr {[stripe $name 0] + 0.115}] [expr {$y + 0.115}]
        rect metal1 [expr {[stripe $name 1] - 0.115}] [expr {$y - 0.115}] [expr {$x + 1.28}] [expr {$y + 0.115}]
        foreach net [list $left $right] xe [list [expr {$x - 1.2}] [expr {$x + 1.2}]] {
            if {$net eq "vss"} {
                wire metal1 0.23 $xe $y $xe 98.2
                via $xe 98.2 1 2
                rect metal2 [expr {$xe - 0.17}] 96.9 [expr {$xe + 0.17}] 98.37
                set ring [expr {$y - [dict get $d w] / 2.0 - 0.67}]
                set xr [expr {$xe < $x ? $x - 0.7 : $x + 0.7}]
                rect metal1 [expr {min($xe, $xr) - 0.115}] 98.04 [expr {max($xe, $xr) + 0.115}] $ring
            } elseif {$net eq "vdd"} {
                wire metal1 0.23 $xe $y $xe 105.05
                via $xe 105.05 1 2
            }
        }
    }

    # Connect the start-up supply rail and ring ties
    rect metal2 9.5 104.9 58.6 105.3
    foreach x {12.0 15.5 19.0} {via $x 104.8 1 2}
    via 20.855 103.3 1 2
    rect metal2 20.685 103.13 21.025 105.3
    via 21.5 104.34 1 2
    rect metal2 21.33 104.17 21.67 105.3

    # Join the inverters' drains and gates
    foreach x {12.0 15.5} {
        wire metal1 0.23 [expr {$x + 1.2}] $ny [expr {$x + 1.2}] $py
        rect metal1 [expr {$x - 0.145}] [expr {$ny + 0.41}] [expr {$x + 0.145}] [expr {$py - 0.705}]
        via $x 102.0 1 3
        wire metal3 0.4 $x 102.0 $x 106.6
        via $x 106.6 3 4
    }
    via 16.7 102.6 1 3
    wire metal3 0.4 16.7 102.6 16.7 107.4
    via 16.7 107.4 3 4

    # Join the pgate pull-up and pull-down
    wire metal1 0.23 20.2 98.74 20.2 $py
    via 20.2 98.9 1 2
    rect metal2 7.7 98.75 20.37 99.05
    via 7.9 98.9 2 3
    via 19.0 104.12 1 3
    wire metal3 0.4 19.0 104.12 19.0 106.6
    via 19.0 106.6 3 4

    # Route nbias, kick and en_b_r in the start-up
    via 9.2 99.5 1 2
    rect metal2 9.03 99.35 22.97 99.65
    via 22.8 99.8 1 2
    rect metal1 23.855 [expr {$ny + 0.66}] 29.245 [expr {$ny + 0.89}]
    rect metal1 26.4 [expr {$ny + 0.66}] 26.6 [expr {$py - 0.415}]
    rect metal1 [expr {[stripe ref_m11 1] - 0.115}] [expr {$py - 0.115}] 30.415 [expr {$py + 0.115}]
    wire metal1 0.23 30.3 $ny 30.3 $py
    via 13.2 101.35 1 2
    via 26.5 101.35 1 2
    rect metal2 13.03 101.2 26.67 101.5
    via 19.0 100.64 1 2
    via 30.3 100.575 1 2
    rect metal2 18.83 100.41 31.4 100.81
    via 31.2 100.575 2 3
    via 31.2 87.6 3 4
    wire metal3 0.4 31.2 87.6 31.2 100.575
    via 71.48 87.6 3 4
    rect metal4 31.0 87.4 71.68 87.8

    # Place and strap the tap pfets
    device $pfet bias_m30 46.0 101.3 {w 5 l 0.15 nf 2}
    device $lvt bias_m1 52.78 101.3 {w 5 l 1 nf 8 viagt 100}
    strap bias_m30 {0 2} 1.9 2.3 45.3 {}
    rect metal2 45.3 103.2 45.7 105.3
    strap bias_m30 {1} -1.9 -1.5 {} 47.7
    strap bias_m1 {0 2 4 6 8} -1.9 -1.5
    strap bias_m1 {1 3 5 7} -1.1 -0.7 44.1 {}
    rect metal1 47.785 104.005 57.775 104.235
    via 51.49 104.12 1 2
    rect metal2 51.32 100.2 51.66 104.29
    via 50.0 104.8 1 2
    via 45.76 98.48 1 3
    via 46.24 104.12 1 3
    rect metal3 45.59 98.31 46.41 107.6
    via 46.0 107.4 3 4

    # Connect tap and net2b to the resistor row
    via [lindex $segment 14] 95.7 1 2
    rect metal2 [expr {[lindex $segment 14] - 0.2}] 95.5 44.5 95.9
    via 44.3 95.7 2 3
    wire metal3 0.4 44.3 95.7 44.3 100.4
    via 44.3 100.4 2 3
    via [lindex $segment 15] 96.4 1 2
    rect metal2 [expr {[lindex $segment 15] - 0.2}] 96.2 45.88 96.6
    via 45.68 96.4 2 3

    # Route en_b_b to its gates
    rect metal4 16.5 107.2 63.2 107.6
    via 63.0 93.45 1 3
    wire metal3 0.4 63.0 75.5 63.0 107.4
    via 63.0 107.4 3 4
    via 63.0 75.5 3 4
    rect metal4 62.8 75.3 87.2 75.7
    via 87.0 75.5 3 4
    wire metal3 0.4 87.0 75.5 87.0 78.725

    # Connect ix to the replica and follower gates
    rect metal1 59.7 93.51 60.1 97.94
    rect metal1 59.7 97.71 137.32 97.94
    rect metal1 127.6 97.45 128.0 97.94
    via 127.8 97.7 1 3

    # Raise the mirror outputs on the right
    foreach {net x top} {iref1 125.9 92.0 bias1 126.9 92.8 ix 127.8 97.825 iref2 128.6 95.0 bias2 129.4 95.8} {
        via $x 67.0 1 3
        wire metal3 0.4 $x 67.0 $x [expr {$net eq "ix" ? 97.5 : $top}]
    }

    # Feed and join the loop pfets
    foreach {x1 y x2} {94.525 69.5 128.6 98.255 70.3 129.4 81.405 71.1 126.9 85.135 71.9 125.9} {
        via $x1 $y 1 4
        via $x2 $y 3 4
        rect metal4 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    }
    rect metal2 60.0 68.7 86.09 69.1
    rect metal2 60.0 69.3 89.82 69.7
    via 85.925 68.9 1 2
    via 89.655 69.5 1 2
    foreach x {81.405 85.135 88.865 94.525} {
        via $x 73.2 1 2
        via $x 74.33 1 2
        rect metal2 [expr {$x - 0.17}] 73.03 [expr {$x + 0.17}] 74.5
    }
    via 81.8 68.18 1 2
    rect metal2 81.63 68.01 81.97 69.1
    via 82.195 70.2 1 3
    wire metal3 0.4 82.195 64 82.195 70.2
    rect metal1 85.3 73.705 89.77 73.935
    rect metal1 89.54 73.5 89.77 73.935
    rect metal1 90.96 73.705 95.15 73.935
    rect metal1 91.47 73.5 91.7 73.935
    foreach x {88.865 90.795} {
        via $x 70.5 1 3
        wire metal3 0.4 $x 70.5 $x 101.5
    }
    rect metal2 60.0 76.47 91.75 76.87
    rect metal2 60.0 77.07 99.1 77.47
    via 91.585 72.6 1 3
    wire metal3 0.4 91.585 72.6 91.585 76.67
    via 91.585 76.67 2 3
    via 95.315 72.6 1 3
    wire metal3 0.4 95.315 65.7 95.315 79.5
    via 95.315 77.27 2 3
    via 95.315 65.7 3 4
    via 98.38 71.7 1 2
    via 98.38 72.83 1 2
    rect metal2 98.21 71.53 98.55 73.0
    via 99.42 71.0 1 3
    wire metal3 0.4 99.42 64 99.42 71.0
    via 98.9 72.32 1 3
    wire metal3 0.4 98.9 72.32 98.9 77.27
    via 98.9 77.27 2 3

    # Connect z1 to its capacitor and pull-down
    rect metal4 54.0 65.3 83.5 66.1
    via 83.3 65.7 3 4
    wire metal3 0.4 83.3 65.7 83.3 79.5
    via 83.3 68.9 2 3

    # Place the loop pull-downs
    set pull {bias_m16 84.5 z1 bias_m26 96.515 z2 bias_m18 110.0 bias1 bias_m28 114.0 bias2}
    foreach {name x net} $pull {
        device $nfet $name $x 79.5 {w 1 l 0.15 nf 1 viagt 100}
        rect metal1 [expr {$x - 1.36}] 79.385 [expr {[stripe $name 0] + 0.115}] 79.615
        rect metal1 [expr {[stripe $name 1] - 0.115}] 79.385 [expr {$x + 1.28}] 79.615
        via [expr {$x - 1.2}] 79.5 1 3
        wire metal1 0.23 [expr {$x + 1.2}] 79.5 [expr {$x + 1.2}] 80.8
        via [expr {$x + 1.2}] 80.8 1 2
        via $x 80.785 1 2
    }
    wire metal3 0.4 108.8 71.1 108.8 79.5
    via 108.8 71.1 3 4
    wire metal3 0.4 112.8 70.3 112.8 79.5
    via 112.8 70.3 3 4
    rect metal1 84.355 78.61 114.145 78.84
    via 87.0 78.725 1 3
    rect metal2 78.3 80.6 115.4 81.4
    via 78.5 81.0 2 3

    # Feed the sinks and top pins on metal4
    foreach {x1 y x2} {47.29 88.4 125.9 52.68 89.2 128.6} {
        via $x1 $y 3 4
        via $x2 $y 3 4
        rect metal4 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        wire metal3 0.4 $x1 $y $x1 91.9
    }
    foreach {net x y x2} {iref1 66.0 92.0 125.9 bias1 68.0 92.8 126.9 iref2 67.0 95.0 128.6 bias2 69.0 95.8 129.4} {
        via $x $y 3 4
        via $x2 $y 3 4
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        wire metal3 0.4 $x $y $x [expr {$height - 0.2}]
    }

    # Cover the followers with vdd and rail plates
    set odd {}
    set even {}
    for {set k 0} {$k <= 80} {incr k} {
        if {$k % 2} {lappend odd $k} else {lappend even $k}
    }
    strap bias_follow $odd -2.3 -0.7 {} 144
    strap bias_follow $even 0.7 2.3
    rect metal3 75.0 98.3 88.2 99.9
    rect metal3 91.5 98.6 139 99.9
    rect via2 75.2 98.4 88.0 99.8
    rect via2 91.7 98.7 138.8 99.8
    rect metal3 75.0 101.3 124.0 $height
    rect via2 75.2 101.4 123.8 102.8
    wire metal3 0.4 78.5 86.24 78.5 97.135
    via 78.5 97.135 1 3

    # Carry supply and enable along the top
    rect metal4 19.8 105.4 144 106.0
    rect via3 139.3 105.5 143.7 105.9
    foreach x {20.0 40.0 55.0} {
        via $x 105.1 2 4
        rect metal4 [expr {$x - 0.4}] 104.8 [expr {$x + 0.4}] 106.0
    }
    rect metal3 144.6 0 145.4 106.9
    via 145.0 106.6 3 4
    rect metal4 11.8 106.4 145.4 106.8

    # Label the pins
    foreach {name x1 x2 y face} {
        vss 0 5 0 s  vdd 139 144 0 s  en 144.6 145.4 0 s
        vss 0 5 107.5 n  rail 75 124 107.5 n
        iref1 65.8 66.2 107.5 n  iref2 66.8 67.2 107.5 n
        bias1 67.8 68.2 107.5 n  bias2 68.8 69.2 107.5 n
    } {
        rect metal3 $x1 $y $x2 [expr {$y + 0.5}]
        label $name $face metal3
    }

    # Widen unused gate pads to their minimum area
    set pads {
        12.0 104.005 104.31  15.5 104.005 104.31  19.0 102.285 102.595
        12.0 99.08 99.39  15.5 99.08 99.39  19.0 98.83 99.14
        24.0 98.83 99.14  29.1 98.83 99.14  63.0 91.63 91.94
        84.5 80.16 80.47  96.515 80.16 80.47  110.0 80.16 80.47  114.0 80.16 80.47
    }
    foreach {x y1 y2} $pads {
        rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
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

# bias band: the block, the supply decoupling, the shields and the bias nets to the stages
proc bandb {} {
    global ox oy

    # reference and bias block, lower-left corner at (-72.7, 132)
    set ox -72.7
    set oy 132
    draw_bias
    set ox 0
    set oy 0

    # supply decoupling on both sides, bottom plate on ground
    foreach s {-1 1} {
        set t [expr {$s < 0 ? "p" : "n"}]
        set cx [expr {$s * 160}]
        foreach x [decap cdd$t $cx 186 [expr {$s < 0}]] {
            wire metal4 0.52 $x 129 $x 133.5
        }
        wire metal3 2.0 [expr {$s * 186}] 186 [expr {$s * 197}] 186
        via [expr {$s * 178}] 129 4 5
        wire metal5 1.6 [expr {$s * 178}] 129 [expr {$s * 199.2}] 129
    }

    # supply from the block to the decoupling
    rect metal3 66.3 129 71.3 132.5
    for {set x 67} {$x <= 70.6} {set x [expr {$x + 1.2}]} {via $x 129.5 3 4}
    wire metal4 1.0 -178 129 178 129

    # enable to the right edge
    wire metal3 0.8 72.3 130.5 72.3 132.5
    via 72.3 130.5 2 3
    wire metal2 0.5 72.3 130.5 199.75 130.5

    # grounded shields under and over the block, on metal4, tied to the ground spines
    foreach y {126 247} {
        wire metal4 1.0 -189 $y 189 $y
        foreach s {-1 1} {
            via [expr {$s * 189}] $y 3 4
            wire metal3 1.0 [expr {$s * 189}] $y [expr {$s * 197.5}] $y
        }
    }
    rect metal3 -72.7 125.5 -67.7 132.5
    rect metal3 -72.7 239.5 -67.7 247.5
    foreach y {126 247} {
        foreach x {-71.4 -70.2 -69} {via $x $y 3 4}
    }

    # stage-2 ground legs down to the upper shield
    foreach x {-9 -4 4 9} {
        rect metal3 [expr {$x - 0.5}] 246.75 [expr {$x + 0.5}] 250.5
        via $x 247 3 4
    }

    # rail from the block to the rail spine
    rect metal3 2.3 239.5 51.3 242.5
    for {set x 4} {$x <= 50} {set x [expr {$x + 2}]} {via $x 242.3 3 4}
    wire metal4 1.5 3 242.3 192 242.3

    # bias and replica nets of stage 2 straight up
    jog -5.7 240 245 1.6 250.5
    jog -3.7 240 246 0 250.5

    # bias and replica nets of stage 1 round the block's left side
    jog -6.7 240 243 -80 124
    jog -80 124 124 0 121
    jog -4.7 240 244 -82 119.3
    jog -82 119.3 119.3 -6.2 119.3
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


# Core
drc off
units microns
set devs {}
set frames {}
rf1_cell
rf2_cell

# Everything but the RF devices, which the level above joins through their gate resistances
load lna_body -silent
stage1
stage1_feed
band1
gainstep
bandb
set oy 250
stage2
band2
set oy 0

# ground spines on metal3 and rail spines on metal4 along both edges
foreach s {-1 1} {
    wire metal3 5.0 [expr {$s * 197.5}] 2.5 [expr {$s * 197.5}] 357.5
    wire metal4 3.0 [expr {$s * 192}] 112 [expr {$s * 192}] 358.5
    via [expr {$s * 192}] 112 4 5
}
pins
frame lna_body

# The core: the body and the four RF devices, mirrored about the axis
load lna_core -silent
place lna_body body 0 0
place lna_rf1 rf1p -21.5 40 1
place lna_rf1 rf1n 21.5 40
place lna_rf2 rf2p -178 305
place lna_rf2 rf2n 178 305 1
pins

# Write the cell that LAYOUT_CELL names, once and before any DRC run: Magic drops the resistor
# implant from a cell's later output, after a DRC run or a second write.
set cell lna_core
if {[info exists env(LAYOUT_CELL)]} {set cell $env(LAYOUT_CELL)}
file mkdir build/layout
load $cell
select top cell
gds write build/layout/$cell.gds
puts "$cell: wrote build/layout/$cell.gds"
quit -noprompt
