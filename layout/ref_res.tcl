# Reference resistor layout

proc draw_ref_res {} {
    # segment width, one of the generator's fixed widths
    set width 2.85
    # segment length
    set length 4.01
    # four segments and an end dummy at each side
    set segments 6

    # Place the row in one guard ring, centred on the origin
    set p [sky130::sky130_fd_pr__res_high_po_2p85_defaults]
    dict set p w $width
    dict set p l $length
    dict set p nx $segments
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 xr {*}$p
    select cell xr
    set b [box values]
    move w [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}]um
    move s [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]um
    select clear

    # Find the segment and ring positions
    # The generator spaces segments 0.48 um apart and centres its ring 0.565 um outside them.
    set pitch [expr {$width + 0.48}]
    set x0 [expr {-($segments - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $segments} {incr i} {
        lappend xs [expr {$x0 + $i * $pitch}]
    }
    set ring [expr {-$x0 + $width / 2.0 + 0.565}]
    set head [expr {$length / 2.0 + 1.0}]

    # Chain the segments, alternating ends
    foreach {a b} {1 2 2 3 3 4 4 5} {
        set y [expr {$a % 2 ? -$head : $head}]
        rect m1 [lindex $xs $a] [expr {$y - 0.5}] [lindex $xs $b] [expr {$y + 0.5}]
    }

    # Short each dummy and tie it to the ring
    foreach i [list 0 [expr {$segments - 1}]] side {-1 1} {
        set x [lindex $xs $i]
        rect m1 [expr {$x - 0.225}] [expr {-$head - 0.5}] \
            [expr {$x + 0.225}] [expr {$head + 0.5}]
        set edge [expr {$side * $ring}]
        rect m1 [expr {min($x, $edge - 0.115)}] -0.4 [expr {max($x, $edge + 0.115)}] 0.4
        rect mcon [expr {$edge - 0.085}] -0.085 [expr {$edge + 0.085}] 0.085
    }

    # Label the ports
    set x [lindex $xs 1]
    rect m1 [expr {$x - 0.5}] [expr {$head - 0.5}] [expr {$x + 0.5}] [expr {$head + 0.5}]
    label rtop FreeSans 0.1 0 0 0 c metal1
    port make
    set x [lindex $xs end]
    rect m1 [expr {$x - 0.225}] -0.4 [expr {$x + 0.225}] 0.4
    label vss FreeSans 0.1 0 0 0 c metal1
    port make
}
