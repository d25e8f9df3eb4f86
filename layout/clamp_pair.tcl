# Clamp pair layout

# Place one finger from the kit generator, its channel centred on x y
# The generator centres the cell on the poly, so a gate contact on one end only
# moves the channel off the cell origin by half the difference of the two poly ends.
proc clamp_pair_fet {name type w l x y {options {}}} {
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    foreach {key value} $options {dict set p $key $value}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
    set cell [instance list celldef $name]
    select cell $name
    delete
    set contact_end [expr {$type eq "pfet" ? 0.485 : 0.44}]
    set top_end [expr {[dict get $p topc] ? $contact_end : 0.13}]
    set bottom_end [expr {[dict get $p botc] ? $contact_end : 0.13}]
    set y0 [expr {$y + ($top_end - $bottom_end) / 2.0}]
    box values ${x}um ${y0}um ${x}um ${y0}um
    getcell $cell child 0 0
    identify $name
    select clear
}

proc draw_clamp_pair {} {
    # fuse and replica clamp fingers
    set clamp_w 7
    set clamp_l 0.5
    # bleed current units
    set unit_w 2
    set unit_l 1
    # bleed switches
    set switch_w 1
    set switch_l 0.15
    # bitline pull-downs
    set pull_w 4
    set pull_l 0.15
    # release logic
    set logic_nw 1
    set logic_nl 0.15
    set run_nw 0.5
    set logic_pw 1
    set logic_pl 0.25

    # gate to guard ring, every row
    set margin 0.89

    # Place the clamp row, a dummy at each end
    # ABBA order keeps the fuse and replica centroids on the same point.
    set pitch [expr {$clamp_l + 0.85}]
    set sd [expr {$clamp_l / 2.0 + 0.145}]
    set half [expr {$clamp_w / 2.0}]
    set order [concat D [lrepeat 4 F R R F] D]
    set last [expr {[llength $order] - 1}]
    set center [expr {$last * $pitch / 2.0}]
    set ring_left -1.2
    set ring_right [expr {2 * $center + 1.2}]
    set top [expr {$half + $margin}]
    set bottom [expr {-$top}]
    set bus(dfuse) 2.6
    set bus(bl) 0.9
    set bus(sref) -0.9
    set bus(dref) -2.6
    set count(F) 0
    set count(R) 0
    set count(D) 0
    for {set i 0} {$i <= $last} {incr i} {
        set kind [lindex $order $i]
        set x [expr {$i * $pitch}]
        incr count($kind)
        clamp_pair_fet [dict get {F xf R xr D xm} $kind]$count($kind) nfet $clamp_w $clamp_l $x 0
        switch $kind {
            F {set source bl; set drain dfuse}
            R {set source sref; set drain dref}
            D {set source ""; set drain ""}
        }
        if {$source ne ""} {
            via via1 [expr {$x - $sd}] $bus($source)
            via via1 [expr {$x + $sd}] $bus($drain)
            continue
        }

        # Tie the dummy to the ring
        rect m1 [expr {$x - $sd - 0.115}] -0.2 [expr {$x + $sd + 0.115}] 0.2
        if {$i == 0} {
            rect li [expr {$ring_left - 0.085}] -0.3 [expr {$x - $sd + 0.085}] 0.3
        } else {
            rect li [expr {$x + $sd - 0.085}] -0.3 [expr {$ring_right + 0.085}] 0.3
        }
        rect li [expr {$x - 0.085}] [expr {$half + 0.36}] [expr {$x + 0.085}] $top
        rect li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] [expr {-$half - 0.36}]
    }
    box values ${ring_left}um ${bottom}um ${ring_right}um ${top}um
    sky130::subconn_guard_draw

    # Join the clamp gates at both ends
    set x1 [expr {$pitch - $clamp_l / 2.0}]
    set x2 [expr {($last - 1) * $pitch + $clamp_l / 2.0}]
    rect li $x1 [expr {$half + 0.19}] $x2 [expr {$half + 0.36}]
    rect li $x1 [expr {-$half - 0.36}] $x2 [expr {-$half - 0.19}]

    # Run the four clamp buses
    set bl_trunk [expr {$ring_left - 1.0}]
    set sref_trunk [expr {$ring_right + 1.0}]
    set west [expr {$bl_trunk - 1.0}]
    set east [expr {$sref_trunk + 1.0}]
    rect m2 $west [expr {$bus(dfuse) - 0.2}] [expr {$last * $pitch}] \
        [expr {$bus(dfuse) + 0.2}]
    rect m2 [expr {$bl_trunk - 0.15}] [expr {$bus(bl) - 0.2}] \
        [expr {$last * $pitch}] [expr {$bus(bl) + 0.2}]
    rect m2 0 [expr {$bus(sref) - 0.2}] [expr {$sref_trunk + 0.15}] \
        [expr {$bus(sref) + 0.2}]
    rect m2 0 [expr {$bus(dref) - 0.2}] $east [expr {$bus(dref) + 0.2}]

    # Bring the clamp gate out at the top
    set vg_x [expr {round($last / 2.0) * $pitch}]
    rect m1 [expr {$vg_x - 0.15}] [expr {$half + 0.16}] [expr {$vg_x + 0.15}] \
        [expr {$top + 0.8}]

    # Place the bleed row, switches mirrored at its ends
    set y_bleed [expr {$bottom - $unit_w / 2.0 - $margin}]
    set bleed_bottom [expr {$y_bleed - $unit_w / 2.0 - $margin}]
    set unit_pitch [expr {$unit_l + 0.85}]
    set unit_sd [expr {$unit_l / 2.0 + 0.145}]
    set switch_sd [expr {$switch_l / 2.0 + 0.145}]
    set unit_order [lrepeat 3 A B B A]
    set units [llength $unit_order]
    set first_unit [expr {$center - ($units - 1) * $unit_pitch / 2.0}]
    set last_unit [expr {$center + ($units - 1) * $unit_pitch / 2.0}]
    set switch_gap [expr {$unit_l / 2.0 + $switch_l / 2.0 + 1.03}]
    set xsa [expr {$first_unit - $switch_gap}]
    set xsb [expr {$last_unit + $switch_gap}]
    set track(run) [expr {$y_bleed + $switch_w / 2.0 + 0.275}]
    set track(kbl) [expr {$y_bleed + 0.25}]
    set track(ksref) [expr {$y_bleed - 0.25}]
    set track(leg) [expr {$y_bleed - 0.8}]
    set count(A) 0
    set count(B) 0
    for {set j 0} {$j < $units} {incr j} {
        set kind [lindex $unit_order $j]
        set x [expr {$first_unit + $j * $unit_pitch}]
        incr count($kind)
        clamp_pair_fet xk[string tolower $kind]$count($kind) nfet $unit_w $unit_l $x $y_bleed {botc 0}
        set y [expr {$kind eq "A" ? $track(kbl) : $track(ksref)}]
        via via1 [expr {$x + $unit_sd}] $y

        # Drop the source to the ring
        rect m1 [expr {$x - $unit_sd - 0.115}] [expr {$bleed_bottom - 0.145}] \
            [expr {$x - $unit_sd + 0.115}] [expr {$y_bleed - $unit_w / 2.0 + 0.1}]
        rect mcon [expr {$x - $unit_sd - 0.085}] [expr {$bleed_bottom - 0.085}] \
            [expr {$x - $unit_sd + 0.085}] [expr {$bleed_bottom + 0.085}]
    }
    clamp_pair_fet xsa nfet $switch_w $switch_l $xsa $y_bleed {botc 0}
    clamp_pair_fet xsb nfet $switch_w $switch_l $xsb $y_bleed {botc 0}
    box values ${ring_left}um ${bleed_bottom}um ${ring_right}um ${bottom}um
    sky130::subconn_guard_draw

    # Join the unit gates and bring nbias out
    set y [expr {$y_bleed + $unit_w / 2.0}]
    rect li [expr {$first_unit - $unit_l / 2.0}] [expr {$y + 0.19}] \
        [expr {$last_unit + $unit_l / 2.0}] [expr {$y + 0.36}]
    via via1 $first_unit [expr {$y + 0.275}] ew
    rect m2 $west [expr {$y + 0.125}] [expr {$first_unit + 0.13}] [expr {$y + 0.425}]

    # Connect the switch gates to run
    set y [expr {$y_bleed + $switch_w / 2.0}]
    foreach x [list $xsa $xsb] {
        via via1 $x [expr {$y + 0.275}] ew
    }
    set run_jumper [expr {$ring_left - 0.45}]
    rect m2 [expr {$run_jumper - 0.15}] [expr {$track(run) - 0.155}] \
        [expr {$xsb + 0.16}] [expr {$track(run) + 0.155}]

    # Connect the switch sources and drains
    via via1 [expr {$xsa + $switch_sd}] $track(kbl)
    via via1 [expr {$xsb - $switch_sd}] $track(ksref)
    foreach x [list [expr {$xsa - $switch_sd}] [expr {$xsb + $switch_sd}]] {
        rect m1 [expr {$x - 0.115}] [expr {$track(leg) - 0.16}] \
            [expr {$x + 0.115}] $y_bleed
        via via1 $x $track(leg)
    }
    rect m2 [expr {$xsa + $switch_sd - 0.13}] [expr {$track(kbl) - 0.15}] \
        [expr {$last_unit + $unit_sd + 0.13}] [expr {$track(kbl) + 0.15}]
    rect m2 [expr {$first_unit + $unit_pitch + $unit_sd - 0.13}] \
        [expr {$track(ksref) - 0.15}] \
        [expr {$xsb - $switch_sd + 0.13}] [expr {$track(ksref) + 0.15}]
    rect m2 [expr {$bl_trunk - 0.15}] [expr {$track(leg) - 0.15}] \
        [expr {$xsa - $switch_sd + 0.13}] [expr {$track(leg) + 0.15}]
    rect m2 [expr {$xsb + $switch_sd - 0.13}] [expr {$track(leg) - 0.15}] \
        [expr {$sref_trunk + 0.15}] [expr {$track(leg) + 0.15}]

    # Place the pull-downs and release logic
    set y_logic [expr {$bleed_bottom - $pull_w / 2.0 - $margin}]
    set logic_bottom [expr {$y_logic - $pull_w / 2.0 - $margin}]
    set pull_sd [expr {$pull_l / 2.0 + 0.145}]
    set logic_sd [expr {$logic_nl / 2.0 + 0.145}]
    set en_x [expr {$center - 2.5}]
    set sense_x [expr {$en_x + 1.2}]
    set hold_x [expr {$center + 1.5}]
    clamp_pair_fet xd1 nfet $pull_w $pull_l $xsa $y_logic {botc 0}
    clamp_pair_fet xd2 nfet $pull_w $pull_l $xsb $y_logic {botc 0}
    clamp_pair_fet xl3 nfet $logic_nw $logic_nl $en_x $y_logic {topc 0}
    clamp_pair_fet xl4 nfet $logic_nw $logic_nl $sense_x $y_logic {topc 0}
    clamp_pair_fet xl6 nfet $run_nw $logic_nl $hold_x $y_logic {topc 0}
    box values ${ring_left}um ${logic_bottom}um ${ring_right}um ${bleed_bottom}um
    sky130::subconn_guard_draw
    set track(hold) [expr {$y_logic + $pull_w / 2.0 + 0.275}]
    set track(run2) [expr {$y_logic + 1.6}]
    set track(leg2) [expr {$y_logic - 1.2}]

    # Wire the pull-downs
    set y [expr {$y_logic + $pull_w / 2.0}]
    foreach x [list $xsa $xsb] side {-1 1} {
        via via1 $x [expr {$y + 0.275}] ew
        set xd [expr {$x + $side * $pull_sd}]
        via via1 $xd $track(leg2)
        set xs [expr {$x - $side * $pull_sd}]
        rect m1 [expr {$xs - 0.115}] [expr {$logic_bottom - 0.145}] \
            [expr {$xs + 0.115}] $y_logic
        rect mcon [expr {$xs - 0.085}] [expr {$logic_bottom - 0.085}] \
            [expr {$xs + 0.085}] [expr {$logic_bottom + 0.085}]
    }
    rect m2 [expr {$xsa - 0.16}] [expr {$track(hold) - 0.15}] [expr {$xsb + 0.16}] \
        [expr {$track(hold) + 0.15}]
    rect m2 [expr {$bl_trunk - 0.15}] [expr {$track(leg2) - 0.15}] \
        [expr {$xsa - $pull_sd + 0.13}] [expr {$track(leg2) + 0.15}]
    rect m2 [expr {$xsb + $pull_sd - 0.13}] [expr {$track(leg2) - 0.15}] \
        [expr {$sref_trunk + 0.15}] [expr {$track(leg2) + 0.15}]

    # Run the bl, sref and run trunks
    foreach x [list $bl_trunk $sref_trunk] y1 [list $bus(bl) $bus(sref)] {
        rect m1 [expr {$x - 0.15}] [expr {$track(leg2) - 0.16}] [expr {$x + 0.15}] \
            [expr {$y1 + 0.16}]
        foreach y [list $y1 $track(leg) $track(leg2)] {
            via via1 $x $y
        }
    }
    rect m1 [expr {$run_jumper - 0.15}] [expr {$track(run2) - 0.16}] \
        [expr {$run_jumper + 0.15}] [expr {$track(run) + 0.16}]
    foreach y [list $track(run) $track(run2)] {
        via via1 $run_jumper $y
    }

    # Wire hold, hn and run
    set x [expr {$en_x - $logic_sd}]
    rect m1 [expr {$x - 0.115}] $y_logic [expr {$x + 0.115}] [expr {$track(hold) + 0.16}]
    via via1 $x $track(hold)
    rect m1 [expr {$en_x + $logic_sd - 0.115}] [expr {$y_logic - 0.1}] \
        [expr {$sense_x - $logic_sd + 0.115}] [expr {$y_logic + 0.1}]
    set x [expr {$hold_x - $logic_sd}]
    rect m1 [expr {$x - 0.115}] $y_logic [expr {$x + 0.115}] [expr {$track(run2) + 0.16}]
    via via1 $x $track(run2)
    set run_jumper2 [expr {$hold_x + 1.6}]
    rect m2 [expr {$run_jumper - 0.15}] [expr {$track(run2) - 0.15}] \
        [expr {$run_jumper2 + 0.15}] [expr {$track(run2) + 0.15}]
    foreach x [list [expr {$sense_x + $logic_sd}] [expr {$hold_x + $logic_sd}]] {
        rect m1 [expr {$x - 0.115}] $y_logic [expr {$x + 0.115}] \
            [expr {$bleed_bottom + 0.145}]
        rect mcon [expr {$x - 0.085}] [expr {$bleed_bottom - 0.085}] \
            [expr {$x + 0.085}] [expr {$bleed_bottom + 0.085}]
    }

    # Place the PMOS row in its n-well
    set nwell_top [expr {$logic_bottom - 0.6}]
    set well_ring_top [expr {$nwell_top - 0.3}]
    set y_p [expr {$well_ring_top - $logic_pw / 2.0 - $margin}]
    set well_ring_bottom [expr {$y_p - $logic_pw / 2.0 - $margin}]
    set p_sd [expr {$logic_pl / 2.0 + 0.145}]
    set well_left [expr {$en_x - 1.1}]
    set well_right [expr {$hold_x + 1.1}]
    rect nwell [expr {$well_left - 0.3}] [expr {$well_ring_bottom - 0.3}] \
        [expr {$well_right + 0.3}] $nwell_top
    clamp_pair_fet xl1 pfet $logic_pw $logic_pl $en_x $y_p {botc 0}
    clamp_pair_fet xl2 pfet $logic_pw $logic_pl $sense_x $y_p {botc 0}
    clamp_pair_fet xl5 pfet $logic_pw $logic_pl $hold_x $y_p {botc 0}
    box values ${well_left}um ${well_ring_bottom}um ${well_right}um ${well_ring_top}um
    tech unlock *
    sky130::guard_ring_draw nsc nsd
    tech revert

    # Tie the PMOS sources to the well ring
    foreach x [list $en_x $sense_x $hold_x] {
        set xs [expr {$x + $p_sd}]
        rect m1 [expr {$xs - 0.115}] [expr {$well_ring_bottom - 0.145}] \
            [expr {$xs + 0.115}] $y_p
        rect mcon [expr {$xs - 0.085}] [expr {$well_ring_bottom - 0.085}] \
            [expr {$xs + 0.085}] [expr {$well_ring_bottom + 0.085}]
    }

    # Connect the PMOS drains
    set track(hold2) [expr {$y_p + 0.1}]
    set track(run3) [expr {$y_p - 0.6}]
    foreach x [list [expr {$en_x - $p_sd}] [expr {$sense_x - $p_sd}]] {
        via via1 $x $track(hold2)
    }
    set x [expr {$hold_x - $p_sd}]
    rect m1 [expr {$x - 0.115}] [expr {$track(run3) - 0.16}] [expr {$x + 0.115}] $y_p
    via via1 $x $track(run3)
    rect m2 [expr {$x - 0.13}] [expr {$track(run3) - 0.15}] \
        [expr {$run_jumper2 + 0.15}] [expr {$track(run3) + 0.15}]
    rect m1 [expr {$run_jumper2 - 0.15}] [expr {$track(run3) - 0.16}] \
        [expr {$run_jumper2 + 0.15}] [expr {$track(run2) + 0.16}]
    foreach y [list $track(run2) $track(run3)] {
        via via1 $run_jumper2 $y
    }

    # Join the gates across the rows
    set y1 [expr {$y_p + $logic_pw / 2.0 + 0.16}]
    foreach x [list $en_x $sense_x $hold_x] w [list $logic_nw $logic_nw $run_nw] {
        rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] \
            [expr {$y_logic - $w / 2.0 - 0.16}]
    }

    # Tie the two hold nets
    set hold_jumper [expr {$en_x - 1.5}]
    set y_link [expr {($logic_bottom + $nwell_top) / 2.0}]
    rect m1 [expr {$hold_jumper - 0.15}] [expr {$track(hold2) - 0.16}] \
        [expr {$hold_jumper + 0.15}] [expr {$track(hold) + 0.16}]
    foreach y [list $track(hold) $track(hold2) $y_link] {
        via via1 $hold_jumper $y
    }
    rect m2 [expr {$hold_jumper - 0.15}] [expr {$track(hold2) - 0.15}] \
        [expr {$sense_x - $p_sd + 0.13}] [expr {$track(hold2) + 0.15}]
    rect m1 [expr {$hold_x - 0.16}] [expr {$y_link - 0.13}] [expr {$hold_x + 0.16}] \
        [expr {$y_link + 0.13}]
    via via1 $hold_x $y_link
    rect m2 [expr {$hold_jumper - 0.15}] [expr {$y_link - 0.15}] \
        [expr {$hold_x + 0.15}] [expr {$y_link + 0.15}]

    # Label the ports in schematic order
    set ports {}
    lappend ports vdd m1 [expr {$well_left - 0.115}] [expr {$well_ring_bottom - 0.145}] \
        [expr {$well_right + 0.115}] [expr {$well_ring_bottom + 0.145}]
    set x [expr {$xsa + $pull_sd}]
    lappend ports vss m1 [expr {$x - 0.115}] [expr {$logic_bottom - 0.145}] \
        [expr {$x + 0.115}] [expr {$logic_bottom + 0.145}]
    lappend ports en m1 [expr {$en_x - 0.145}] [expr {$y_link + 0.2}] [expr {$en_x + 0.145}] \
        [expr {$y_link + 0.4}]
    lappend ports sense m1 [expr {$sense_x - 0.145}] [expr {$y_link + 0.2}] \
        [expr {$sense_x + 0.145}] [expr {$y_link + 0.4}]
    set y [expr {$y_bleed + $unit_w / 2.0}]
    lappend ports nbias m2 $west [expr {$y + 0.125}] [expr {$west + 0.4}] [expr {$y + 0.425}]
    lappend ports vg m1 [expr {$vg_x - 0.15}] [expr {$top + 0.4}] [expr {$vg_x + 0.15}] \
        [expr {$top + 0.8}]
    lappend ports dfuse m2 $west [expr {$bus(dfuse) - 0.2}] [expr {$west + 0.4}] \
        [expr {$bus(dfuse) + 0.2}]
    lappend ports bl m2 [expr {$bl_trunk - 0.15}] [expr {$bus(bl) - 0.2}] \
        [expr {$bl_trunk + 0.25}] [expr {$bus(bl) + 0.2}]
    lappend ports dref m2 [expr {$east - 0.4}] \
        [expr {$bus(dref) - 0.2}] $east [expr {$bus(dref) + 0.2}]
    lappend ports sref m2 [expr {$sref_trunk - 0.25}] [expr {$bus(sref) - 0.2}] \
        [expr {$sref_trunk + 0.15}] [expr {$bus(sref) + 0.2}]
    foreach {name layer x1 y1 x2 y2} $ports {
        rect $layer $x1 $y1 $x2 $y2
        label $name FreeSans 0.1 0 0 0 c $layer
        port make
    }
}
