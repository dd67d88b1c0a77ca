# LNA body

source [file join [file dirname [info script]] common.tcl]

# decoupling MIM of eight 25 um units, bottom plate on ground; returns the x of its top-plate bridges
proc decap {name cx cy flip} {
    device cap_mim_m3_1 $name $cx $cy {w 25 l 25 nx 2 ny 4} $flip
    join_plates $cx $cy 106.4
    return [bridges $cx 25 $flip]
}

# one half of stage 1 on side s (-1 p, 1 n)
proc stage1_side {s t} {
    set flip [expr {$s < 0}]
    set out [expr {$s * 36}]

    # Run the gate and source lines, bridge Cgs and Cds to the source
    wires metal1 0.23 {8.93 35.5 8.93 39  34.07 35.5 34.07 39} $s
    rects metal3 {5.2 0 7.2 43} $s
    wires metal3 0.5 {6.2 43 6.2 74} $s
    rects metal4 {20 0 23 39.6} $s
    device cap_mim_m3_1 c1$t [expr {$s * 14.5}] 22 {w 9.85 l 9.85} $flip
    device cap_mim_m3_1 c12$t [expr {$s * 30}] 22 {w 12.1 l 12.1} $flip
    wires metal4 1.0 {10 22 6.2 22} $s
    wires metal3 2.0 {17 22 25 22} $s
    vias {6.2 22 3 4  21.5 21.5 3 4  21.5 22.5 3 4} $s

    # Run the drain line on metal5 down to the pin, tapping Cds on the way
    rect metal5 [expr {$out - 2}] 0 [expr {$out + 2}] 41.2
    via $out 40.3 4 5
    via [expr {$s * 35}] 22 4 5
    wire metal4 1.5 $out 40.3 $out 72

    # Place the interstage MIM and its line
    device cap_mim_m3_1 c4$t [expr {$s * 49}] 50 {w 15.66 l 15.66} $flip
    vias {36 50 3 4  49 50 4 5} $s
    wires metal3 1.0 {36 50 42 50} $s
    rect metal5 [expr {$s * 47}] 49.2 [expr {$s * 51}] 92
    rect metal5 [expr {$s * 47}] 88 [expr {$s * 200}] 92

    # Shunt the drain to the tank rail through two segments
    segments r1$t $out 74 2 0 4.5
    via $out 71.25 1 4
    set ring [expr {$out + $s * 2.215}]
    wire metal1 0.3 $ring 35.5 $ring 74
}

# stage 1: both halves, the replica between them, the ground bar and the gate feeds from bias1
proc stage1 {} {
    foreach s {-1 1} t {p n} {stage1_side $s $t}

    # Place the replica, six fingers of the RF device
    device nfet_01v8 m11 0 40 {w 1.5 l 0.15 nf 6 viagl 100 viagr 100 viagt 0 viagb 0}
    strap m11 {1 3 5} 0.15 0.65
    strap m11 {0 2 4 6} -0.65 -0.15 -2.01 2.01
    set yt [gatebar m11 1 5 1 "" 2.4]
    set yb [gatebar m11 0 4 -1 "" 2.4]
    vias [list -2.01 39.6 1 2  2.01 39.6 1 2  2.4 $yt 2 3  2.4 $yb 2 3  0 40.4 2 3]
    wires metal3 0.5 [list 2.4 $yb 2.4 119.3  0 40.4 0 122]
    wires metal1 0.23 {-2.01 35.5 -2.01 39  2.01 35.5 2.01 39}
    wire metal1 1.0 -38.5 35.5 38.5 35.5
    vias {-17.5 35.5 1 2  17.5 35.5 1 2}

    # Feed the gates from the replica's gate line
    foreach s {-1 1} t {p n} {
        device res_high_po_0p69 r13$t [expr {$s * 6.2}] 97.65 {l 41.3 viagl 100 viagr 100}
        wires metal3 0.5 {6.2 74 6.2 76} $s
        vias {6.2 76 1 3  6.2 119.3 1 3} $s
        wires metal1 0.3 {7.11 35.5 7.11 75} $s
    }
    vias {2.4 119.3 2 3  -6.2 119.3 2 3  6.2 119.3 2 3}
    wire metal2 0.5 -6.2 119.3 6.2 119.3
}

# input DC blocks, stage-1 rail decoupling and the band's exits
proc band1 {} {
    foreach s {-1 1} t {p n} {
        set flip [expr {$s < 0}]

        # Place the input DC block, bottom plate on the pad side
        device cap_mim_m3_1 cin$t [expr {$s * 90}] 32 {w 27.3 l 27.3 nx 2 ny 2} $flip
        join_plates [expr {$s * 90}] 32 57.8
        rects metal3 {103.7 0 106.7 10} $s
        rects metal4 {73.09 0 75.09 2.4} $s
        wires metal4 0.52 {74.09 1.8 74.09 3.6  104.45 1.8 104.45 3.6} $s
        wires metal4 1.2 {73 1.8 107 1.8} $s

        # Decouple the rail and shunt it to the rail bus
        foreach x [decap cd1$t [expr {$s * 160}] 55 $flip] {
            wire metal4 0.52 $x 107.5 $x 112
            via $x 112 4 5
        }
        wires metal2 1.0 {17.5 35.5 132 35.5} $s
        wires metal3 1.0 {132 35.5 133.5 35.5} $s
        wires metal3 2.0 {186 35.5 197 35.5} $s
        wires metal3 0.5 {36 76.75 43 76.75  43 76.75 43 112} $s
        vias {132 35.5 2 3  36 76.75 1 3  43 112 3 5} $s
    }
    wire metal5 3.0 -198.5 112 198.5 112
}

