# Read current limit layout

# Step from metal1 at y1 up to metal3 at y2, both at x
proc limit_stack {x y1 y2} {
    via via1 $x $y1
    rect m2 [expr {$x - 0.16}] [expr {min($y1, $y2) - 0.13}] [expr {$x + 0.16}] \
        [expr {max($y1, $y2) + 0.13}]
    via via2 $x $y2
}

# Run a vertical wire of the given width
proc limit_wire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc draw_limit {} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # Device sizes as w l, in um
    set size(sense) {4.2 1}
    set size(sink) {2 1}
    set size(diode) {0.5 0.15}
    set size(pull) {5 0.15}
    # MIM capacitor, w l
    set size(cap) {5 5}

    # NMOS row, diffusion bottoms on y = 0
    # The four sink units sit side by side in one orientation between two dummies, which
    # gives each the same neighbours. Source strips are on the left of every device.
    set row {
        xdummy1 sink 0
        xmsink1 sink 2
        xmsink2 sink 4
        xmsink3 sink 6
        xmsink4 sink 8
        xdummy2 sink 10
        xmdiode diode 11.65
        xmpull pull 13.1
    }

    # Tracks, rings and pin columns
    set y_excess 1.5
    set y_nbias 2.275
    set pring {-1.7 -1.0 14.4 6.3}
    set nring {1.2 7.5 4.8 14.1}
    set sense_x 3.0
    set sense_y 8.5
    set cap_left 6.3
    set cap_bottom 7.5
    set top 15.0
    set pin_width 0.6
    set column(vss) -1.3
    set column(vdd) 1.2
    set column(dfuse) 3.0
    set column(nbias) 5.5
    # Keep vg's metal3 1.4 um clear of the capacitor, which the MIM rules ask of any
    # metal3 not on its bottom plate.
    set column(vg) 14.7
    set excess_sense 3.645
    set excess_cap 9.3

    # Place the NMOS row
    puts "limit: placing the NMOS row"
    foreach {name key x} $row {
        lassign $size($key) w l
        place_fet $name $nfet $w $l 1 $x [expr {$w / 2.0}]
        set sd [expr {$l / 2.0 + 0.145}]
        set left($name) [expr {$x - $sd}]
        set right($name) [expr {$x + $sd}]
        set gate_y($name) [expr {$w + 0.275}]
        set pad($name) [expr {$l / 2.0 > 0.145 ? $l / 2.0 - 0.02 : 0.145}]
        set center($name) $x
    }
    guard_ring limit_ptap_ring p {*}$pring
    set ring_bottom [lindex $pring 1]

    # Drop every source, and both strips of each dummy, onto the ring
    foreach name {xdummy1 xmsink1 xmsink2 xmsink3 xmsink4 xdummy2 xmdiode xmpull} {
        limit_wire m1 $left($name) $ring_bottom 0.1 0.23
    }
    foreach name {xdummy1 xdummy2} {
        limit_wire m1 $right($name) $ring_bottom 0.1 0.23
    }

    # Tie each dummy gate to its source strip
    foreach name {xdummy1 xdummy2} {
        set y $gate_y($name)
        rect m1 [expr {$left($name) - 0.115}] 1.9 [expr {$left($name) + 0.115}] [expr {$y + 0.115}]
        rect m1 [expr {$left($name) - 0.115}] [expr {$y - 0.115}] \
            [expr {$center($name) + $pad($name)}] [expr {$y + 0.115}]
    }

    # Join the sink gates on nbias
    foreach name {xmsink1 xmsink2 xmsink3 xmsink4} {
        via via1 $center($name) $y_nbias ew
    }
    rect m2 [expr {$center(xmsink1) - 0.16}] [expr {$y_nbias - 0.15}] \
        [expr {$center(xmsink4) + 0.16}] [expr {$y_nbias + 0.15}]

    # Tie the diode drain to its gate and run excess up to the pull-down gate
    set x $right(xmdiode)
    set y $gate_y(xmpull)
    rect m1 [expr {$center(xmdiode) - $pad(xmdiode)}] [expr {$gate_y(xmdiode) - 0.115}] \
        [expr {$x + 0.115}] [expr {$gate_y(xmdiode) + 0.115}]
    rect m1 [expr {$x - 0.115}] 0.1 [expr {$x + 0.115}] [expr {$y + 0.115}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$center(xmpull) + $pad(xmpull)}] \
        [expr {$y + 0.115}]

    # Join the sink drains and the diode on excess
    foreach name {xmsink1 xmsink2 xmsink3 xmsink4 xmdiode} {
        via via1 $right($name) $y_excess
    }
    rect m2 [expr {$right(xmsink1) - 0.16}] [expr {$y_excess - 0.15}] \
        [expr {$right(xmdiode) + 0.16}] [expr {$y_excess + 0.15}]

    # Place the sense PMOS in its own well ring
    puts "limit: placing the sense PMOS and the capacitor"
    lassign $size(sense) w l
    place_fet xmsense $pfet $w $l 1 $sense_x [expr {$sense_y + $w / 2.0}]
    guard_ring limit_ntap_ring n {*}$nring
    lassign $nring x1 y1 x2 y2
    rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    set sd [expr {$l / 2.0 + 0.145}]
    set sense_gate [expr {$sense_y + $w + 0.32}]

    # Tie the source to the ring and take the drain down to excess
    rect m1 $x1 10.45 [expr {$sense_x - $sd + 0.115}] 10.75
    via via1 $excess_sense 9.4
    rect m2 [expr {$excess_sense - 0.16}] 8.77 [expr {$excess_sense + 0.16}] 9.53
    via via2 $excess_sense 8.9
    limit_wire m3 $excess_sense $y_excess 8.9 0.4
    via via2 $excess_sense $y_excess

    # Place the capacitor, bottom plate contact to the west
    # The generator puts the bottom plate's own metal4 strap on the east side, so the cell
    # is flipped to free that side for the top plate's strap to vg.
    lassign $size(cap) w l
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcm {*}$p
    select cell xcm
    sideways
    set b [box values]
    move e [format %.3fum [expr {$cap_left - [lindex $b 0] / 200.0}]]
    move n [format %.3fum [expr {$cap_bottom - [lindex $b 1] / 200.0}]]
    set b [box values]
    set cap_right [expr {[lindex $b 2] / 200.0}]
    set cap_top [expr {[lindex $b 3] / 200.0}]
    select clear

    # Connect the bottom plate to excess on metal3
    limit_wire m3 $excess_cap $y_excess [expr {$cap_bottom + 0.3}] 0.4
    via via2 $excess_cap $y_excess

    # Bring vg from the pull-down drain and the top plate into its column
    via via1 $right(xmpull) 2.0
    rect m2 [expr {$right(xmpull) - 0.16}] 1.87 [expr {$column(vg) + 0.16}] 2.13
    via via2 $column(vg) 2.0
    set y [expr {($cap_bottom + $cap_top) / 2.0}]
    rect m4 [expr {$cap_right - 0.6}] [expr {$y - 0.25}] $column(vg) [expr {$y + 0.25}]
    via via3 $column(vg) $y

    # Step each pin up to metal3
    limit_stack $column(vss) $ring_bottom -0.4
    limit_stack $column(vdd) 13.0 13.6
    via via1 $column(dfuse) $sense_gate ew
    rect m2 [expr {$column(dfuse) - 0.16}] [expr {$sense_gate - 0.13}] \
        [expr {$column(dfuse) + 0.16}] 13.6
    via via2 $column(dfuse) 13.6
    via via2 $column(nbias) $y_nbias

    # Run the pins to the north edge and label them in schematic order
    set from(vss) -0.4
    set from(vdd) 13.6
    set from(dfuse) 13.6
    set from(nbias) $y_nbias
    set from(vg) 2.0
    set number 1
    foreach net {vdd vss nbias dfuse vg} {
        set x $column($net)
        limit_wire m3 $x $from($net) $top $pin_width
        rect m3 [expr {$x - $pin_width / 2.0}] [expr {$top - 1.0}] [expr {$x + $pin_width / 2.0}] $top
        label $net FreeSans 0.1 0 0 0 c metal3
        port make $number
        incr number
    }

    # Label excess for the benches
    rect m2 5.0 [expr {$y_excess - 0.15}] 5.4 [expr {$y_excess + 0.15}]
    label excess FreeSans 0.1 0 0 0 c metal2
    select clear
}
