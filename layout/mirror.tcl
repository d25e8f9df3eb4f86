# Mirror layout

proc draw_mirror {} {
    # Mirror unit, width and length in um
    set unit_w 125
    set unit_l 1
    # Fingers in each half unit. Keep each half of the row within the 15 um latch-up
    # distance of a tap, so a larger unit is drawn taller rather than in more fingers.
    set piece_nf 1

    # Small devices, w and l in um
    set size(enbar_p) {1 0.5}
    set size(enbar_n) {0.65 0.5}
    set size(pullup) {1 0.5}
    set size(keepbias) {2 1}
    set size(keepswitch) {2 0.5}
    set size(keepdiode) {2 1}
    set size(keepoff) {1 0.5}
    set size(sink) {2 1}

    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8

    # Work out the array geometry
    # Every unit is drawn as two pieces placed mirror-wise about the centre, so the fuse and
    # reference diodes and the two outputs share one centroid. The order gives each diode
    # piece and each output piece the same neighbours on the fuse and reference sides. Well
    # taps in the centre and in the middle of each half keep every piece within the
    # latch-up distance.
    # D is a dummy, F and R a fuse or reference diode, A and B the fuse or reference output.
    set half {D F A R B B R A F D T D R B F A A F B R D}
    set order [concat $half T [lreverse $half]]
    set finger_w [expr {$unit_w / 2.0 / $piece_nf}]
    set finger_pitch [expr {$unit_l + 0.29}]
    set piece_w [expr {$unit_l + 0.58 + ($piece_nf - 1) * $finger_pitch}]
    set pitch [expr {$piece_w + 0.32}]
    set count [llength $order]
    set center [expr {($count - 1) / 2 * $pitch}]
    set top [expr {$finger_w / 2.0}]
    set bottom [expr {-$finger_w / 2.0}]
    set gate_y [expr {$top + 0.32}]
    set pad_half [expr {$unit_l / 2.0 - 0.02}]
    set left [expr {-$piece_w / 2.0}]
    set right [expr {($count - 1) * $pitch + $piece_w / 2.0}]

    # Set the array track heights
    set band_low -1.6
    set band_high 1.6
    set track(dfuse) -2.3
    set track(dref) -3.1
    set track(ofuse) 2.3
    set track(oref) 3.1
    set bus(dfuse) [expr {$gate_y + 1.0}]
    set bus(dref) [expr {$gate_y + 1.8}]
    set gate_net(F) dfuse
    set gate_net(A) dfuse
    set gate_net(R) dref
    set gate_net(B) dref
    set drain_net(F) dfuse
    set drain_net(A) ofuse
    set drain_net(R) dref
    set drain_net(B) oref

    # Place the array pieces
    puts "mirror: placing [llength $order] array slots of $piece_nf x $finger_w / $unit_l"
    set index 0
    foreach kind $order {
        set x [expr {$index * $pitch}]
        if {$kind eq "T"} {
            # Draw the well tap and strap it to the vdd band
            fill nsd [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
            fill nsc [expr {$x - 0.085}] [expr {$bottom + 0.2}] [expr {$x + 0.085}] [expr {$top - 0.2}]
            fill li [expr {$x - 0.085}] [expr {$bottom + 0.12}] [expr {$x + 0.085}] [expr {$top - 0.12}]
            fill mcon [expr {$x - 0.085}] [expr {$band_low + 0.2}] [expr {$x + 0.085}] [expr {$band_high - 0.2}]
            fill m1 [expr {$x - 0.16}] [expr {$band_low + 0.1}] [expr {$x + 0.16}] [expr {$band_high - 0.1}]
            fill via1 [expr {$x - 0.13}] [expr {$band_low + 0.16}] [expr {$x + 0.13}] [expr {$band_high - 0.16}]
            incr index
            continue
        }
        place_fet xarray$index $pfet $finger_w $unit_l $piece_nf $x 0

        # Join the gate pads of the piece
        set first_gate [expr {$x - ($piece_nf - 1) * $finger_pitch / 2.0}]
        set last_gate [expr {$x + ($piece_nf - 1) * $finger_pitch / 2.0}]
        set bar_left [expr {$first_gate - $pad_half}]
        set bar_right [expr {$last_gate + $pad_half}]

        for {set k 0} {$k <= $piece_nf} {incr k} {
            set xs [expr {$x + ($k - $piece_nf / 2.0) * $finger_pitch}]
            if {$kind eq "D" || $k % 2 == 1} {
                # Strap the source, or every dummy terminal, to the vdd band
                fill m1 [expr {$xs - 0.16}] [expr {$band_low + 0.1}] [expr {$xs + 0.16}] [expr {$band_high - 0.1}]
                fill via1 [expr {$xs - 0.13}] [expr {$band_low + 0.16}] [expr {$xs + 0.13}] [expr {$band_high - 0.16}]
            } else {
                # Drop the drain onto its track
                set y $track($drain_net($kind))
                fill via1 [expr {$xs - 0.13}] [expr {$y - 0.13}] [expr {$xs + 0.13}] [expr {$y + 0.13}]
            }
        }

        if {$kind eq "D"} {
            # Tie the dummy gate to its first source
            set xs [expr {$x + (1 - $piece_nf / 2.0) * $finger_pitch}]
            set bar_right [expr {max($bar_right, $xs + 0.115)}]
            fill m1 [expr {$xs - 0.115}] [expr {$top - 0.1}] [expr {$xs + 0.115}] [expr {$gate_y + 0.115}]
            fill m1 $bar_left [expr {$gate_y - 0.115}] $bar_right [expr {$gate_y + 0.115}]
        } else {
            # Run the gate up to its bus
            set y $bus($gate_net($kind))
            fill m1 $bar_left [expr {$gate_y - 0.115}] $bar_right [expr {$gate_y + 0.115}]
            fill m1 [expr {$x - 0.115}] $gate_y [expr {$x + 0.115}] $y
            fill via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        incr index
    }

    # Lay the array buses on metal2
    set ring_left [expr {$left - 1.0}]
    set ring_right [expr {$right + 1.0}]
    fill m2 [expr {$ring_left - 0.2}] $band_low [expr {$ring_right + 0.2}] $band_high
    foreach net {dfuse dref ofuse oref} {
        fill m2 $left [expr {$track($net) - 0.2}] $right [expr {$track($net) + 0.2}]
    }
    foreach net {dfuse dref} {
        fill m2 $left [expr {$bus($net) - 0.2}] $right [expr {$bus($net) + 0.2}]
    }

    # Shield the outer tracks with vdd
    # The latch compares the rates at which ofuse and oref charge, so their capacitance
    # must match. ofuse and dfuse lie beside the vdd band and oref and dref did not, which
    # left ofuse 1.6 fF heavier and moved the trip by 2.5 %.
    set strap_left [expr {$ring_left - 0.2}]
    set strap_right [expr {$left - 0.6}]
    foreach {track_y edge} [list [expr {$track(oref) + 0.8}] $band_high [expr {$track(dref) - 0.8}] $band_low] {
        fill m2 $strap_left [expr {$track_y - 0.2}] $right [expr {$track_y + 0.2}]
        fill m2 $strap_left [expr {min($track_y, $edge)}] $strap_right [expr {max($track_y, $edge)}]
    }

    # Set the small device rows and tracks
    set channel_top [expr {$bottom - 0.9}]
    set row_p [expr {$bottom - 4.5}]
    set row_n [expr {$row_p - 9.5}]
    set y_en_gate [expr {$bottom - 0.9}]
    set y_enbar_gate [expr {$bottom - 1.7}]
    set y_ibias [expr {$bottom - 2.5}]
    set y_vdd [expr {$row_p - 1.6}]
    set y_keepsw [expr {$row_p - 2.4}]
    set y_enbar [expr {$row_p - 3.2}]
    set y_pull [expr {$row_p - 4.0}]
    set nring_bottom [expr {$row_p - 4.9}]
    set pring_top [expr {$row_p - 5.9}]
    set y_en_n [expr {$row_p - 6.7}]
    set y_keepgate [expr {$row_p - 7.5}]
    set y_enbar_n [expr {$row_n - 1.6}]
    set y_keepgate_n [expr {$row_n - 2.4}]
    set y_sink [expr {$row_n - 3.2}]
    set pring_bottom [expr {$row_n - 4.0}]

    # Place the small devices
    puts "mirror: placing the small devices"
    set small {
        xpenbar pfet enbar_p -10 p
        xkeepswitch pfet keepswitch -7.5 p
        xkeepbias pfet keepbias -5 p
        xfusepullup pfet pullup -2.5 p
        xrefpullup pfet pullup 2.5 p
        xnenbar nfet enbar_n -10 n
        xkeepoff nfet keepoff -7 n
        xfusesink nfet sink -3 n
        xkeepdiode nfet keepdiode 0 n
        xrefsink nfet sink 3 n
    }
    foreach {name type sizes offset row} $small {
        lassign $size($sizes) w l
        set x [expr {$center + $offset}]
        set y [expr {$row eq "p" ? $row_p : $row_n}]
        place_fet $name [set $type] $w $l 1 $x $y
        set dev($name) [list $x $y $w $l [expr {$x - $l / 2.0 - 0.145}] [expr {$x + $l / 2.0 + 0.145}] \
            [expr {$y + $w / 2.0 + ($row eq "p" ? 0.32 : 0.275)}]]
    }

    # Run each terminal on metal1 to its track
    set wires {
        xpenbar drain y_enbar xpenbar source y_vdd xpenbar gate y_en_gate
        xkeepswitch drain y_keepgate xkeepswitch source y_keepsw xkeepswitch gate y_enbar_gate
        xkeepbias drain y_keepsw xkeepbias source y_vdd xkeepbias gate y_ibias
        xfusepullup drain y_pull xfusepullup source y_vdd xfusepullup gate y_en_gate
        xrefpullup drain y_pull xrefpullup source y_vdd xrefpullup gate y_en_gate
        xnenbar drain y_enbar_n xnenbar source pring_bottom xnenbar gate y_en_n
        xkeepoff drain y_keepgate_n xkeepoff source pring_bottom xkeepoff gate y_enbar
        xfusesink drain y_sink xfusesink source pring_bottom xfusesink gate y_keepgate
        xkeepdiode drain y_keepgate_n xkeepdiode source pring_bottom xkeepdiode gate y_keepgate
        xrefsink drain y_sink xrefsink source pring_bottom xrefsink gate y_keepgate
    }
    foreach {name terminal level} $wires {
        lassign $dev($name) x y w l x_drain x_source y_gate
        set y_end [set $level]
        switch $terminal {
            drain {set xw $x_drain; set y_start [expr {$y - $w / 2.0 + 0.1}]}
            source {set xw $x_source; set y_start [expr {$y - $w / 2.0 + 0.1}]}
            gate {set xw $x; set y_start $y_gate}
        }
        fill m1 [expr {$xw - 0.115}] [expr {min($y_start, $y_end)}] [expr {$xw + 0.115}] [expr {max($y_start, $y_end)}]
        if {$level ne "pring_bottom"} {
            fill via1 [expr {$xw - 0.13}] [expr {$y_end - 0.13}] [expr {$xw + 0.13}] [expr {$y_end + 0.13}]
        }
    }

    # Connect the keep-alive diode
    lassign $dev(xkeepdiode) x y w l x_drain x_source y_gate
    fill m1 [expr {$x_drain - 0.115}] [expr {$y + $w / 2.0 - 0.1}] [expr {$x_drain + 0.115}] [expr {$y_gate + 0.115}]
    fill m1 [expr {$x_drain - 0.115}] [expr {$y_gate - 0.115}] [expr {$x + $l / 2.0 - 0.02}] [expr {$y_gate + 0.115}]

    # Link the en and enbar tracks across the rows
    set x_en [expr {$center - 11.5}]
    set x_enbar_n [expr {$center - 11.0}]
    set x_enbar_p [expr {$center - 8.75}]
    foreach {xw y1 y2} [list $x_en $y_en_gate $y_en_n $x_enbar_n $y_enbar_n $y_enbar $x_enbar_p $y_enbar_gate $y_enbar] {
        fill m1 [expr {$xw - 0.115}] [expr {min($y1, $y2)}] [expr {$xw + 0.115}] [expr {max($y1, $y2)}]
        foreach y [list $y1 $y2] {
            fill via1 [expr {$xw - 0.13}] [expr {$y - 0.13}] [expr {$xw + 0.13}] [expr {$y + 0.13}]
        }
    }

    # Lay the small device tracks
    set half_pullup [expr {[lindex $size(pullup) 1] / 2.0 + 0.145}]
    set half_sink [expr {[lindex $size(sink) 1] / 2.0 + 0.145}]
    set tracks [list \
        $y_en_gate [expr {$center - 11.5}] [expr {$center + 2.5}] \
        $y_enbar_gate [expr {$center - 8.75}] [expr {$center - 7.5}] \
        $y_ibias [expr {$center - 5}] [expr {$center - 3.5}] \
        $y_vdd [expr {$ring_left - 0.2}] [expr {$ring_right + 0.2}] \
        $y_keepsw [expr {$center - 7.105}] [expr {$center - 5.645}] \
        $y_enbar [expr {$center - 11.0}] [expr {$center - 7}] \
        $y_pull [expr {$center - 2.5 - $half_pullup}] [expr {$center - 0.5}] \
        $y_pull [expr {$center + 0.5}] [expr {$center + 2.5 - $half_pullup}] \
        $y_en_n [expr {$center - 11.5}] [expr {$center - 10}] \
        $y_keepgate [expr {$center - 7.895}] [expr {$center + 3}] \
        $y_enbar_n [expr {$center - 11.0}] [expr {$center - 10.395}] \
        $y_keepgate_n [expr {$center - 7.395}] [expr {$center - 0.645}] \
        $y_sink [expr {$center - 3 - $half_sink}] [expr {$center - 0.5}] \
        $y_sink [expr {$center + 0.5}] [expr {$center + 3 - $half_sink}] \
    ]
    foreach {y x1 x2} $tracks {
        fill m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    }

    # Strap the diode nets on metal3
    foreach {net xs} [list dfuse [expr {$center - 0.5}] dref [expr {$center + 0.5}]] {
        fill m3 [expr {$xs - 0.2}] [expr {$y_sink - 0.2}] [expr {$xs + 0.2}] [expr {$bus($net) + 0.2}]
        foreach y [list $bus($net) $track($net) $y_pull $y_sink] {
            fill via2 [expr {$xs - 0.14}] [expr {$y - 0.14}] [expr {$xs + 0.14}] [expr {$y + 0.14}]
        }
    }

    # Draw the guard rings
    set ring_top [expr {$bus(dref) + 1.0}]
    guard_ring mirror_ntap_ring n $ring_left $nring_bottom $ring_right $ring_top
    set pring_left [expr {$center - 12.5}]
    set pring_right [expr {$center + 5.0}]
    guard_ring mirror_ptap_ring p $pring_left $pring_bottom $pring_right $pring_top

    # Cover the array and the small PMOS with well
    fill nwell [expr {$ring_left - 0.3}] [expr {$nring_bottom - 0.3}] [expr {$ring_right + 0.3}] [expr {$ring_top + 0.3}]

    # Tie the vdd runs to the ring sides
    foreach xs [list $ring_left $ring_right] {
        foreach {y1 y2} [list [expr {$band_low + 0.16}] [expr {$band_high - 0.16}] [expr {$y_vdd - 0.13}] [expr {$y_vdd + 0.13}]] {
            fill m1 [expr {$xs - 0.16}] [expr {$y1 - 0.06}] [expr {$xs + 0.16}] [expr {$y2 + 0.06}]
            fill via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
        }
    }

    # Label the ports
    set ports [list \
        vdd m2 [expr {$center}] 0 \
        vss m1 [expr {$center - 6}] $pring_bottom \
        en m2 [expr {$center - 6}] $y_en_gate \
        ibias m2 [expr {$center - 3.7}] $y_ibias \
        dfuse m2 [expr {$left + 0.5}] $track(dfuse) \
        dref m2 [expr {$left + 0.5}] $track(dref) \
        ofuse m2 [expr {$left + 0.5}] $track(ofuse) \
        oref m2 [expr {$left + 0.5}] $track(oref) \
    ]
    set number 1
    foreach {net layer x y} $ports {
        box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
            [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
        label $net FreeSans 0.1 0 0 0 c [expr {$layer eq "m1" ? "metal1" : "metal2"}]
        port make $number
        incr number
    }
    select clear
}