# tank-1 shunt of side s, in the band between the input DC block and the interstage line
proc tank_shunt {s t} {
    # Tap the coupling MIM from the drain line. The bottom plate's via strip lies between the two
    # top plates, so join them on metal5.
    device cap_mim_m3_1 step_c$t [expr {$s * 84.56}] 76.32 {w 30 l 21 nx 2} [expr {$s < 0}]
    join_plates [expr {$s * 84.56}] 76.32 21.4
    rects metal4 {36 67 52.8 71} $s
    vias {80.8 70.8 4 5  80.8 74.4 4 5  80.8 78.0 4 5  87.0 70.8 4 5  87.0 74.4 4 5  87.0 78.0 4 5} $s
    rects metal5 {80 70 87.8 78.8} $s

    # Stack the series resistors with their heads alternating xp and yp, so that like heads face.
    set xr [expr {$s * 123.2}]
    foreach y {64.0 70.82 77.64 84.46} k {1 2 3 4} {
        device res_high_po_5p73 step_r$k$t $xr $y {l 0.51 viagl 100 viagr 100}
        foreach dy {-2 -1.45 1.45 2} {foreach x {121 122 123 124 125} {via [expr {$s * $x}] [expr {$y + $dy}] 1 3}}
        rects metal1 [list 126.515 [expr {$y - 0.3}] 127.705 [expr {$y + 0.3}]] $s
    }
    rects metal3 {116.8 61.73 125.6 62.8  116.8 72.02 125.6 76.44  116.8 85.66 125.6 86.73  116.8 61.73 117.6 76.44
        120.6 65.2 127 69.62  120.6 78.84 127 83.26  126.2 65.2 127 90.36} $s

    # Place the switch, sources out to the decoupling's plate
    set m step_m$t
    device nfet_01v8 $m $xr 91.46 {w 5 l 0.15 nf 12 viagl 100 viagr 100}
    strap $m {1 3 5 7 9 11} -2.3 -1.1
    strap $m {0 2 4 6 8 10 12} 1.1 2.3 {*}[reach $m [expr {$s * 132.4}]]
    for {set x 120.6} {$x <= 125.9} {set x [expr {$x + 0.6}]} {via [expr {$s * $x}] 89.76 2 3}
    for {set x 120.4} {$x <= 132.3} {set x [expr {$x + 0.6}]} {via [expr {$s * $x}] 93.16 2 3}
    rects metal3 {120.64 89.16 127 90.36  120.2 92.56 132.7 93.76} $s
    vias {126.75 93.16 1 2} $s
    set yt [gatebar $m 0 11 1 {*}[lsort -real [list [expr {$s * 119.2}] [expr {$s * 131.3}]]]]
    set yb [gatebar $m 0 11 -1 {*}[reach $m [expr {$s * 119.2}]]]
    wire metal2 0.4 [expr {$s * 119.4}] $yb [expr {$s * 119.4}] $yt

    # Feed the gate from sw beside the decoupling, and bleed the drain to ground
    set xf [expr {$s * 131.1}]
    device res_high_po_0p69 step_feed$t $xf 72.9 {l 41.3 viagl 100 viagr 100}
    via $xf $yt 1 2
    via $xf 51.25 1 4
    via [expr {$s * 132.01}] 72.9 1 3
    rect metal3 [expr {$s * 131.76}] 72.65 [expr {$s * 132.7}] 73.15
    device res_high_po_0p69 step_bleed$t [expr {$s * 128.5}] 63.5 {l 41.3 viagl 100 viagr 100}
    vias {128.5 85.15 1 3  128.5 41.85 1 2} $s
    wires metal3 0.6 {128.5 85.15 126.6 85.15} $s
    wires metal2 0.5 {128.5 41.85 128.5 35.5} $s
    rects metal1 {127.475 41.45 129.525 42.25} $s
}

# input shunt of side s, at the outer corner of the input DC block's bottom plate
proc input_shunt {s t} {
    set m in_m$t
    set drain [expr {$s > 0 ? 0 : 1}]

    # Place the switch, drain to the plate and source to the decoupling
    device nfet_01v8 $m [expr {$s * 122.5}] 8.0 {w 8 l 0.15 nf 1 viagl 100 viagr 100}
    strap $m $drain 0.3 2.9 {*}[reach $m [expr {$s * 119.5}]]
    strap $m [expr {1 - $drain}] -2.9 -0.3 {*}[reach $m [expr {$s * 132.4}]]
    set yg [gatebar $m 0 0 -1 {*}[reach $m [expr {$s * 131.3}]]]
    vias {120.1 8.9 2 3  120.1 9.9 2 3  120.7 8.9 2 3  120.7 9.9 2 3  121.3 8.9 2 3  121.3 9.9 2 3} $s
    vias {132.2 5.3 2 3  132.2 5.9 2 3  123.29 5.4 1 2} $s
    rects metal3 {119.4 8.3 121.6 10.9  131.95 4.1 132.7 6.7} $s
    rects metal1 {122.3 12.16 122.7 12.39} $s

    # Feed the gate in the tank switch's column
    set xf [expr {$s * 131.1}]
    device res_high_po_0p69 in_feed$t $xf 25.0 {l 41.3 viagl 100 viagr 100}
    via $xf $yg 1 2
    vias {131.1 46.65 1 4  132.01 20 1 3} $s
    rects metal3 {131.76 19.75 132.7 20.25} $s
}

