# Latch layout

# Place one generated transistor by its diffusion, left edge x and bottom edge y
# The generator centres its cell on the poly, and with the gate contact on top only the
# channel sits below the cell origin.
proc latch_device {name type w l x y} {
    set p [sky130::${type}_defaults]
    foreach {key value} [list w $w l $l nf 1 guard 0 topc 1 botc 0] {dict set p $key $value}
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$p
    set lift [expr {[string match *pfet* $type] ? 0.18 : 0.155}]
    set x [expr {$x + ($l + 0.58) / 2.0}]
    set y [expr {$y + $w / 2.0 + $lift}]
    set cell [instance list celldef $name]
    select cell $name
    delete
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    identify $name
    select clear
}

proc draw_latch {} {
    # Device sizes as w l, in um, one finger each
    # The schematic's 8/1 pair is drawn as two fingers a side, and its 8/0.15 reset devices
    # and 10/0.15 cascodes as four, in parallel, so the three matched rows are of one width.
    set size(cross) {4 1}
    set size(reset) {2 0.15}
    set size(cascode) {2.5 0.15}
    set size(low_p) {0.42 1}
    set size(low_n) {1 0.15}
    set size(gate_p) {1 0.25}
    set size(gate_n) {2 0.15}
    set size(out_p) {4 0.25}
    set size(out_n) {1 0.15}
    set size(logic_p) {1 0.25}
    set size(logic_n) {1 0.15}
    set size(arm_p) {0.42 1}
    set size(hold_n) {0.5 0.15}

    # Spacing rules of this layout
    set gap 0.6
    set ring_side 1.0
    set ring_end 0.89
    set pitch 0.5
    set trunk_pitch 0.8
    # Least distance between two tracks of different nets on one level, centre to centre
    set level_gap 0.6

    # Each side net and its mirror image
    # The fuse side is drawn west of the centre line and the reference side east of it,
    # so the two latch nodes see the same devices and wires.
    set pairs {fnode rnode fuselow reflow qbbar qbar qbstack qstack qbtop qtop qb q ofuse oref}
    foreach {a b} $pairs {
        set mirror($a) $b
        set mirror($b) $a
    }
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8

    # List the rows, top to bottom
    # An item is name type size strips gate; the strips run west to east. A logic row is
    # its west half, the centre, then the west half mirrored with the side nets swapped.
    set rows {A B C D E}
    set kind(A) p
    set kind(B) n
    set kind(C) n
    set kind(D) n
    set kind(E) p

    # PMOS logic: fuse low detector, qb gate and qb driver west, reset and arm in the centre
    # The devices on a latch node sit at the row's outer ends, next to its trunk, so the
    # node's tracks stay clear of the trunks of the centre.
    set west(A) {
        xmpfuselow pfet low_p {vdd fuselow} fnode
        xmpqbgatefuse pfet gate_p {vdd qbbar} fnode
        xmpqbgatelow pfet gate_p {qbbar vdd} reflow
        xmpqbhold pfet out_p {vdd qbtop} hold
        xmpqb pfet out_p {qbtop qb} qbbar
    }
    # The arm pull-up sits beside the hold inverter, which keeps armed short: its wiring
    # slows the weak pull-up, and so the fall of hold after the strobe.
    set centre(A) {
        xmpresetstrobe pfet logic_p {vdd reset} strobe
        xmpreseten pfet logic_p {reset vdd} en
        xmparm pfet arm_p {vdd armed} reset
        xmphold pfet logic_p {vdd hold} armed
    }
    set east_names(A) {xmpq xmpqhold xmpqgatelow xmpqgateref xmpreflow}

    # NMOS logic in the same order
    set west(B) {
        xmnfuselow nfet low_n {vss fuselow} fnode
        xmnqbgatefuse nfet gate_n {qbbar qbstack} fnode
        xmnqbgatelow nfet gate_n {qbstack vss} reflow
        xmnqbhold nfet out_n {qb vss} hold
        xmnqb nfet out_n {vss qb} qbbar
    }
    set centre(B) {
        xmnresetstrobe nfet logic_n {reset resetstack} strobe
        xmnreseten nfet logic_n {resetstack vss} en
        xmnarm nfet logic_n {vss armed} reset
        xmnhold nfet hold_n {vss hold} armed
    }
    set east_names(B) {xmnq xmnqhold xmnqgatelow xmnqgateref xmnreflow}

    foreach row {A B} {
        set items($row) {}
        foreach {name type key strips gate} $west($row) {
            lappend items($row) [list $name $type $key $strips $gate]
        }
        foreach {name type key strips gate} $centre($row) {
            lappend items($row) [list $name $type $key $strips $gate]
        }
        set k 0
        foreach {gate strips key type name} [lreverse $west($row)] {
            # lreverse of the flat list reverses the fields of each item too
            set swapped {}
            foreach net [lreverse $strips] {
                lappend swapped [expr {[info exists mirror($net)] ? $mirror($net) : $net}]
            }
            set gate [expr {[info exists mirror($gate)] ? $mirror($gate) : $gate}]
            lappend items($row) [list [lindex $east_names($row) $k] $type $key $swapped $gate]
            incr k
        }
    }

    # Matched rows, ABBA or ABBA ABBA with a dummy at each end
    # A is the fuse side and B the reference side. The fingers of the west half have their
    # drains to the east and those of the east half to the west, so each half mirrors the other.
    foreach {row key type pattern a_strips a_gate b_strips b_gate tie prefix_a prefix_b} {
        C cross nfet {A B B A} {vss fnode} rnode {vss rnode} fnode vss xmfusecross xmrefcross
        D reset nfet {A B B A A B B A} {vss fnode} reset {vss rnode} reset vss xmfusereset xmrefreset
        E cascode pfet {A B B A A B B A} {ofuse fnode} vss {oref rnode} vss vdd xmfusecascode xmrefcascode
    } {
        set items($row) [list [list xm${key}_dummy1 [set $type] $key [list $tie $tie] $tie]]
        set count(A) 0
        set count(B) 0
        set i 0
        foreach side $pattern {
            incr count($side)
            if {$side eq "A"} {
                set strips $a_strips
                set gate $a_gate
                set name ${prefix_a}_$count(A)
            } else {
                set strips $b_strips
                set gate $b_gate
                set name ${prefix_b}_$count(B)
            }
            if {$i >= [llength $pattern] / 2} {set strips [lreverse $strips]}
            lappend items($row) [list $name [set $type] $key $strips $gate]
            incr i
        }
        lappend items($row) [list xm${key}_dummy2 [set $type] $key [list $tie $tie] $tie]
    }
    foreach row {A B} {
        set typed {}
        foreach item $items($row) {
            lassign $item name type key strips gate
            lappend typed [list $name [set $type] $key $strips $gate]
        }
        set items($row) $typed
    }

    # Set out every row centred on x = 0
    # Straps from the sources and drains drop to the channel below the row, and gates rise
    # to the channel above, so the two never cross. A terminal is net, x, kind and argument.
    foreach row $rows {
        set width 0
        foreach item $items($row) {
            lassign $item name type key
            lassign $size($key) w l
            set width [expr {$width + $l + 0.58 + $gap}]
        }
        set width [expr {$width - $gap}]
        set x [expr {-$width / 2.0}]
        set down($row) {}
        set up($row) {}
        set wmax($row) 0
        set place($row) {}
        foreach item $items($row) {
            lassign $item name type key strips gate
            lassign $size($key) w l
            lappend place($row) [list $name $type $w $l $x]
            foreach net $strips i {0 1} {
                lappend down($row) [list $net [expr {$x + 0.145 + $i * ($l + 0.29)}] sd]
            }
            lappend up($row) [list $gate [expr {$x + 0.29 + $l / 2.0}] gate $w]
            set wmax($row) [expr {max($wmax($row), $w)}]
            set x [expr {$x + $l + 0.58 + $gap}]
        }
        set ring_left($row) [expr {-$width / 2.0 - $ring_side}]
        set ring_right($row) [expr {$width / 2.0 + $ring_side}]
        set tie [expr {$kind($row) eq "p" ? "vdd" : "vss"}]
        lappend down($row) [list $tie $ring_left($row) ring] [list $tie $ring_right($row) ring]
    }

    # Gather the terminals of each channel, the channel above a row holding its gates and
    # the one below it its sources and drains
    set channels {}
    set previous ""
    foreach row [concat $rows {{}}] {
        set channel $previous$row
        lappend channels $channel
        set sides($channel) {}
        if {$previous ne ""} {lappend sides($channel) down $previous}
        if {$row ne ""} {lappend sides($channel) up $row}
        foreach {side from} $sides($channel) {
            set nets($channel,$side) {}
            foreach term [set ${side}($from)] {
                set net [lindex $term 0]
                if {$net ni $nets($channel,$side)} {
                    lappend nets($channel,$side) $net
                    lappend tracks($net) $channel,$side
                }
                lappend span($channel,$side,$net) [lindex $term 1]
            }
        }
        set previous $row
    }

    # Give every net on more than one track, and every north port, a trunk on metal3
    # A side net and its mirror image get trunks at mirrored places.
    set north {en strobe q qb vdd vss}
    set taken {}

    # The latch nodes take the trunks just outside the matched rows, west and east of the
    # centre's trunks, so that no trunk of the centre crosses the tracks of one node and not
    # those of the other.
    set outer 0
    foreach row {C D E} {set outer [expr {min($outer, $ring_left($row))}]}
    set k [expr {int(floor($outer / $trunk_pitch)) - 1}]
    set trunk(fnode) [expr {$k * $trunk_pitch}]
    set trunk(rnode) [expr {-$k * $trunk_pitch}]
    lappend taken $k [expr {-$k}]
    foreach net [lsort [array names tracks]] {
        if {[llength $tracks($net)] < 2 && $net ni $north} continue
        if {[info exists trunk($net)]} continue
        set paired [info exists mirror($net)]
        if {$paired && [lsearch $pairs $net] % 2} {set net $mirror($net)}
        set xs {}
        foreach key $tracks($net) {set xs [concat $xs $span($key,$net)]}
        set want [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 / $trunk_pitch)}]
        set best ""
        for {set d 0} {$best eq ""} {incr d} {
            foreach k [list [expr {$want - $d}] [expr {$want + $d}]] {
                if {$paired && $k >= 0} continue
                if {$k in $taken || ($paired && -$k in $taken)} continue
                set best $k
                break
            }
        }
        lappend taken $best
        set trunk($net) [expr {$best * $trunk_pitch}]
        if {$paired} {
            lappend taken [expr {-$best}]
            set trunk($mirror($net)) [expr {-$best * $trunk_pitch}]
        }
    }
    foreach net [array names trunk] {
        if {![info exists tracks($net)]} continue
        foreach key $tracks($net) {lappend span($key,$net) $trunk($net)}
    }

    # Make the tracks of a side net and its mirror image mirror each other
    foreach key [array names nets] {
        foreach {a b} $pairs {
            if {$a ni $nets($key) || $b ni $nets($key)} continue
            set lo [expr {min([tcl::mathfunc::min {*}$span($key,$a)], -[tcl::mathfunc::max {*}$span($key,$b)])}]
            set hi [expr {max([tcl::mathfunc::max {*}$span($key,$a)], -[tcl::mathfunc::min {*}$span($key,$b)])}]
            lappend span($key,$a) $lo $hi
            lappend span($key,$b) [expr {-$hi}] [expr {-$lo}]
        }
    }

    # Stack the tracks of each channel in levels
    # The order lists fix the levels of the matched rows' channels, where both latch nodes
    # run the whole row: each node lies beside the other and beside an empty level, and the
    # node that comes first alternates over the three NMOS channels. The ABBA rows still give
    # the two nodes different neighbours, so the order was taken from the nominal offset of
    # the extracted cell at typical over the 16 orders of the two nodes in these four channels
    # (-0.65 to 1.45 uA): this one gave 0.12 uA, and 0.04 and 0.11 uA at ss, -40 C and ff,
    # 125 C. Elsewhere a net takes the first level where it fits, and a side net shares it
    # with its mirror.
    set order(BC,up) {vss {} rnode fnode}
    set order(CD,down) {{} fnode rnode {} vss}
    set order(DE,down) {{} rnode fnode {} vss}
    set order(E,down) {ofuse fnode rnode oref {} vdd}
    foreach channel $channels {
        foreach {side from} $sides($channel) {
            set key $channel,$side
            set levels($key) {}
            set placed {}
            if {[info exists order($key)]} {
                foreach net $order($key) {
                    if {$net eq ""} {
                        lappend levels($key) {}
                        continue
                    }
                    lappend levels($key) [list $net]
                    lappend placed $net
                }
            }
            foreach net $nets($key) {
                if {$net in $placed} continue
                set group [list $net]
                if {[info exists mirror($net)] && $mirror($net) in $nets($key) && $mirror($net) ni $placed} {
                    lappend group $mirror($net)
                }
                # The group fits a level where no interval comes near its own
                set found -1
                set n [llength $levels($key)]
                set fits_together 1
                foreach a $group {
                    foreach b $group {
                        if {$a ne $b && [latch_overlap $span($key,$a) $span($key,$b) $level_gap]} {
                            set fits_together 0
                        }
                    }
                }
                if {!$fits_together} {
                    set group [list $net]
                }
                for {set i 0} {$i < $n} {incr i} {
                    set free 1
                    foreach other [lindex $levels($key) $i] {
                        foreach a $group {
                            if {[latch_overlap $span($key,$a) $span($key,$other) $level_gap]} {
                                set free 0
                            }
                        }
                    }
                    if {[info exists order($key)] && [llength [lindex $levels($key) $i]] == 0} {
                        set free 0
                    }
                    if {$free} {
                        set found $i
                        break
                    }
                }
                if {$found < 0} {
                    lappend levels($key) $group
                } else {
                    lset levels($key) $found [concat [lindex $levels($key) $found] $group]
                }
                set placed [concat $placed $group]
            }
        }
    }

    # Stack the channels and rows from the top down
    set y 0
    set previous ""
    foreach row [concat $rows {{}}] {
        set channel $previous$row
        foreach {side from} $sides($channel) {
            foreach level $levels($channel,$side) {
                set y [expr {$y - $pitch}]
                foreach net $level {
                    set track($channel,$side,$net) $y
                }
            }
            puts "latch: channel $channel $side: [join $levels($channel,$side) { | }]"
        }
        if {$row eq ""} {
            set cell_bottom [expr {$y - 0.6}]
            break
        }
        set y [expr {$y - 0.8 - ($kind($row) eq "n" ? 0 : 0.3)}]
        set ring_top($row) $y
        set base($row) [expr {$y - $ring_end - $wmax($row)}]
        set ring_bottom($row) [expr {$base($row) - $ring_end}]
        set y [expr {$ring_bottom($row) - 0.8 - ($kind($row) eq "n" ? 0 : 0.3)}]
        set previous $row
    }

    # Place the devices
    puts "latch: placing [llength $rows] rows"
    foreach row $rows {
        foreach entry $place($row) {
            lassign $entry name type w l x
            latch_device $name $type $w $l $x $base($row)
        }
    }

    # Draw the guard rings, with well under the PMOS rows
    foreach row $rows {
        box values [format %.3fum $ring_left($row)] [format %.3fum $ring_bottom($row)] \
            [format %.3fum $ring_right($row)] [format %.3fum $ring_top($row)]
        if {$kind($row) eq "n"} {
            sky130::subconn_guard_draw
        } else {
            tech unlock *
            sky130::guard_ring_draw nsc nsd
            tech revert
            rect nwell [expr {$ring_left($row) - 0.3}] [expr {$ring_bottom($row) - 0.3}] \
                [expr {$ring_right($row) + 0.3}] [expr {$ring_top($row) + 0.3}]
        }
    }

    # Strap the terminals to their tracks
    set previous ""
    foreach row [concat $rows {{}}] {
        set channel $previous$row
        foreach {side from} $sides($channel) {
            foreach term [set ${side}($from)] {
                lassign $term net x how arg
                set ty $track($channel,$side,$net)
                switch $how {
                    gate {set end [expr {$base($from) + $arg + 0.21}]}
                    sd {set end [expr {$base($from) + 0.3}]}
                    ring {
                        set end $ring_bottom($from)
                        via mcon $x $end
                    }
                }
                rect m1 [expr {$x - 0.115}] [expr {min($ty, $end)}] [expr {$x + 0.115}] \
                    [expr {max($ty, $end)}]
                via via1 $x $ty
            }
        }
        set previous $row
    }

    # Find the cell's west and north edges
    set west_edge 0
    foreach row $rows {set west_edge [expr {min($west_edge, $ring_left($row))}]}
    foreach net [array names trunk] {set west_edge [expr {min($west_edge, $trunk($net))}]}
    set west_edge [expr {$west_edge - 1.0}]
    set north_edge 0.4

    # Bring ofuse and oref to the west edge
    foreach net {ofuse oref} {
        lappend span(E,down,$net) $west_edge
    }

    # Run the tracks and trunks
    foreach key [array names track] {
        set net [lindex [split $key ,] 2]
        set xs $span($key)
        if {[info exists trunk($net)]} {
            via via2 $trunk($net) $track($key)
            lappend trunk_y($net) $track($key)
        }
        set ty $track($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
        if {$net in {ofuse oref}} {set x1 $west_edge}
        rect m2 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
    }
    foreach net [array names trunk] {
        set x $trunk($net)
        set top [tcl::mathfunc::max {*}$trunk_y($net)]
        if {$net in $north} {set top [expr {$north_edge - 0.2}]}
        rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$trunk_y($net)] - 0.2}] \
            [expr {$x + 0.2}] [expr {$top + 0.2}]
    }

    # Name the latch nodes, which the benches probe
    foreach net {fnode rnode} {
        set key [lindex $tracks($net) 0],$net
        set x [expr {([tcl::mathfunc::min {*}$span($key)] + [tcl::mathfunc::max {*}$span($key)]) / 2.0}]
        set y $track($key)
        box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
            [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
        label $net FreeSans 0.1 0 0 0 c metal2
    }

    # Label the ports in schematic order, the control and output pins and the supplies on
    # the north edge and the two current inputs on the west edge
    foreach net {vdd vss en strobe ofuse oref q qb} {
        if {$net in $north} {
            set x $trunk($net)
            rect m3 [expr {$x - 0.2}] [expr {$north_edge - 0.4}] [expr {$x + 0.2}] $north_edge
            label $net FreeSans 0.1 0 0 0 c metal3
        } else {
            set y $track(E,down,$net)
            rect m2 $west_edge [expr {$y - 0.15}] [expr {$west_edge + 0.4}] [expr {$y + 0.15}]
            label $net FreeSans 0.1 0 0 0 c metal2
        }
        port make
    }
    select clear
}

# Whether two lists of x come within gap of each other
proc latch_overlap {a b gap} {
    set a1 [tcl::mathfunc::min {*}$a]
    set a2 [tcl::mathfunc::max {*}$a]
    set b1 [tcl::mathfunc::min {*}$b]
    set b2 [tcl::mathfunc::max {*}$b]
    return [expr {$a1 < $b2 + $gap && $b1 < $a2 + $gap}]
}
