# Drawing procedures that more than one cell uses
# Every length is in um.

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Drop a contact with its pads at x y
# A via1 pad of metal1 runs north-south, or east-west on a gate pad, away from the source
# and drain strips.
proc via {cut x y {metal1 ns}} {
    switch $cut {
        mcon {
            rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        via1 {
            if {$metal1 eq "ns"} {
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            } else {
                rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            }
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        via2 {
            rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
            rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        via3 {
            rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
        default {
            error "via: no contact named $cut"
        }
    }
}

# Paint a rectangle in um, or draw a kit via that fills it
proc fill {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    if {$layer in {mcon via1 via2}} {
        sky130::${layer}_draw
    } else {
        paint $layer
    }
}

# Place a generated transistor with its diffusion centred on x, y
proc place_fet {name type w l nf x y} {
    set params [sky130::${type}_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 0 topc 1 botc 0] {
        dict set params $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete

    # The generator centres the device on its poly, not on its diffusion, when only the top
    # gate contact is drawn, so the diffusion sits this far below the cell origin.
    set to_contact [expr {$type eq "sky130_fd_pr__pfet_01v8" ? 0.32 : 0.275}]
    set offset [expr {round(($to_contact + 0.035) / 2 / 0.005) * 0.005}]
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$y + $offset}]]
    identify $name
}

# Draw a kit guard ring in its own cell, centred on the rectangle given
proc guard_ring {name tap x1 y1 x2 y2} {
    set params $sky130::ruleset
    if {$tap eq "n"} {
        dict set params plus_diff_type nsd
        dict set params plus_contact_type nsc
        dict set params sub_type nwell
        dict set params viagl 100
        dict set params viagr 100
    } else {
        dict set params plus_diff_type psd
        dict set params plus_contact_type psc
        dict set params sub_type psub
        dict set params viagb 100
    }
    cellname create $name
    pushstack $name
    box values 0 0 0 0
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params

    # Drop the boundary that the ring sets, which Magic writes at twice its size
    property FIXED_BBOX {}
    popstack
    getcell $name child 0 0 parent [format %.3fum [expr {($x1 + $x2) / 2.0}]] \
        [format %.3fum [expr {($y1 + $y2) / 2.0}]]
}