# gain step: both shunts of each side, the sw line and the mode gate (NAND of lg and en, then sw)
proc gainstep {} {
    foreach s {-1 1} t {p n} {
        tank_shunt $s $t
        input_shunt $s $t
        wires metal4 0.5 {131.1 46.65 131.1 124.3} $s
    }
    wire metal4 0.5 -131.1 124.3 168.2 124.3
    via 168.2 124.3 1 4

    # Place the mode gate
    logic {nfet_01v8 116.5 {viagb 100} {gate_m3 160 1 gate_m4 163.5 1 gate_m6 167 1}
        pfet_01v8 120.7 {viagt 100} {gate_m1 160 1 gate_m2 163.5 1 gate_m5 167 2}}
    rect nwell 158.945 118.605 168.055 122.795

    # Join the stack, gates, lgb and sw, and tie rings and sources to ground and supply
    rects metal1 {161.0 116.385 162.5 116.615  164.5 116.385 166.0 116.615  161.0 120.585 162.5 120.815
        159.855 117.16 160.145 119.995  163.355 117.16 163.645 119.995  166.855 117.16 167.145 119.495
        159.2 115.1 169.0 115.33  159.2 121.915 165.9 122.645  165.5 122.415 166.5 122.645}
    wires metal1 0.23 {158.8 116.5 158.8 120.7  164.7 118.6 164.7 120.7  168.2 116.5 168.2 124.3
        165.25 115.2 165.25 116.5  165.72 120.7 165.72 122.645  161.75 120.7 161.75 129}
    vias {158.8 118.6 1 2  164.7 118.6 1 2  167 118.6 1 2  168.7 115.215 1 2  197 115.215 2 3  161.75 129 1 4}
    wire metal2 0.3 158.8 118.6 167 118.6
    wire metal2 0.4 168.7 115.215 197 115.215

    # Widen the unused gate pads, which alone are under the metal1 minimum area.
    rects metal1 {159.8 115.61 160.2 115.84  163.3 115.61 163.7 115.84  166.8 115.61 167.2 115.84
        159.8 121.405 160.2 121.635  163.3 121.405 163.7 121.635  166.8 121.905 167.2 122.135}

    # Bring in lg and en
    risers {160 119.3 1 131.5 2  163.5 119.3 1 130.5 2}
    wire metal2 0.5 160 131.5 199.75 131.5
}

# one half of stage 2, mirrored about x = side * 94 so that its device faces its transformer's pins
proc stage2_side {side t} {
    global ox
    set s [expr {-$side}]
    set flip [expr {$s < 0}]
    set ox [expr {$ox + $side * 188}]

    # Tie the rings, run the gate line through its resistor
    wires metal1 0.23 {7.51 50.5 7.51 53.5  12.49 50.5 12.49 53.5  3.09 47.5 3.09 50.5  4.91 47.5 4.91 50.5} $s
    wires metal3 2.0 {6.5 2.85 6.5 53.68} $s
    device res_high_po_0p69 r2$t [expr {$s * 4}] 24.5 {l 41.3 viagl 100 viagr 100} $flip
    vias {4 2.85 1 2  6.5 2.85 2 5  4 46.15 1 2} $s
    wires metal2 0.5 {4 2.85 6.5 2.85} $s

    # Place Cds and its damping units on the source line
    set xc [expr {$s * 22.5}]
    device cap_mim_m3_1 cds2$t $xc 57 {w 9.85 l 9.85} $flip
    segments rdamp2$t $xc 42 6 $flip
    vias {19 39.25 1 3  22.5 39.25 1 3  26 39.25 1 3  19 44.75 1 3  22.5 44.75 1 3  26 44.75 1 3} $s
    wires metal3 1.0 {13.5 39.25 13.5 54.55  19 39.25 13.5 39.25} $s
    rects metal3 {18 44.25 27 52.5} $s
    wires metal1 0.23 {16.5 46 16.5 50.5  28.5 46 28.5 50.5} $s
    vias {13.5 39.25 3 5} $s

    # Run the drain line up past the shunt units to the output DC block and the exits
    segments rshunt2$t [expr {$s * 36}] 70 1 $flip
    rects metal4 {20.75 61 23.75 109} $s
    vias {36 67.25 1 4  36 72.75 1 5} $s
    wires metal4 1.0 {36 67.25 21.5 67.25} $s
    wires metal1 0.23 {34.73 50.5 34.73 68  37.27 50.5 37.27 68} $s
    device cap_mim_m3_1 cout2$t [expr {$s * 11}] 90 {w 14.8 l 14.8} $flip
    rects metal4 {21.5 86 18.83 94  9.25 96 10.75 109} $s
    stub d2$t metal4 [expr {$s * 20.75}] 109 [expr {$s * 23.75}] 110
    stub out$t metal4 [expr {$s * 9.25}] 109 [expr {$s * 10.75}] 110
    set ox [expr {$ox - $side * 188}]
}

