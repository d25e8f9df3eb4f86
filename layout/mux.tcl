# Fuse select multiplexer layout

# Place a generated transistor with its diffusion centred on x y
# The generator centres its cell on the poly, so the diffusion sits off the origin, away
# from the end that carries the gate contact. side names that end, top or bottom.
proc mux_fet {name type w l x y side} {
    set kind [expr {$type eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    set p [sky130::${kind}_defaults]
    foreach {key value} [list w $w l $l nf 1 guard 0 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]] {
        dict set p $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$kind $name {*}$p
    set def [instance list celldef $name]
    select cell $name
    delete
    set shift [expr {$type eq "p" ? 0.18 : 0.155}]
    if {$side eq "bottom"} {
        set shift [expr {-$shift}]
    }
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$y + $shift}]]
    identify $name
    select clear
}

# Gate contact centre of a generated transistor
proc mux_pad_y {type w y side} {
    set reach [expr {$w / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]
    return [expr {$side eq "top" ? $y + $reach : $y - $reach}]
}

# Drop a via from metal1 to metal2
# The metal2 pad runs north-south along a track, the metal1 pad along dir.
proc mux_via1 {x y {dir ns}} {
    if {$dir eq "ns"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Run a metal1 stub east-west, as high as a via pad so that no notch is left
proc mux_stub {x1 x2 y} {
    rect m1 [expr {min($x1, $x2)}] [expr {$y - 0.13}] [expr {max($x1, $x2)}] [expr {$y + 0.13}]
}

# Run a metal2 track north-south
proc mux_track {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Draw the fuse pin pull-down of a switch slot
# The 1/0.15 device sits in the gap east of the switch at height y, under the column's gatebar
# track, which runs down to its gate. Its drain is strapped on metal2 to the switch's fuse
# side at xl, and its source is tied to the ring below.
proc mux_pulldown {name x0 xl y ring_bottom} {
    global mux
    array set offset $mux(tracks)
    set x [expr {$x0 + $offset(T4)}]
    mux_fet $name n 1 0.15 $x $y top
    set drain [expr {$x - 0.22}]
    set source [expr {$x + 0.22}]
    mux_via1 $drain $y
    rect m2 $xl [expr {$y - 0.13}] $drain [expr {$y + 0.13}]
    mux_via1 $x [mux_pad_y n 1 $y top] ew
    rect m1 [expr {$source - 0.115}] [expr {$ring_bottom - 0.1}] [expr {$source + 0.115}] \
        [expr {$y - 0.4}]
}

# Centre of a metal3 line, counted from the first of its bundle
proc mux_line_y {bundle index} {
    global mux
    return [expr {$mux(line,$bundle) + $index * $mux(line_pitch)}]
}

# Draw one logic column
# Each device is {row name type w l side left right gate}. A net named in tracks runs on
# its own metal2 track beside the devices, a net in segments on a metal2 run over the
# column centre between gate contacts, and vdd and vss drop onto the rail of their row.
# taps lists {net y} where a track or segment meets a metal3 line, ends {net y} where a
# track runs on to meet a wire drawn elsewhere.
proc mux_column {x0 devices tracks segments taps {ends {}}} {
    global mux
    array set offset $mux(tracks)
    set pins {}

    # Place the devices
    foreach device $devices {
        lassign $device row name type w l side left right gate
        set y $mux(row,$row)
        mux_fet $name $type $w $l $x0 $y $side
        set half_l [expr {$l / 2.0 + 0.145}]
        foreach net [list $left $right] x [list [expr {$x0 - $half_l}] [expr {$x0 + $half_l}]] {
            if {$net in {vdd vss}} {
                mux_via1 $x $y
                via via2 $x $y
            } else {
                lappend pins $net $x $y
            }
        }
        lappend pins $gate $x0 [mux_pad_y $type $w $y $side]
    }

    # Connect the pins to their tracks and segments
    foreach {net x y} $pins {
        if {[dict exists $tracks $net]} {
            set xt [expr {$x0 + $offset([dict get $tracks $net])}]
            mux_stub $x $xt $y
            mux_via1 $xt $y ew
            lappend span($net) $y
        } elseif {$net in $segments} {
            mux_via1 $x $y ew
            lappend span($net) $y
        } else {
            error "mux: net $net of the column at $x0 has no route"
        }
    }
    foreach {net y} [concat $taps $ends] {
        lappend span($net) $y
    }
    foreach net [array names span] {
        set ys [lsort -real $span($net)]
        if {[dict exists $tracks $net]} {
            set xt [expr {$x0 + $offset([dict get $tracks $net])}]
        } else {
            set xt $x0
        }
        mux_track $xt [lindex $ys 0] [lindex $ys end]
    }
    foreach {net y} $taps {
        if {[dict exists $tracks $net]} {
            via via2 [expr {$x0 + $offset([dict get $tracks $net])}] $y
        } else {
            via via2 $x0 $y
        }
    }
}

proc draw_mux {} {
    global mux

    # Switch row, every device 9/0.15 like a pass switch
    set switch_w 9
    set switch_l 0.15
    set replica_w 9

    # Column pitch and the track offsets from a column centre
    set pitch 3.6
    set mux(tracks) {T1 -0.95 T2 -1.5 T3 0.95 T4 1.5}

    # Row heights of the diffusion centres
    # The switch row and row 1 share one p tap ring, rows 2 to 4 and 9 and 10 sit in n
    # wells, rows 5 to 8 in a second p ring.
    set ys 6.5
    set pulldown_y 3.2
    array set mux {row,1 12.7 row,2 16.71 row,3 18.42 row,4 20.52 row,5 30.9
        row,6 32.9 row,7 34.825 row,8 36.575 row,9 46.5 row,10 49.6}
    set rails {1 vss 2 vdd 3 vdd 4 vdd 5 vss 6 vss 7 vss 8 vss 10 vdd}

    # Metal3 lines between the bands
    # Lines 0 to 8 carry en, abar0 to abar3 and atrue0 to atrue3 between the upper n well
    # and the second p ring, lines 0 to 7 of the next bundle lowsel0 to lowsel3 and
    # highsel0 to highsel3.
    set mux(line_pitch) 0.7
    set mux(line,en) 23.1
    set mux(line,sel) 38.8

    # Ring edges
    set ring_left [expr {-$pitch / 2.0 - 0.6}]
    set ring_right [expr {31 * $pitch + $pitch / 2.0 + 0.6}]
    set ring(switch) {1.0 14.3}
    set ring(upper) {15.5 22.2}
    set ring(logic) {29.4 38.0}
    set ring(nor) {44.5 51.3}
    set top 52.5

    # Pin strips at the west and east sides
    set west(vdd) -7.0
    set west(vss) -5.5
    set west(en) -4.0
    set east(bl) 115.5
    set east(sref) 117.0
    set east(rtop) 119.0
    set bus(bl) [expr {$ys + 3.0}]
    set bus(sref) [expr {$ys + 1.5}]
    set bus(rtop) [expr {$ys - 2.5}]

    # Place the switch row
    # The replica sits in slot 15, between switches 7 and 8, so that a gradient along the
    # row moves it with the middle of the switches and no switch is more than eight slots
    # away. The fifteen sref dummies fill the ends, seven to the west and eight to the
    # east, so every active device has the same neighbours.
    puts "mux: placing 32 switch slots"
    set order {}
    for {set i 0} {$i < 7} {incr i} {lappend order [list dummy $i]}
    for {set n 0} {$n < 8} {incr n} {lappend order [list switch $n]}
    lappend order [list replica 0]
    for {set n 8} {$n < 16} {incr n} {lappend order [list switch $n]}
    for {set i 7} {$i < 15} {incr i} {lappend order [list dummy $i]}
    set half_l [expr {$switch_l / 2.0 + 0.145}]
    set slot 0
    foreach entry $order {
        lassign $entry kind index
        set x0 [expr {$slot * $pitch}]
        set w [expr {$kind eq "replica" ? $replica_w : $switch_w}]
        mux_fet x${kind}$index n $w $switch_l $x0 $ys top
        set xl [expr {$x0 - $half_l}]
        set xr [expr {$x0 + $half_l}]
        set pad [mux_pad_y n $w $ys top]
        set gate_pad($slot) $pad

        # Stack vias along the strips, drain side in the upper half, source side below
        set reach [expr {$w / 2.0 - 0.16}]
        if {$reach >= 0.3} {
            set upper {}
            set lower {}
            for {set y [expr {$ys + 0.3}]} {$y <= $ys + $reach + 1e-6} {set y [expr {$y + 0.6}]} {
                lappend upper $y
                lappend lower [expr {2 * $ys - $y}]
            }
        } else {
            set upper [list $ys]
            set lower [list $ys]
        }
        foreach y $upper {
            mux_via1 $xr $y
        }
        set drain [expr {$kind eq "switch" ? "bl" : "sref"}]
        rect m2 [expr {$xr - 0.13}] [expr {[lindex $upper 0] - 0.16}] [expr {$xr + 0.13}] \
            [expr {max([lindex $upper end] + 0.16, $bus($drain) + 0.39)}]
        foreach dy {-0.25 0.25} {
            via via2 $xr [expr {$bus($drain) + $dy}]
        }

        switch $kind {
            dummy {
                # Tie the source to the ring below and the gate to the ring above
                # The gate contact's metal1 is left alone, so widen it to the minimum area.
                rect m1 [expr {$x0 - 0.2}] [expr {$pad - 0.13}] [expr {$x0 + 0.2}] [expr {$pad + 0.13}]
                rect m1 [expr {$xl - 0.115}] [expr {[lindex $ring(switch) 0] - 0.1}] \
                    [expr {$xl + 0.115}] [expr {$ys - $w / 2.0 + 0.1}]
                rect li [expr {$x0 - 0.085}] $pad [expr {$x0 + 0.085}] [lindex $ring(switch) 1]
            }
            switch {
                # Bring the source down to the fuse pin on the south edge
                foreach y $lower {
                    mux_via1 $xl $y
                }
                rect m2 [expr {$xl - 0.25}] 0 [expr {$xl + 0.25}] [expr {[lindex $lower 0] + 0.16}]
                set fuse_x($index) $xl
                mux_pulldown xpd$index $x0 $xl $pulldown_y [lindex $ring(switch) 0]
            }
            replica {
                foreach y $lower {
                    mux_via1 $xl $y
                }
                rect m2 [expr {$xl - 0.13}] \
                    [expr {min([lindex $lower end] - 0.16, $bus(rtop) - 0.39, $pulldown_y - 0.13)}] \
                    [expr {$xl + 0.13}] [expr {[lindex $lower 0] + 0.16}]
                foreach dy {-0.25 0.25} {
                    via via2 $xl [expr {$bus(rtop) + $dy}]
                }
                set replica_slot $slot
                mux_pulldown xpdrep $x0 $xl $pulldown_y [lindex $ring(switch) 0]
            }
        }
        incr slot
    }

    # Lay the bl, sref and rtop buses and run them up the east side
    set bus_start(bl) [expr {7 * $pitch - 0.5}]
    set bus_start(sref) -0.5
    set bus_start(rtop) [expr {$replica_slot * $pitch - 0.5}]
    # rtop runs 2 um wide, so that the reference leg carries about as much metal resistance
    # from the sref pin to the rtop pin as the fuse leg does from the bl pin to a fuse pin.
    # Wire resistance is not extracted, so no simulation sees this.
    set half(bl) 0.5
    set half(sref) 0.5
    set half(rtop) 1.0
    foreach net {bl sref rtop} {
        rect m3 $bus_start($net) [expr {$bus($net) - $half($net)}] [expr {$east($net) + $half($net)}] \
            [expr {$bus($net) + $half($net)}]
        rect m3 [expr {$east($net) - $half($net)}] [expr {$bus($net) - $half($net)}] \
            [expr {$east($net) + $half($net)}] $top
    }

    # Draw the logic columns
    # Slots 0 to 3 buffer the address bits, 7 to 23 drive the switches and the replica,
    # and 24 to 31 predecode a1 a0 and a3 a2. Rows 3 to 6 hold the same NAND or inverter
    # pair in every column that has one.
    puts "mux: drawing the decoder columns"
    set sel_first 0
    for {set slot 0} {$slot < 32} {incr slot} {
        set x0 [expr {$slot * $pitch}]
        if {$slot < 4} {
            set bit $slot
            set devices [list \
                [list 3 xabarp$bit p 1 0.25 top vdd abar a] \
                [list 4 xatruep$bit p 1 0.25 top vdd atrue abar_seg] \
                [list 5 xatruen$bit n 0.65 0.15 bottom vss atrue abar_seg] \
                [list 6 xabarn$bit n 0.65 0.15 top vss abar a]]
            set taps [list abar [mux_line_y en [expr {1 + $bit}]] \
                abar_seg [mux_line_y en [expr {1 + $bit}]] atrue [mux_line_y en [expr {5 + $bit}]]]
            mux_column $x0 $devices {a T1 abar T4 atrue T3} {abar_seg} $taps [list a $top]
            set address_x($bit) [expr {$x0 - 0.95}]
        } elseif {$slot >= 7 && $slot <= 23 && $slot != $replica_slot} {
            set n [expr {$slot < $replica_slot ? $slot - 7 : $slot - 8}]
            set devices [list \
                [list 1 xdriven$n n 1 0.15 top vss gate gatebar] \
                [list 2 xdrivep$n p 0.42 1 bottom vdd gate gatebar] \
                [list 3 xgatepa$n p 1 0.25 top vdd gatebar row] \
                [list 4 xgatepb$n p 1 0.25 top vdd gatebar en] \
                [list 5 xgatenb$n n 1 0.15 bottom gate_x vss en] \
                [list 6 xgatena$n n 1 0.15 top gate_x gatebar row] \
                [list 7 xrowna$n n 0.65 0.15 top row vss lowsel] \
                [list 8 xrownb$n n 0.65 0.15 top row vss highsel] \
                [list 9 xrowpb$n p 2 0.25 bottom row row_x highsel] \
                [list 10 xrowpa$n p 2 0.25 bottom vdd row_x lowsel]]
            set taps [list en [mux_line_y en 0] \
                lowsel [mux_line_y sel [expr {$n & 3}]] highsel [mux_line_y sel [expr {4 + ($n >> 2)}]]]
            mux_column $x0 $devices {gate T3 row_x T3 gatebar T4 row T1 gate_x T2 lowsel T2} \
                {en highsel} $taps [list gate $gate_pad($slot) gatebar [mux_pad_y n 1 $pulldown_y top]]
            # Join the switch gate pad to its track
            mux_stub $x0 [expr {$x0 + 0.95}] $gate_pad($slot)
            mux_via1 [expr {$x0 + 0.95}] $gate_pad($slot) ew
        } elseif {$slot == $replica_slot} {
            # The replica gate follows en alone through the same NAND and driver as a row.
            set devices [list \
                [list 1 xdrivenrep n 1 0.15 top vss gate gatebar] \
                [list 2 xdriveprep p 0.42 1 bottom vdd gate gatebar] \
                [list 3 xgateparep p 1 0.25 top vdd gatebar tie] \
                [list 4 xgatepbrep p 1 0.25 top vdd gatebar en] \
                [list 5 xgatenbrep n 1 0.15 bottom gate_x vss en] \
                [list 6 xgatenarep n 1 0.15 top gate_x gatebar tie]]
            set taps [list en [mux_line_y en 0] tie $mux(row,4)]
            mux_column $x0 $devices {gate T3 gatebar T4 tie T1 gate_x T2} {en} $taps \
                [list gate $gate_pad($slot) gatebar [mux_pad_y n 1 $pulldown_y top]]
            mux_stub $x0 [expr {$x0 + 0.95}] $gate_pad($slot)
            mux_via1 [expr {$x0 + 0.95}] $gate_pad($slot) ew
        } elseif {$slot >= 24} {
            # Predecode a1 a0 (lowsel) in slots 24 to 27 and a3 a2 (highsel) in 28 to 31
            set k [expr {($slot - 24) % 4}]
            set high [expr {$slot >= 28}]
            set out [expr {$high * 4 + $k}]
            set bit_a [expr {2 * $high + 1}]
            set bit_b [expr {2 * $high}]
            set line_a [expr {($k >> 1) ? 5 + $bit_a : 1 + $bit_a}]
            set line_b [expr {($k & 1) ? 5 + $bit_b : 1 + $bit_b}]
            set name [expr {$high ? "high" : "low"}]$k
            set devices [list \
                [list 3 x${name}pa p 1 0.25 top vdd out in_a] \
                [list 4 x${name}pb p 1 0.25 top vdd out in_b] \
                [list 5 x${name}nb n 1 0.15 bottom mid vss in_b] \
                [list 6 x${name}na n 1 0.15 top mid out in_a]]
            set taps [list out [mux_line_y sel $out] in_a [mux_line_y en $line_a] in_b [mux_line_y en $line_b]]
            mux_column $x0 $devices {out T4 in_a T1 mid T2} {in_b} $taps
        }
    }

    # Lay the metal3 lines and rails
    set column_left [expr {-$pitch / 2.0}]
    set column_right [expr {31 * $pitch + $pitch / 2.0}]
    # End en at the last switch column to keep its load down
    rect m3 [expr {$west(en) - 0.25}] [expr {[mux_line_y en 0] - 0.2}] \
        [expr {23 * $pitch + $pitch / 2.0}] [expr {[mux_line_y en 0] + 0.2}]
    for {set i 1} {$i < 9} {incr i} {
        set y [mux_line_y en $i]
        rect m3 $column_left [expr {$y - 0.2}] $column_right [expr {$y + 0.2}]
    }
    for {set i 0} {$i < 8} {incr i} {
        set y [mux_line_y sel $i]
        rect m3 [expr {7 * $pitch - $pitch / 2.0}] [expr {$y - 0.2}] $column_right [expr {$y + 0.2}]
    }
    foreach {row net} $rails {
        set y $mux(row,$row)
        rect m3 [expr {$west(vdd) - 0.5}] [expr {$y - 0.2}] [expr {$ring_right + 0.2}] [expr {$y + 0.2}]
        foreach dx {-0.25 0.25} {
            via via2 [expr {$west($net) + $dx}] $y
        }
    }

    # Draw the tap rings
    guard_ring mux_switch_ring p $ring_left [lindex $ring(switch) 0] $ring_right [lindex $ring(switch) 1]
    guard_ring mux_upper_ring n $ring_left [lindex $ring(upper) 0] $ring_right [lindex $ring(upper) 1]
    guard_ring mux_logic_ring p $ring_left [lindex $ring(logic) 0] $ring_right [lindex $ring(logic) 1]
    set nor_left [expr {7 * $pitch - $pitch / 2.0 - 0.6}]
    set nor_right [expr {23 * $pitch + $pitch / 2.0 + 0.6}]
    guard_ring mux_nor_ring n $nor_left [lindex $ring(nor) 0] $nor_right [lindex $ring(nor) 1]

    # Tie the n rings to the vdd rails that cross their sides
    foreach row {2 3 4} {
        foreach x [list $ring_left $ring_right] {
            mux_via1 $x $mux(row,$row)
            via via2 $x $mux(row,$row)
        }
    }
    foreach x [list $nor_left $nor_right] {
        mux_via1 $x $mux(row,10)
        via via2 $x $mux(row,10)
    }

    # Tie the p rings to the vss strip
    foreach name {switch logic} {
        set y [lindex $ring($name) 0]
        mux_stub [expr {$west(vss) - 0.3}] [expr {$ring_left + 0.5}] $y
        foreach dx {-0.25 0.25} {
            mux_via1 [expr {$west(vss) + $dx}] $y ew
        }
    }

    # Run the west pin strips
    rect m2 [expr {$west(vdd) - 0.5}] [expr {$mux(row,2) - 0.3}] [expr {$west(vdd) + 0.5}] $top
    rect m2 [expr {$west(vss) - 0.5}] [expr {[lindex $ring(switch) 0] - 0.3}] \
        [expr {$west(vss) + 0.5}] $top
    rect m2 [expr {$west(en) - 0.25}] [expr {[mux_line_y en 0] - 0.3}] [expr {$west(en) + 0.25}] $top
    via via2 $west(en) [mux_line_y en 0]

    # Label the ports in schematic order
    set ports [list \
        vdd m2 [expr {$west(vdd) - 0.5}] [expr {$west(vdd) + 0.5}] \
        vss m2 [expr {$west(vss) - 0.5}] [expr {$west(vss) + 0.5}] \
        en m2 [expr {$west(en) - 0.25}] [expr {$west(en) + 0.25}]]
    for {set bit 0} {$bit < 4} {incr bit} {
        set x $address_x($bit)
        rect m2 [expr {$x - 0.25}] [expr {$top - 0.6}] [expr {$x + 0.25}] $top
        lappend ports a$bit m2 [expr {$x - 0.25}] [expr {$x + 0.25}]
    }
    foreach net {bl sref rtop} {
        lappend ports $net m3 [expr {$east($net) - $half($net)}] [expr {$east($net) + $half($net)}]
    }
    set number 1
    foreach {net layer x1 x2} $ports {
        box values [format %.3fum $x1] [format %.3fum [expr {$top - 0.5}]] \
            [format %.3fum $x2] [format %.3fum $top]
        label $net FreeSans 0.1 0 0 0 c [expr {$layer eq "m2" ? "metal2" : "metal3"}]
        port make $number
        incr number
    }
    for {set n 0} {$n < 16} {incr n} {
        set x $fuse_x($n)
        box values [format %.3fum [expr {$x - 0.25}]] 0 [format %.3fum [expr {$x + 0.25}]] 0.5um
        label fuse$n FreeSans 0.1 0 0 0 c metal2
        port make $number
        incr number
    }
    select clear
}