# stage 2 in its own frame, origin at the middle of its bottom edge
proc stage2 {} {
    foreach side {-1 1} t {p n} {stage2_side $side $t}

    # Place the replica, ground it through its legs and join bias2 to both gate resistors
    device nfet_01v8 m21 0 55 {w 2 l 0.15 nf 1 viagl 100 viagr 100 viagt 0 viagb 0}
    strap m21 {1} 0.15 0.75 "" 1.6
    strap m21 {0} -0.75 -0.15 -0.79
    set yb [gatebar m21 0 0 -1]
    vias [list -0.79 54.55 1 2  1.6 55.45 2 3  0 $yb 2 3  0 46.15 2 3]
    rects metal3 [list 1.35 1 1.85 55.45  -0.25 1 0.25 $yb]
    wire metal2 0.5 -184 46.15 184 46.15
    # Widen the unused top gate pad, which alone is under the metal1 minimum area.
    rect metal1 -0.17 56.16 0.17 56.48
    wires metal1 0.23 {-0.79 50.5 -0.79 53.5  0.79 50.5 0.79 53.5}
    wire metal1 1.0 -10 50.5 10 50.5
    foreach x {-9 -4 4 9} {
        via $x 50.5 1 3
        rect metal3 [expr {$x - 1}] 1 [expr {$x + 1}] 50.5
        stub vss metal3 [expr {$x - 1}] 0 [expr {$x + 1}] 1
    }
    stub bias2 metal3 -0.25 0 0.25 1
    stub iref2 metal3 1.35 0 1.85 1

    foreach s {-1 1} t {p n} {
        # Decouple the rail onto the replica's legs
        foreach x [decap cd2$t [expr {$s * 75}] 52.2 [expr {$s < 0}]] {
            wire metal4 0.52 $x 104.9 $x 108.8
            via $x 108.8 4 5
        }
        wires metal5 1.6 {61 108.8 192 108.8} $s
        wires metal3 2.0 {9 52.2 49 52.2} $s
        rects metal3 {8 50.5 10 53.2} $s

        # Run a grounded metal3 leg either side of the gate line, down to the shield under the band,
        # and bring gate, source and rail out.
        wires metal1 1.0 {149 50.5 197 50.5} $s
        vias {196.5 50.5 1 3  179 50.5 1 3  179 -3 3 4  184 50.5 1 3  184 -3 3 4} $s
        rects metal3 {178 -3.25 180 50.5  183 -3.25 185 50.5} $s
        rects metal5 {181.5 -1.15 200 6.85  174.5 35.25 200 43.25} $s
        wires metal5 2.0 {152 72.75 192 72.75} $s
        vias {192 108.8 4 5  192 72.75 4 5} $s
    }
}

# reference and bias in its own frame, origin at its lower-left corner
proc draw_bias {} {
    # Place the capacitors over the supply columns
    rects metal3 {0 0 5 108.0  139 0 144 108.0  5 2 137.04 64}
    device cap_mim_m3_1 bias_xc11 38.46 33 {w 30 l 30 nx 2 ny 2}
    device cap_mim_m3_1 bias_xc21 104.58 33 {w 30 l 30 nx 2 ny 2}
    wires metal4 0.52 {21.2 64.3 21.2 66.1  54.26 64.3 54.26 66.1  87.32 64.3 87.32 66.1  120.38 64.3 120.38 66.1}
    rects metal4 {20.94 65.3 54.52 66.1  87.06 65.3 120.64 66.1}

    # Draw the pfet mirror
    set level {vdd -2.45 iref1 -1.83 bias1 -1.21 pgate -0.59 nbias 0.03 ix 0.65 bias2 1.27 iref2 1.89}
    set bus {pgate 7.9 nbias 6.65 iref1 125.9 bias1 126.9 ix 127.8 iref2 128.6 bias2 129.4}
    set outer [concat [lrepeat 12 iref2 iref1] iref2]
    set drains [list $outer $outer $outer \
        {iref2 iref1 iref2 iref1 iref2 iref1 iref2 iref1 iref2 ix bias1 pgate nbias bias2 ix
            iref1 iref2 iref1 iref1 iref2 iref1 iref1 iref2 iref1 vdd} \
        {iref1 iref2 iref1 iref2 iref1 iref2 iref1 iref2 iref1 ix bias2 nbias pgate bias1 ix
            iref2 iref1 iref2 iref1 iref2 iref1 iref2 iref1 iref2 iref1} \
        $outer $outer $outer]
    for {set row 0} {$row < 8} {incr row} {
        set cy [expr {9.69 + $row * 6.66}]
        set name ref_mirror$row
        # Contact every other ring side, because the shared rings would crowd the cuts.
        device pfet_01v8_lvt $name 66.905 $cy [list w 5 l 2 nf 50 viagr [expr {$row % 2 ? 0 : 100}]]
        # Tie the spare drain's two gates to vdd, so that both fingers drop out as dummies.
        set end [expr {$row == 3 ? [stripe $name 48] - 0.075 : [stripe $name 50] + 0.115}]
        foreach {y1 y2} [list [expr {$cy + 2.705}] [expr {$cy + 2.935}] [expr {$cy - 2.705}] [expr {$cy - 2.935}]] {
            rect metal1 7.5 $y1 $end $y2
            if {$row == 3} {rect metal1 [expr {[stripe $name 48] + 0.165}] $y1 124.84 $y2}
        }
        dict for {net list} [stripe_nets vdd 50 [lindex $drains $row]] {
            set y [dict get $level $net]
            if {$net eq "vdd"} {
                strap $name $list $y [expr {$y + 0.4}] {} 144
                via 124.725 [expr {$cy + $y + 0.2}] 1 2
                rect via2 139.2 [expr {$cy + $y + 0.06}] 143.8 [expr {$cy + $y + 0.34}]
                continue
            }
            set x [dict get $bus $net]
            strap $name $list $y [expr {$y + 0.4}] {*}[reach $name [expr {$x < 66.905 ? $x - 0.2 : $x + 0.2}]]
            via $x [expr {$cy + $y + 0.2}] 1 2
        }
    }
    rect metal1 124.61 6.275 124.84 59.725
    wire metal1 0.8 7.9 6.755 7.9 68
    wires metal1 0.4 {6.65 29 6.65 68  127.8 29 127.8 68  126.9 29 126.9 68  129.4 29 129.4 68}
    wires metal1 0.6 {125.9 7.5 125.9 68  128.6 7.5 128.6 68}

    # Place the common-centroid pair and the nbias bank, and strap them row by row. The last finger
    # of the two lower bank rows has its gate on vss, so that it drops out as a dummy.
    set drains {
        {kick kick p1 z1 p1 z1 p1 z1 p1 z1 kick kick vss}
        {tap tap p2 z2 p2 z2 p2 z2 p2 z2 tap tap vss}
        {tap tap tap tap tap tap tap tap tap tap tap tap tap}
    }
    set level {vss 1.9 kick 1.3 tap -0.5 p1 -1.7 z1 -2.3 p2 -1.1 z2 -0.5}
    foreach y {71.0 77.57 84.14} s {0 1 2} {
        foreach x {15.815 27.275 38.735} c {0 1 2} {
            set name [expr {$s == 1 && $c == 1 ? "ref_m1" : "ref_m2_$s$c"}]
            # Contact the ring at one outer unit only, because shared corners would crowd the cuts.
            device nfet_01v8 $name $x $y [list w 5 l 1 nf 8 viagb [expr {$s || $c ? 0 : 100}]]
            if {$name eq "ref_m1"} continue
            strap $name {0 2 4 6 8} -2.3 -1.9 10.5 44.06
            strap $name {1 3 5 7} 1.9 2.3 10.1 44.06
        }
        set bank nbank$s
        device nfet_01v8 $bank 61.16 $y [list w 5 l 1 nf 25 viagb [expr {$s ? 0 : 100}]]
        set end [expr {$s == 2 ? 77.4 : [stripe $bank 24]}]
        foreach side {1 -1} {rect metal1 9.0 [expr {$y + $side * 2.66}] $end [expr {$y + $side * 2.89}]}
        if {$s < 2} {
            set x [stripe $bank 25]
            rect metal1 [expr {[stripe $bank 24] + 0.165}] [expr {$y + 2.66}] [expr {$x + 0.115}] [expr {$y + 2.89}]
            rect metal1 [expr {$x - 0.115}] [expr {$y + 2.5}] [expr {$x + 0.115}] [expr {$y + 2.89}]
        }
        dict for {net list} [stripe_nets vss 24 [lindex $drains $s]] {
            set y1 [expr {$s == 1 && $net eq "tap" ? -2.3 : [dict get $level $net]}]
            set ends [list [expr {$net eq "tap" ? 45.4 : {}}] [expr {$net eq "vss" ? 78.7 : {}}]]
            strap $bank $list $y1 [expr {$y1 + 0.4}] {*}$ends
        }
        vias [list 13.245 [expr {$y - 2.1}] 2 3  10.3 [expr {$y + 2.1}] 2 3  78.5 [expr {$y + 2.1}] 2 3]
    }
    strap ref_m1 {0 2 4 6 8} -1.7 -1.3 4.4 {}
    strap ref_m1 {1 3 5 7} -1.1 -0.7 9.0 {}
    rects metal1 {9.0 66.6 9.4 99.66  10.11 67.6 78.66 67.83}
    rect metal2 6.49 66.63 9.36 66.97
    vias {6.65 66.8 1 2  9.2 66.8 1 2  4.6 76.07 2 3  9.2 76.67 1 2  45.68 83.84 2 3  78.5 67.715 1 3}
    wire metal3 0.4 78.5 64 78.5 86.24
    risers {13.245 68.9 3 90.6 1  10.3 73.1 3 93.2 2  45.68 75.47 2 96.4 3  71.48 72.5 2 87.6 3}

    # Place the resistor row, natives, followers and common-gate loops
    device res_high_po_1p41 res_row 26.475 93.6 {l 3.5 nx 17 viagl 100 viagr 100}
    foreach {name x y params} {ref_m19 46.5 92.6 {nf 4 viagt 100}  ref_m20 51.89 92.6 {nf 4 viagt 100}
        ref_m3 56.49 92.6 {nf 2 viagt 100 viagb 100}  bias_m3 59.905 92.6 {w 1.5 nf 1 viagb 100}
        bias_follow 105.885 100.6 {nf 80 viagb 100}
    } {device nfet_03v3_nvt $name $x $y [list w 5 l 0.5 {*}$params]}
    foreach {name x params} {bias_m17 81.8 {viagt 100}  bias_m12 85.53 {viagt 100}  bias_m13 89.26 {viagt 100}
        bias_m23 91.19 {}  bias_m22 94.92 {viagt 100}  bias_m27 98.9 {w 2 l 0.75 viagt 100}
    } {device pfet_01v8_lvt $name $x 71.0 [list w 5 l 0.5 nf 1 {*}$params]}

    # Join the resistor segments and ground the dummies. The last unit of the reference chain and
    # of each follower chain is shorted, so that they run on six and two units.
    set segment {}
    for {set i 0} {$i <= 16} {incr i} {lappend segment [expr {26.475 + ($i - 8) * 1.89}]}
    foreach {a b} {1 2 3 4 5 6 8 9 11 12} {rect metal1 [lindex $segment $a] 95.8 [lindex $segment $b] 96.9}
    foreach {a b} {2 3 4 5 6 7 9 10 12 13 14 15} {rect metal1 [lindex $segment $a] 90.3 [lindex $segment $b] 91.4}
    rects metal1 {10.2 90.3 11.355 91.4  10.2 95.8 11.355 97.26  41.595 90.3 42.75 91.4  41.595 95.8 42.75 97.26
        24.285 90.3 24.885 96.9  29.955 90.3 30.555 96.9  35.625 90.3 36.225 96.9}
    rect metal2 4.4 96.9 42.98 97.3
    vias {4.6 97.1 1 2  10.085 97.1 1 2  24.585 97.1 1 2  30.255 97.1 1 2  35.925 97.1 1 2  42.865 97.1 1 2
        4.6 97.1 2 3}

    # Strap the native sinks and cascode, and join the replica diode to its pull-down
    foreach {name y1 x1 x} {ref_m19 -2.3 26.3 47.29 ref_m20 -1.6 31.98 52.68} {
        strap $name {0 2 4} $y1 [expr {$y1 + 0.4}] $x1 {}
        strap $name {1 3} -0.9 -0.5
        via $x 91.9 2 3
    }
    strap ref_m3 {0 2} 0.4 0.8 10.1 {}
    strap ref_m3 {1} 1.2 1.6 7.7 {}
    vias {26.475 90.5 1 2  32.145 91.2 1 2  7.9 94.0 2 3}
    risers {7.9 67.8 1 98.9 3}
    rects metal1 {45.085 89.71 57.115 89.94  45.1 86.8 45.5 89.94  57.7 89.02 59.1 91.0}
    # Tie the native rings over their tops, because nbias enters from below.
    rects metal1 {42.75 95.95 44.6 96.18  48.5 95.95 49.9 96.18  54.0 95.95 55.3 96.18}
    device nfet_01v8 bias_m8 63.0 92.6 {w 1 l 0.15 nf 1 viagl 100 viagr 100}
    strap bias_m3 {0} -0.2 0.2 45.5 {}
    vias {45.68 92.6 2 3  60.3 92.3 1 2  62.78 92.3 1 2  63.22 92.85 1 2  63.79 92.85 1 2}
    rects metal1 {59.675 93.51 60.415 93.74  60.185 93.35 60.415 93.51  59.9 90.77 62.325 91.0
        62.095 90.77 62.325 91.4}
    rects metal2 {60.13 92.13 62.95 92.47  63.05 92.68 63.95 93.02}

    # Place the start-up and enable devices, and tie stripe ends to vss and vdd
    logic {nfet_01v8 99.8 {viagb 100} {ref_m18 12 0.5 bias_m10 15.5 0.5 ref_m13 19 1 ref_m15 24 1 ref_m16 29.1 1}
        pfet_01v8 103.3 {viagt 100} {ref_m17 12 1 bias_m9 15.5 1 ref_m14 19 1}}
    device pfet_01v8 ref_m11 25.0 103.3 {w 0.42 l 8 nf 1 viagt 100}
    rect nwell 10.3 101.705 30.0 104.895
    wires metal1 0.23 {10.8 99.8 10.8 98.2  14.3 99.8 14.3 98.2  17.8 99.8 17.8 98.2  25.2 99.8 25.2 98.2
        27.9 99.8 27.9 98.2  10.8 103.3 10.8 105.05  14.3 103.3 14.3 105.05  17.8 103.3 17.8 105.05}
    vias {10.8 98.2 1 2  14.3 98.2 1 2  17.8 98.2 1 2  25.2 98.2 1 2  27.9 98.2 1 2  10.8 105.05 1 2
        14.3 105.05 1 2  17.8 105.05 1 2}
    rects metal2 {10.63 96.9 10.97 98.37  14.13 96.9 14.47 98.37  17.63 96.9 17.97 98.37  25.03 96.9 25.37 98.37
        27.73 96.9 28.07 98.37}
    rects metal1 {10.685 98.04 11.415 98.88  14.185 98.04 14.915 98.88  17.685 98.04 18.415 98.63
        24.585 98.04 25.315 98.63  27.785 98.04 28.515 98.63}

    # Wire the start-up's supply, inverters, pgate, nbias, kick and en_b_r
    rects metal2 {9.5 104.9 58.6 105.3  20.685 103.13 21.025 105.3  21.33 104.17 21.67 105.3  7.7 98.75 20.37 99.05}
    vias {12.0 104.8 1 2  15.5 104.8 1 2  19.0 104.8 1 2  20.855 103.3 1 2  21.5 104.34 1 2}
    vias {20.2 98.9 1 2  7.9 98.9 2 3}
    wires metal1 0.23 {13.2 99.8 13.2 103.3  16.7 99.8 16.7 103.3  20.2 98.74 20.2 103.3}
    rects metal1 {11.855 100.21 12.145 102.595  15.355 100.21 15.645 102.595}
    risers {12.0 102.0 1 106.6 4  15.5 102.0 1 106.6 4  16.7 102.6 1 107.4 4  19.0 104.12 1 106.6 4}
    rects metal1 {23.855 100.46 29.245 100.69  26.4 100.46 26.6 102.885}
    rect metal1 [expr {[stripe ref_m11 1] - 0.115}] 103.185 30.415 103.415
    wire metal1 0.23 30.3 99.8 30.3 103.3
    vias {9.2 99.5 1 2  22.8 99.8 1 2  13.2 101.35 1 2  26.5 101.35 1 2  19.0 100.64 1 2  30.3 100.575 1 2}
    rects metal2 {9.03 99.35 22.97 99.65  13.03 101.2 26.67 101.5  18.83 100.41 31.4 100.81}
    risers {31.2 100.575 2 87.6 4}
    runs {31.2 87.6 71.48 3}

    # Strap the tap pfets and bring tap and net2b to the resistor row
    device pfet_01v8 bias_m30 46.0 101.3 {w 5 l 0.15 nf 2}
    device pfet_01v8_lvt bias_m1 52.78 101.3 {w 5 l 1 nf 8 viagt 100}
    strap bias_m30 {0 2} 1.9 2.3 45.3 {}
    strap bias_m30 {1} -1.9 -1.5 {} 47.7
    strap bias_m1 {0 2 4 6 8} -1.9 -1.5
    strap bias_m1 {1 3 5 7} -1.1 -0.7 44.1 {}
    rect metal1 47.785 104.005 57.775 104.235
    rects metal2 {45.3 103.2 45.7 105.3  51.32 100.2 51.66 104.29  37.615 95.5 44.5 95.9  39.505 96.2 45.88 96.6}
    vias {51.49 104.12 1 2  50.0 104.8 1 2  45.76 98.48 1 3  46.24 104.12 1 3  46.0 107.4 3 4  37.815 95.7 1 2}
    vias {39.705 96.4 1 2  45.68 96.4 2 3}
    rect metal3 45.59 98.31 46.41 107.6
    risers {44.3 95.7 2 100.4 2}

    # Route en_b_b and ix, raise the mirror outputs and feed the loop pfets
    rects metal4 {16.5 107.2 63.2 107.6  62.8 75.3 87.2 75.7}
    vias {63.0 93.45 1 3  63.0 107.4 3 4  63.0 75.5 3 4  87.0 75.5 3 4  127.8 97.7 1 3}
    wires metal3 0.4 {63.0 75.5 63.0 107.4  87.0 75.5 87.0 78.725}
    rects metal1 {59.7 93.51 60.1 97.94  59.7 97.71 137.32 97.94  127.6 97.45 128.0 97.94}
    risers {125.9 67.0 1 92.0 3  126.9 67.0 1 92.8 3  127.8 67.0 1 97.5 3  128.6 67.0 1 95.0 3  129.4 67.0 1 95.8 3}
    runs {94.525 69.5 128.6 1  98.255 70.3 129.4 1  81.405 71.1 126.9 1  85.135 71.9 125.9 1}
    foreach x {81.405 85.135 88.865 94.525} {
        vias [list $x 73.2 1 2  $x 74.33 1 2]
        rect metal2 [expr {$x - 0.17}] 73.03 [expr {$x + 0.17}] 74.5
    }
    rects metal1 {85.3 73.705 89.77 73.935  89.54 73.5 89.77 73.935  90.96 73.705 95.15 73.935
        91.47 73.5 91.7 73.935}
    rects metal2 {60.0 68.7 86.09 69.1  60.0 69.3 89.82 69.7  81.63 68.01 81.97 69.1  60.0 76.47 91.75 76.87}
    rects metal2 {60.0 77.07 99.1 77.47  98.21 71.53 98.55 73.0}
    vias {85.925 68.9 1 2  89.655 69.5 1 2  81.8 68.18 1 2  95.315 72.6 1 3  95.315 77.27 2 3}
    vias {95.315 65.7 3 4  98.38 71.7 1 2  98.38 72.83 1 2}
    wire metal3 0.4 95.315 65.7 95.315 79.5
    risers {82.195 70.2 1 64 3  88.865 70.5 1 101.5 3  90.795 70.5 1 101.5 3  91.585 72.6 1 76.67 2
        99.42 71.0 1 64 3  98.9 72.32 1 77.27 2}

    # Place the loop pull-downs and join z1
    rect metal4 54.0 65.3 83.5 66.1
    risers {83.3 65.7 4 79.5 3  108.8 71.1 4 79.5 3  112.8 70.3 4 79.5 3}
    foreach {name x} {bias_m16 84.5 bias_m26 96.515 bias_m18 110.0 bias_m28 114.0} {
        device nfet_01v8 $name $x 79.5 {w 1 l 0.15 nf 1 viagt 100}
        rect metal1 [expr {$x - 1.36}] 79.385 [expr {[stripe $name 0] + 0.115}] 79.615
        rect metal1 [expr {[stripe $name 1] - 0.115}] 79.385 [expr {$x + 1.28}] 79.615
        wire metal1 0.23 [expr {$x + 1.2}] 79.5 [expr {$x + 1.2}] 80.8
        vias [list [expr {$x - 1.2}] 79.5 1 3  [expr {$x + 1.2}] 80.8 1 2  $x 80.785 1 2]
    }
    rects metal1 {84.355 78.61 114.145 78.84}
    rects metal2 {78.3 80.6 115.4 81.4}
    vias {83.3 68.9 2 3  87.0 78.725 1 3  78.5 81.0 2 3}

    # Feed the sinks and top pins on metal4
    runs {47.29 88.4 125.9 3  52.68 89.2 128.6 3  66.0 92.0 125.9 3  68.0 92.8 126.9 3}
    runs {67.0 95.0 128.6 3  69.0 95.8 129.4 3}
    risers {47.29 88.4 4 91.9 3  52.68 89.2 4 91.9 3}
    wires metal3 0.4 {66.0 92.0 66.0 107.8  68.0 92.8 68.0 107.8  67.0 95.0 67.0 107.8  69.0 95.8 69.0 107.8}

    # Cover the followers with vdd and rail plates
    for {set k 0} {$k <= 80} {incr k} {lappend [expr {$k % 2 ? "odd" : "even"}] $k}
    strap bias_follow $odd -2.3 -0.7 {} 144
    strap bias_follow $even 0.7 2.3
    rects metal3 {75.0 98.3 88.2 99.9  91.5 98.6 139 99.9  75.0 101.3 124.0 108.0}
    rects via2 {75.2 98.4 88.0 99.8  91.7 98.7 138.8 99.8  75.2 101.4 123.8 102.8}
    risers {78.5 97.135 1 86.24 3}

    # Carry supply and enable along the top, and label the pins
    rects metal4 {19.8 105.4 144 106.0  19.6 104.8 20.4 106.0  39.6 104.8 40.4 106.0  54.6 104.8 55.4 106.0}
    rects metal4 {11.8 106.4 145.4 106.8}
    rect via3 139.3 105.5 143.7 105.9
    vias {20.0 105.1 2 4  40.0 105.1 2 4  55.0 105.1 2 4  145.0 106.6 3 4}
    rect metal3 144.6 0 145.4 106.9
    foreach {name x1 x2 y face} {
        vss 0 5 0 s  vdd 139 144 0 s  en 144.6 145.4 0 s  vss 0 5 107.5 n  rail 75 124 107.5 n
        iref1 65.8 66.2 107.5 n  iref2 66.8 67.2 107.5 n  bias1 67.8 68.2 107.5 n  bias2 68.8 69.2 107.5 n
    } {
        rect metal3 $x1 $y $x2 [expr {$y + 0.5}]
        label $name $face metal3
    }

    # Widen unused gate pads to their minimum area.
    rects metal1 {11.855 104.005 12.145 104.31  15.355 104.005 15.645 104.31  18.855 102.285 19.145 102.595
        11.855 99.08 12.145 99.39  15.355 99.08 15.645 99.39  18.855 98.83 19.145 99.14  23.855 98.83 24.145 99.14
        28.955 98.83 29.245 99.14  62.855 91.63 63.145 91.94  84.355 80.16 84.645 80.47  96.37 80.16 96.66 80.47
        109.855 80.16 110.145 80.47  113.855 80.16 114.145 80.47}
}

# bias band: the block, the supply decoupling, the shields and the bias nets to the stages
proc bandb {} {
    global ox oy

    # Draw the block with its lower-left corner at (-72.7, 132)
    set ox -72.7
    set oy 132
    draw_bias
    set ox 0
    set oy 0

    # Decouple the supply on both sides, and run enable to the right edge
    foreach s {-1 1} t {p n} {
        foreach x [decap cdd$t [expr {$s * 160}] 186 [expr {$s < 0}]] {wire metal4 0.52 $x 129 $x 133.5}
        wires metal3 2.0 {186 186 197 186} $s
        wires metal5 1.6 {178 129 199.2 129} $s
        vias {178 129 4 5} $s
    }
    rect metal3 66.3 129 71.3 132.5
    for {set x 67} {$x <= 70.6} {set x [expr {$x + 1.2}]} {via $x 129.5 3 4}
    wire metal4 1.0 -178 129 178 129
    wire metal3 0.8 72.3 130.5 72.3 132.5
    via 72.3 130.5 2 3
    wire metal2 0.5 72.3 130.5 199.75 130.5

    # Shield the block on metal4, tied to the ground spines
    foreach y {126 247} {
        wire metal4 1.0 -189 $y 189 $y
        wires metal3 1.0 [list -189 $y -197.5 $y  189 $y 197.5 $y]
        vias [list -189 $y 3 4  189 $y 3 4  -71.4 $y 3 4  -70.2 $y 3 4  -69 $y 3 4]
    }
    rects metal3 {-72.7 125.5 -67.7 132.5  -72.7 239.5 -67.7 247.5}
    rects metal3 {-9.5 246.75 -8.5 250.5  -4.5 246.75 -3.5 250.5  3.5 246.75 4.5 250.5  8.5 246.75 9.5 250.5}
    vias {-9 247 3 4  -4 247 3 4  4 247 3 4  9 247 3 4}

    # Run the rail to the rail spine, and the bias and replica nets out, stage 1's round the left side
    rect metal3 2.3 239.5 51.3 242.5
    for {set x 4} {$x <= 50} {set x [expr {$x + 2}]} {via $x 242.3 3 4}
    wire metal4 1.5 3 242.3 192 242.3
    foreach {x0 y0 y1 x1 y2} {-5.7 240 245 1.6 250.5  -3.7 240 246 0 250.5  -6.7 240 243 -80 124  -80 124 124 0 121
        -4.7 240 244 -82 119.3  -82 119.3 119.3 -6.2 119.3
    } {jog $x0 $y0 $y1 $x1 $y2}
}

# Everything but the RF devices, which the level above joins through their gate resistances
load lna_body -silent
stage1
band1
gainstep
bandb
set oy 250
stage2
set oy 0

# Run the ground and rail spines up both edges
foreach s {-1 1} {
    wires metal3 5.0 {197.5 2.5 197.5 357.5} $s
    wires metal4 3.0 {192 112 192 358.5} $s
    vias {192 112 4 5} $s
}
pins
finish lna_body
