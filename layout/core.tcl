# Read path core layout

# OTA layout

proc ota_rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Place one generated device, or a resistor or capacitor centred on x y
# A transistor is placed by its diffusion, left edge x and bottom edge y. The generator
# centres its cell on the poly, and with the gate contact on top only the channel sits
# below the cell origin.
proc ota_device {name kind params x y} {
    set p [sky130::${kind}_defaults]
    foreach {key value} $params {dict set p $key $value}
    box values 0 0 0 0
    magic::gencell sky130::$kind $name {*}$p
    if {[string match *fet* $kind]} {
        set w [dict get $p w]
        set l [dict get $p l]
        set nf [dict get $p nf]
        set lift [expr {[string match *pfet* $kind] ? 0.18 : 0.155}]
        set x [expr {$x + ($nf * ($l + 0.29) + 0.29) / 2.0}]
        set y [expr {$y + $w / 2.0 + $lift}]
        set cell [instance list celldef $name]
        select cell $name
        delete
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $cell child 0 0
        identify $name
        select clear
        return
    }

    # Centre the others on their boundary
    select cell $name
    set b [box values]
    move e [format %.3fum [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 400.0}]]
    move n [format %.3fum [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 400.0}]]
    select clear
}

# Drop a contact with its pads, the lower metal running north-south
proc ota_via {cut x y} {
    switch $cut {
        mcon {
            ota_rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            ota_rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
            ota_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        via1 {
            ota_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            ota_rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            ota_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        via2 {
            ota_rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
            ota_rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            ota_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        via3 {
            ota_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            ota_rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            ota_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
}

proc draw_ota {} {
    # Device sizes as w l fingers, in um
    # logic PMOS, long against leakage in power-down
    set size(logic_p) {1 0.25 1}
    # park PMOS stack
    set size(park_p) {2 0.25 1}
    # logic NMOS
    set size(logic_n) {0.5 0.15 1}
    # hold, catch, Miller and power-down switches
    set size(switch_n) {1 0.15 1}
    # ibias diode and nbias mirror, each
    set size(bias_p) {2 1 4}
    # bias power-down switches
    set size(bias_off) {4 0.25 1}
    # nbias diode
    set size(nbias) {2 1 5}
    # nbias source switch, separate fingers
    set size(nbias_switch) {2.5 0.15 4}
    # tail bias sink
    set size(tail_sink) {2 1 10}
    # tail diode
    set size(tail_diode) {5 0.5 10}
    # tail supply switch, separate fingers
    set size(tail_switch) {5 0.25 2}
    # load bias sink and diode
    set size(load_sink) {2 1 2}
    set size(load_diode) {2 0.5 1}
    # split tails, each side
    set size(tail) {5 0.5 5}
    # input pair, one finger of each side
    set size(pair) {10 0.5}
    # first-stage load, one finger of each side
    set size(load) {2 1}
    # catch follower source, stack and follower
    set size(catch_p) {2.5 0.5 2}
    set size(catch_n) {8 0.5 1}
    # second stage
    set size(stage) {4 1 2}
    set size(stage_load) {5 0.5 2}
    # second-stage supply switch, separate fingers
    set size(stage_switch) {5 0.25 4}
    # park pull-up, follower, switch and sink
    set size(park_up) {2 0.25 1}
    set size(park_follower) {8 0.5 1}
    set size(park_switch) {1 0.15 1}
    set size(park_sink) {2 1 1}
    # replica park switch and diode
    set size(replica_switch) {4 0.15 1}
    set size(replica_diode) {5 0.5 6}
    # power-down pull-down on vg
    set size(park_off) {2 0.15 1}
    # degeneration and zero resistors, w l segments
    set size(degen) {0.69 24.4 4}
    set size(zero) {0.69 16 4}
    # Miller capacitor, w l
    set size(miller) {14 14}

    # Spacing rules of this layout
    set gap 0.6
    set ring_side 1.0
    set ring_end 0.89
    set pitch 0.5
    set trunk_pitch 0.8

    # Alternate two nets over the strips of a multi-finger device
    set alternate {{a b n} {
        set strips {}
        for {set i 0} {$i <= $n} {incr i} {lappend strips [expr {$i % 2 ? $b : $a}]}
        return $strips
    }}

    # List the rows, top to bottom
    # A device is name type size strips gate, and a pair device adds its well net.
    set rows {A B C D E}
    set kind(A) p
    set kind(B) p
    set kind(C) pair
    set kind(D) n
    set kind(E) n
    set items(A) {}
    foreach {name drain gate} {xl1 enb en xl3 hold en xl4 hold sense xb16 nbias en} {
        lappend items(A) [list $name pfet logic_p [list $drain vdd] $gate]
    }
    lappend items(A) [list xl7 pfet park_p {parkp vdd} enb]
    lappend items(A) [list xl8 pfet park_p {park parkp} sense]
    lappend items(A) [list xl11 pfet logic_p {parkb vdd} park]
    lappend items(A) [list xk1 pfet park_up {parkd vdd} parkb]
    lappend items(A) [list xb22 pfet load_diode {pload vtail} pload]
    set nf [lindex $size(bias_p) 2]
    lappend items(A) [list xb1 pfet bias_p [apply $alternate vdd ibiasd $nf] ibias]
    lappend items(A) [list xb5 pfet bias_off {ibiasd ibias} enb]
    lappend items(A) [list xb6 pfet bias_p [apply $alternate vdd nbiasd $nf] ibias]
    lappend items(A) [list xb10 pfet bias_off {nbiasd nbias} enb]

    set items(B) {}
    for {set i 0} {$i < [lindex $size(tail_switch) 2]} {incr i} {
        lappend items(B) [list xb24_$i pfet tail_switch [lrange {vdd vtail vdd} [expr {$i % 2}] [expr {$i % 2 + 1}]] enb]
    }
    set nf [lindex $size(tail_diode) 2]
    lappend items(B) [list xb18 pfet tail_diode [apply $alternate vtail ptail $nf] ptail]
    set nf [lindex $size(tail) 2]
    lappend items(B) [list xt1 pfet tail [apply $alternate vtail sa $nf] ptail]
    lappend items(B) [list xt6 pfet tail [apply $alternate sb vtail $nf] ptail]
    lappend items(B) [list xq1 pfet catch_p [apply $alternate vtail catch [lindex $size(catch_p) 2]] ptail]
    lappend items(B) [list xs3 pfet stage_load [apply $alternate loads vg [lindex $size(stage_load) 2]] pload]
    for {set i 0} {$i < [lindex $size(stage_switch) 2]} {incr i} {
        lappend items(B) [list xs6_$i pfet stage_switch [lrange {vdd loads vdd} [expr {$i % 2}] [expr {$i % 2 + 1}]] hold]
    }

    # Place the pair ABBA, each finger in its own well tied to its source
    set items(C) {}
    lappend items(C) [list xp1 pfet pair {da sa} bl sa]
    lappend items(C) [list xp3 pfet pair {o1 sb} vref sb]
    lappend items(C) [list xp4 pfet pair {sb o1} vref sb]
    lappend items(C) [list xp2 pfet pair {sa da} bl sa]

    # Place the load pair ABBA, sharing its source strips as da vss o1 vss da
    set items(D) {}
    lappend items(D) [list xn1 nfet load {da vss o1 vss da} da]
    lappend items(D) [list xn3 nfet switch_n {o1 vss} enb]
    lappend items(D) [list xk13 nfet switch_n {o1 comp} park]
    lappend items(D) [list xs1 nfet stage [apply $alternate vss vg [lindex $size(stage) 2]] o1]
    lappend items(D) [list xk12 nfet park_off {vg vss} enb]
    lappend items(D) [list xk5 nfet replica_switch {parkr vss} park]
    lappend items(D) [list xk6 nfet replica_diode [apply $alternate vg parkr [lindex $size(replica_diode) 2]] vg]
    lappend items(D) [list xk3 nfet park_switch {vg parks} park]
    lappend items(D) [list xk4 nfet park_sink {parks vss} nbias]
    lappend items(D) [list xk2 nfet park_follower [apply $alternate vg parkd [lindex $size(park_follower) 2]] catch]
    set nf [lindex $size(catch_n) 2]
    lappend items(D) [list xq4 nfet catch_n [apply $alternate o1 vdd $nf] catch]
    lappend items(D) [list xq2 nfet catch_n [apply $alternate catchm catch $nf] catch]
    lappend items(D) [list xq3 nfet catch_n [apply $alternate vss catchm $nf] catchm]
    lappend items(D) [list xq5 nfet switch_n {catch vss} enb]

    set items(E) {}
    lappend items(E) [list xb11 nfet nbias [apply $alternate nsw nbias [lindex $size(nbias) 2]] nbias]
    for {set i 0} {$i < [lindex $size(nbias_switch) 2]} {incr i} {
        lappend items(E) [list xb25_$i nfet nbias_switch [lrange {nsw vss nsw} [expr {$i % 2}] [expr {$i % 2 + 1}]] en]
    }
    lappend items(E) [list xb20 nfet load_sink [apply $alternate vss pload [lindex $size(load_sink) 2]] nbias]
    lappend items(E) [list xb23 nfet switch_n {pload vss} enb]
    lappend items(E) [list xb17 nfet tail_sink [apply $alternate vss ptail [lindex $size(tail_sink) 2]] nbias]
    lappend items(E) [list xb19 nfet switch_n {ptail vss} enb]
    lappend items(E) [list xl2 nfet logic_n {enb vss} en]
    lappend items(E) [list xl5 nfet switch_n {hold holdn} en]
    lappend items(E) [list xl6 nfet switch_n {holdn vss} sense]
    lappend items(E) [list xl9 nfet logic_n {park vss} enb]
    lappend items(E) [list xl10 nfet logic_n {vss park} sense]
    lappend items(E) [list xl12 nfet logic_n {parkb vss} park]

    # Set out every row from x = 0
    # Straps from the sources and drains drop to the channel below the row, and gates rise
    # to the channel above, so the two never cross. A terminal is net, x, kind and argument.
    puts "ota: placing [llength $rows] rows"
    foreach row $rows {
        set x 0
        set down($row) {}
        set up($row) {}
        set wmax($row) 0
        set place($row) {}
        set wells($row) {}
        foreach item $items($row) {
            lassign $item name type key strips gate well
            lassign $size($key) w l
            set nf [expr {[llength $strips] - 1}]
            if {$kind($row) eq "pair" && $x > 0} {
                set x [expr {$x + 2 * $ring_side + 2.0}]
            }
            set width [expr {$nf * ($l + 0.29) + 0.29}]
            lappend place($row) [list $name $type $w $l $nf $x]
            for {set i 0} {$i <= $nf} {incr i} {
                lappend down($row) [list [lindex $strips $i] [expr {$x + 0.145 + $i * ($l + 0.29)}] sd]
            }
            for {set i 0} {$i < $nf} {incr i} {
                lappend up($row) [list $gate [expr {$x + 0.29 + $l / 2.0 + $i * ($l + 0.29)}] gate $w]
            }
            if {$kind($row) eq "pair"} {
                set left [expr {$x - $ring_side}]
                set right [expr {$x + $width + $ring_side}]
                lappend wells($row) [list $left $right]
                lappend down($row) [list $well $left ring] [list $well $right ring]
            }
            set wmax($row) [expr {max($wmax($row), $w)}]
            set x [expr {$x + $width + $gap}]
        }
        set ring_left($row) [expr {-$ring_side}]
        set ring_right($row) [expr {$x - $gap + $ring_side}]
        if {$kind($row) ne "pair"} {
            set tie [expr {$kind($row) eq "p" ? "vdd" : "vss"}]
            lappend down($row) [list $tie $ring_left($row) ring] [list $tie $ring_right($row) ring]
        }
    }

    # Place the resistors beside the pair, segments chained top and bottom
    # Both ends come out at the bottom, where the pair's channel runs.
    set res_pitch 1.17
    set res_x [expr {$ring_right(C) + 2.5}]
    foreach key {degen zero} name {xr1 xr2} ends {{sa sb} {vg comp}} {
        lassign $size($key) w l segments
        set half [expr {($segments - 1) * $res_pitch / 2.0}]
        set res_center($name) [expr {$res_x + $half + 0.995}]
        set first [expr {$res_center($name) - $half}]
        set last [expr {$res_center($name) + $half}]
        lappend down(C) [list [lindex $ends 0] $first res $name] \
            [list [lindex $ends 1] $last res $name] [list vss [expr {$first - 0.91}] ring]
        set res_x [expr {$last + 0.995 + 1.0}]
    }

    # Reserve the capacitor terminals in the bottom channel, right of the trunks
    set cap_right [expr {max($ring_right(D), $ring_right(E))}]
    lassign $size(miller) cap_w cap_l
    set cap_x [expr {$cap_right - $cap_w / 2.0 - 0.93}]
    set cap_comp [expr {$cap_x - 3.0}]
    set cap_o1 [expr {$cap_x + 4.0}]
    lappend down(E) [list o1 $cap_o1 cap] [list comp $cap_comp cap]

    # Stack the channels and rows from the top down
    set y 0
    set previous ""
    foreach row [concat $rows {{}}] {
        set channel $previous$row
        set groups {}
        if {$previous ne ""} {lappend groups down $previous}
        if {$row ne ""} {lappend groups up $row}
        foreach {side from} $groups {
            foreach term [set ${side}($from)] {
                set net [lindex $term 0]
                if {![info exists track($channel,$side,$net)]} {
                    set y [expr {$y - $pitch}]
                    set track($channel,$side,$net) $y
                    lappend tracks($net) $channel,$side
                }
                lappend span($channel,$side,$net) [lindex $term 1]
            }
        }
        if {$row eq ""} {
            set cap_top [expr {$y - 1.8}]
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
    foreach row $rows {
        foreach entry $place($row) {
            lassign $entry name type w l nf x
            ota_device $name sky130_fd_pr__${type}_01v8 [list w $w l $l nf $nf guard 0 \
                topc 1 botc 0] $x $base($row)
        }
    }

    # Draw the guard rings, and a well for each pair finger
    foreach row {A B D E} {
        box values [format %.3fum $ring_left($row)] [format %.3fum $ring_bottom($row)] \
            [format %.3fum $ring_right($row)] [format %.3fum $ring_top($row)]
        if {$kind($row) eq "n"} {
            sky130::subconn_guard_draw
        } else {
            tech unlock *
            sky130::guard_ring_draw nsc nsd
            tech revert
            ota_rect nwell [expr {$ring_left($row) - 0.3}] [expr {$ring_bottom($row) - 0.3}] \
                [expr {$ring_right($row) + 0.3}] [expr {$ring_top($row) + 0.3}]
        }
    }
    foreach well $wells(C) {
        lassign $well left right
        box values [format %.3fum $left] [format %.3fum $ring_bottom(C)] \
            [format %.3fum $right] [format %.3fum $ring_top(C)]
        tech unlock *
        sky130::guard_ring_draw nsc nsd
        tech revert
        ota_rect nwell [expr {$left - 0.3}] [expr {$ring_bottom(C) - 0.3}] \
            [expr {$right + 0.3}] [expr {$ring_top(C) + 0.3}]
    }

    # Place the resistors with their rings on the pair's ring line, and chain the segments
    foreach key {degen zero} name {xr1 xr2} {
        lassign $size($key) w l segments
        set body [expr {$l / $segments}]
        set cy [expr {$ring_bottom(C) + $body / 2.0 + 2.645}]
        ota_device $name sky130_fd_pr__res_high_po_0p69 [list w $w l $body nx $segments] \
            $res_center($name) $cy
        set first [expr {$res_center($name) - ($segments - 1) * $res_pitch / 2.0}]
        set head [expr {$body / 2.0 + 1.0}]
        for {set i 0} {$i < $segments - 1} {incr i} {
            set xa [expr {$first + $i * $res_pitch}]
            set yh [expr {$i % 2 ? $cy - $head : $cy + $head}]
            ota_rect m1 [expr {$xa - 0.295}] [expr {$yh - 0.3}] [expr {$xa + $res_pitch + 0.295}] \
                [expr {$yh + 0.3}]
        }
        set res_pad($name) [expr {$cy - $head}]
    }

    # Place the Miller capacitor below the bottom channel
    set cap_y [expr {$cap_top - $cap_l / 2.0 - 0.2}]
    ota_device xc1 sky130_fd_pr__cap_mim_m3_1 [list w $cap_w l $cap_l] $cap_x $cap_y

    # Give every net on more than one track a trunk, in the order of its terminals
    foreach net [array names tracks] {
        set xs {}
        foreach key $tracks($net) {set xs [concat $xs $span($key,$net)]}
        lappend order [list $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
    }
    set column 0
    foreach entry [lsort -real -index 1 $order] {
        set net [lindex $entry 0]
        if {[llength $tracks($net)] > 1} {
            set trunk($net) [expr {0.5 + $column * $trunk_pitch}]
            incr column
        }
    }
    puts "ota: [array size tracks] nets, $column trunks"
    if {0.5 + $column * $trunk_pitch > $cap_comp - 0.5} {
        error "ota: trunks reach the capacitor terminals"
    }

    # Strap the terminals to their tracks
    set previous ""
    foreach row [concat $rows {{}}] {
        set channel $previous$row
        set groups {}
        if {$previous ne ""} {lappend groups down $previous}
        if {$row ne ""} {lappend groups up $row}
        foreach {side from} $groups {
            foreach term [set ${side}($from)] {
                lassign $term net x how arg
                set ty $track($channel,$side,$net)
                switch $how {
                    gate {set end [expr {$base($from) + $arg + 0.21}]}
                    sd {set end [expr {$base($from) + 0.3}]}
                    res {set end $res_pad($arg)}
                    ring {
                        set end $ring_bottom($from)
                        ota_via mcon $x $end
                    }
                    cap continue
                }
                ota_rect m1 [expr {$x - 0.115}] [expr {min($ty, $end)}] [expr {$x + 0.115}] \
                    [expr {max($ty, $end)}]
                ota_via via1 $x $ty
            }
        }
        set previous $row
    }

    # Run the tracks and trunks
    foreach key [array names track] {
        set net [lindex [split $key ,] 2]
        set xs $span($key)
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
            ota_via via2 $trunk($net) $track($key)
            lappend trunk_y($net) $track($key)
        }
        set ty $track($key)
        ota_rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$ty - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$ty + 0.15}]
    }
    foreach net [array names trunk] {
        set x $trunk($net)
        ota_rect m3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$trunk_y($net)] [expr {$x + 0.2}] \
            [tcl::mathfunc::max {*}$trunk_y($net)]
    }

    # Connect the capacitor, bottom plate o1 on metal3 and top plate comp on metal4
    set plate_top [expr {$cap_y + $cap_l / 2.0 + 0.2}]
    set ty $track(E,down,o1)
    ota_rect m3 [expr {$cap_o1 - 0.25}] [expr {$plate_top - 0.5}] [expr {$cap_o1 + 0.25}] $ty
    ota_via via2 $cap_o1 $ty
    set ty $track(E,down,comp)
    ota_rect m4 [expr {$cap_comp - 0.25}] [expr {$plate_top - 1.0}] [expr {$cap_comp + 0.25}] \
        [expr {$ty + 0.6}]
    ota_via via3 $cap_comp [expr {$ty + 0.6}]
    ota_rect m3 [expr {$cap_comp - 0.25}] $ty [expr {$cap_comp + 0.25}] [expr {$ty + 0.6}]
    ota_via via2 $cap_comp $ty

    # Label the ports in schematic order
    foreach net {vdd vss en sense ibias vref bl vg nbias} {
        if {[info exists trunk($net)]} {
            set x $trunk($net)
            set y [tcl::mathfunc::max {*}$trunk_y($net)]
            ota_rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            label $net FreeSans 0.1 0 0 0 c metal3
        } else {
            set key [lindex $tracks($net) 0],$net
            set x [tcl::mathfunc::min {*}$span($key)]
            set y $track($key)
            ota_rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
            label $net FreeSans 0.1 0 0 0 c metal2
        }
        port make
    }
}

# Clamp pair layout

proc clamp_pair_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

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

# Drop a via from metal1 to metal2
# Metal2 always runs east-west. Metal1 runs east-west too on a gate pad, to stay clear
# of the source and drain strips.
proc clamp_pair_via {x y {metal1 ns}} {
    if {$metal1 eq "ns"} {
        clamp_pair_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] \
            [expr {$y + 0.16}]
    } else {
        clamp_pair_rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] \
            [expr {$y + 0.13}]
    }
    clamp_pair_rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    clamp_pair_rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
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
            clamp_pair_via [expr {$x - $sd}] $bus($source)
            clamp_pair_via [expr {$x + $sd}] $bus($drain)
            continue
        }

        # Tie the dummy to the ring
        clamp_pair_rect m1 [expr {$x - $sd - 0.115}] -0.2 [expr {$x + $sd + 0.115}] 0.2
        if {$i == 0} {
            clamp_pair_rect li [expr {$ring_left - 0.085}] -0.3 [expr {$x - $sd + 0.085}] 0.3
        } else {
            clamp_pair_rect li [expr {$x + $sd - 0.085}] -0.3 [expr {$ring_right + 0.085}] 0.3
        }
        clamp_pair_rect li [expr {$x - 0.085}] [expr {$half + 0.36}] [expr {$x + 0.085}] $top
        clamp_pair_rect li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] [expr {-$half - 0.36}]
    }
    box values ${ring_left}um ${bottom}um ${ring_right}um ${top}um
    sky130::subconn_guard_draw

    # Join the clamp gates at both ends
    set x1 [expr {$pitch - $clamp_l / 2.0}]
    set x2 [expr {($last - 1) * $pitch + $clamp_l / 2.0}]
    clamp_pair_rect li $x1 [expr {$half + 0.19}] $x2 [expr {$half + 0.36}]
    clamp_pair_rect li $x1 [expr {-$half - 0.36}] $x2 [expr {-$half - 0.19}]

    # Run the four clamp buses
    set bl_trunk [expr {$ring_left - 1.0}]
    set sref_trunk [expr {$ring_right + 1.0}]
    set west [expr {$bl_trunk - 1.0}]
    set east [expr {$sref_trunk + 1.0}]
    clamp_pair_rect m2 $west [expr {$bus(dfuse) - 0.2}] [expr {$last * $pitch}] \
        [expr {$bus(dfuse) + 0.2}]
    clamp_pair_rect m2 [expr {$bl_trunk - 0.15}] [expr {$bus(bl) - 0.2}] \
        [expr {$last * $pitch}] [expr {$bus(bl) + 0.2}]
    clamp_pair_rect m2 0 [expr {$bus(sref) - 0.2}] [expr {$sref_trunk + 0.15}] \
        [expr {$bus(sref) + 0.2}]
    clamp_pair_rect m2 0 [expr {$bus(dref) - 0.2}] $east [expr {$bus(dref) + 0.2}]

    # Bring the clamp gate out at the top
    set vg_x [expr {round($last / 2.0) * $pitch}]
    clamp_pair_rect m1 [expr {$vg_x - 0.15}] [expr {$half + 0.16}] [expr {$vg_x + 0.15}] \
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
        clamp_pair_via [expr {$x + $unit_sd}] $y

        # Drop the source to the ring
        clamp_pair_rect m1 [expr {$x - $unit_sd - 0.115}] [expr {$bleed_bottom - 0.145}] \
            [expr {$x - $unit_sd + 0.115}] [expr {$y_bleed - $unit_w / 2.0 + 0.1}]
        clamp_pair_rect mcon [expr {$x - $unit_sd - 0.085}] [expr {$bleed_bottom - 0.085}] \
            [expr {$x - $unit_sd + 0.085}] [expr {$bleed_bottom + 0.085}]
    }
    clamp_pair_fet xsa nfet $switch_w $switch_l $xsa $y_bleed {botc 0}
    clamp_pair_fet xsb nfet $switch_w $switch_l $xsb $y_bleed {botc 0}
    box values ${ring_left}um ${bleed_bottom}um ${ring_right}um ${bottom}um
    sky130::subconn_guard_draw

    # Join the unit gates and bring nbias out
    set y [expr {$y_bleed + $unit_w / 2.0}]
    clamp_pair_rect li [expr {$first_unit - $unit_l / 2.0}] [expr {$y + 0.19}] \
        [expr {$last_unit + $unit_l / 2.0}] [expr {$y + 0.36}]
    clamp_pair_via $first_unit [expr {$y + 0.275}] ew
    clamp_pair_rect m2 $west [expr {$y + 0.125}] [expr {$first_unit + 0.13}] [expr {$y + 0.425}]

    # Connect the switch gates to run
    set y [expr {$y_bleed + $switch_w / 2.0}]
    foreach x [list $xsa $xsb] {
        clamp_pair_via $x [expr {$y + 0.275}] ew
    }
    set run_jumper [expr {$ring_left - 0.45}]
    clamp_pair_rect m2 [expr {$run_jumper - 0.15}] [expr {$track(run) - 0.155}] \
        [expr {$xsb + 0.16}] [expr {$track(run) + 0.155}]

    # Connect the switch sources and drains
    clamp_pair_via [expr {$xsa + $switch_sd}] $track(kbl)
    clamp_pair_via [expr {$xsb - $switch_sd}] $track(ksref)
    foreach x [list [expr {$xsa - $switch_sd}] [expr {$xsb + $switch_sd}]] {
        clamp_pair_rect m1 [expr {$x - 0.115}] [expr {$track(leg) - 0.16}] \
            [expr {$x + 0.115}] $y_bleed
        clamp_pair_via $x $track(leg)
    }
    clamp_pair_rect m2 [expr {$xsa + $switch_sd - 0.13}] [expr {$track(kbl) - 0.15}] \
        [expr {$last_unit + $unit_sd + 0.13}] [expr {$track(kbl) + 0.15}]
    clamp_pair_rect m2 [expr {$first_unit + $unit_pitch + $unit_sd - 0.13}] \
        [expr {$track(ksref) - 0.15}] \
        [expr {$xsb - $switch_sd + 0.13}] [expr {$track(ksref) + 0.15}]
    clamp_pair_rect m2 [expr {$bl_trunk - 0.15}] [expr {$track(leg) - 0.15}] \
        [expr {$xsa - $switch_sd + 0.13}] [expr {$track(leg) + 0.15}]
    clamp_pair_rect m2 [expr {$xsb + $switch_sd - 0.13}] [expr {$track(leg) - 0.15}] \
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
        clamp_pair_via $x [expr {$y + 0.275}] ew
        set xd [expr {$x + $side * $pull_sd}]
        clamp_pair_via $xd $track(leg2)
        set xs [expr {$x - $side * $pull_sd}]
        clamp_pair_rect m1 [expr {$xs - 0.115}] [expr {$logic_bottom - 0.145}] \
            [expr {$xs + 0.115}] $y_logic
        clamp_pair_rect mcon [expr {$xs - 0.085}] [expr {$logic_bottom - 0.085}] \
            [expr {$xs + 0.085}] [expr {$logic_bottom + 0.085}]
    }
    clamp_pair_rect m2 [expr {$xsa - 0.16}] [expr {$track(hold) - 0.15}] [expr {$xsb + 0.16}] \
        [expr {$track(hold) + 0.15}]
    clamp_pair_rect m2 [expr {$bl_trunk - 0.15}] [expr {$track(leg2) - 0.15}] \
        [expr {$xsa - $pull_sd + 0.13}] [expr {$track(leg2) + 0.15}]
    clamp_pair_rect m2 [expr {$xsb + $pull_sd - 0.13}] [expr {$track(leg2) - 0.15}] \
        [expr {$sref_trunk + 0.15}] [expr {$track(leg2) + 0.15}]

    # Run the bl, sref and run trunks
    foreach x [list $bl_trunk $sref_trunk] y1 [list $bus(bl) $bus(sref)] {
        clamp_pair_rect m1 [expr {$x - 0.15}] [expr {$track(leg2) - 0.16}] [expr {$x + 0.15}] \
            [expr {$y1 + 0.16}]
        foreach y [list $y1 $track(leg) $track(leg2)] {
            clamp_pair_via $x $y
        }
    }
    clamp_pair_rect m1 [expr {$run_jumper - 0.15}] [expr {$track(run2) - 0.16}] \
        [expr {$run_jumper + 0.15}] [expr {$track(run) + 0.16}]
    foreach y [list $track(run) $track(run2)] {
        clamp_pair_via $run_jumper $y
    }

    # Wire hold, hn and run
    set x [expr {$en_x - $logic_sd}]
    clamp_pair_rect m1 [expr {$x - 0.115}] $y_logic [expr {$x + 0.115}] [expr {$track(hold) + 0.16}]
    clamp_pair_via $x $track(hold)
    clamp_pair_rect m1 [expr {$en_x + $logic_sd - 0.115}] [expr {$y_logic - 0.1}] \
        [expr {$sense_x - $logic_sd + 0.115}] [expr {$y_logic + 0.1}]
    set x [expr {$hold_x - $logic_sd}]
    clamp_pair_rect m1 [expr {$x - 0.115}] $y_logic [expr {$x + 0.115}] [expr {$track(run2) + 0.16}]
    clamp_pair_via $x $track(run2)
    set run_jumper2 [expr {$hold_x + 1.6}]
    clamp_pair_rect m2 [expr {$run_jumper - 0.15}] [expr {$track(run2) - 0.15}] \
        [expr {$run_jumper2 + 0.15}] [expr {$track(run2) + 0.15}]
    foreach x [list [expr {$sense_x + $logic_sd}] [expr {$hold_x + $logic_sd}]] {
        clamp_pair_rect m1 [expr {$x - 0.115}] $y_logic [expr {$x + 0.115}] \
            [expr {$bleed_bottom + 0.145}]
        clamp_pair_rect mcon [expr {$x - 0.085}] [expr {$bleed_bottom - 0.085}] \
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
    clamp_pair_rect nwell [expr {$well_left - 0.3}] [expr {$well_ring_bottom - 0.3}] \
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
        clamp_pair_rect m1 [expr {$xs - 0.115}] [expr {$well_ring_bottom - 0.145}] \
            [expr {$xs + 0.115}] $y_p
        clamp_pair_rect mcon [expr {$xs - 0.085}] [expr {$well_ring_bottom - 0.085}] \
            [expr {$xs + 0.085}] [expr {$well_ring_bottom + 0.085}]
    }

    # Connect the PMOS drains
    set track(hold2) [expr {$y_p + 0.1}]
    set track(run3) [expr {$y_p - 0.6}]
    foreach x [list [expr {$en_x - $p_sd}] [expr {$sense_x - $p_sd}]] {
        clamp_pair_via $x $track(hold2)
    }
    set x [expr {$hold_x - $p_sd}]
    clamp_pair_rect m1 [expr {$x - 0.115}] [expr {$track(run3) - 0.16}] [expr {$x + 0.115}] $y_p
    clamp_pair_via $x $track(run3)
    clamp_pair_rect m2 [expr {$x - 0.13}] [expr {$track(run3) - 0.15}] \
        [expr {$run_jumper2 + 0.15}] [expr {$track(run3) + 0.15}]
    clamp_pair_rect m1 [expr {$run_jumper2 - 0.15}] [expr {$track(run3) - 0.16}] \
        [expr {$run_jumper2 + 0.15}] [expr {$track(run2) + 0.16}]
    foreach y [list $track(run2) $track(run3)] {
        clamp_pair_via $run_jumper2 $y
    }

    # Join the gates across the rows
    set y1 [expr {$y_p + $logic_pw / 2.0 + 0.16}]
    foreach x [list $en_x $sense_x $hold_x] w [list $logic_nw $logic_nw $run_nw] {
        clamp_pair_rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] \
            [expr {$y_logic - $w / 2.0 - 0.16}]
    }

    # Tie the two hold nets
    set hold_jumper [expr {$en_x - 1.5}]
    set y_link [expr {($logic_bottom + $nwell_top) / 2.0}]
    clamp_pair_rect m1 [expr {$hold_jumper - 0.15}] [expr {$track(hold2) - 0.16}] \
        [expr {$hold_jumper + 0.15}] [expr {$track(hold) + 0.16}]
    foreach y [list $track(hold) $track(hold2) $y_link] {
        clamp_pair_via $hold_jumper $y
    }
    clamp_pair_rect m2 [expr {$hold_jumper - 0.15}] [expr {$track(hold2) - 0.15}] \
        [expr {$sense_x - $p_sd + 0.13}] [expr {$track(hold2) + 0.15}]
    clamp_pair_rect m1 [expr {$hold_x - 0.16}] [expr {$y_link - 0.13}] [expr {$hold_x + 0.16}] \
        [expr {$y_link + 0.13}]
    clamp_pair_via $hold_x $y_link
    clamp_pair_rect m2 [expr {$hold_jumper - 0.15}] [expr {$y_link - 0.15}] \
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
        clamp_pair_rect $layer $x1 $y1 $x2 $y2
        label $name FreeSans 0.1 0 0 0 c $layer
        port make
    }
}

# Mirror layout

# Paint a rectangle in um, or draw a kit via that fills it
proc mirror_paint {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    if {$layer in {mcon via1 via2}} {
        sky130::${layer}_draw
    } else {
        paint $layer
    }
}

# Place a generated transistor with its diffusion centred on x, y
proc mirror_device {name type w l nf x y} {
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
proc mirror_ring {name tap x1 y1 x2 y2} {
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
            mirror_paint nsd [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
            mirror_paint nsc [expr {$x - 0.085}] [expr {$bottom + 0.2}] [expr {$x + 0.085}] [expr {$top - 0.2}]
            mirror_paint li [expr {$x - 0.085}] [expr {$bottom + 0.12}] [expr {$x + 0.085}] [expr {$top - 0.12}]
            mirror_paint mcon [expr {$x - 0.085}] [expr {$band_low + 0.2}] [expr {$x + 0.085}] [expr {$band_high - 0.2}]
            mirror_paint m1 [expr {$x - 0.16}] [expr {$band_low + 0.1}] [expr {$x + 0.16}] [expr {$band_high - 0.1}]
            mirror_paint via1 [expr {$x - 0.13}] [expr {$band_low + 0.16}] [expr {$x + 0.13}] [expr {$band_high - 0.16}]
            incr index
            continue
        }
        mirror_device xarray$index $pfet $finger_w $unit_l $piece_nf $x 0

        # Join the gate pads of the piece
        set first_gate [expr {$x - ($piece_nf - 1) * $finger_pitch / 2.0}]
        set last_gate [expr {$x + ($piece_nf - 1) * $finger_pitch / 2.0}]
        set bar_left [expr {$first_gate - $pad_half}]
        set bar_right [expr {$last_gate + $pad_half}]

        for {set k 0} {$k <= $piece_nf} {incr k} {
            set xs [expr {$x + ($k - $piece_nf / 2.0) * $finger_pitch}]
            if {$kind eq "D" || $k % 2 == 1} {
                # Strap the source, or every dummy terminal, to the vdd band
                mirror_paint m1 [expr {$xs - 0.16}] [expr {$band_low + 0.1}] [expr {$xs + 0.16}] [expr {$band_high - 0.1}]
                mirror_paint via1 [expr {$xs - 0.13}] [expr {$band_low + 0.16}] [expr {$xs + 0.13}] [expr {$band_high - 0.16}]
            } else {
                # Drop the drain onto its track
                set y $track($drain_net($kind))
                mirror_paint via1 [expr {$xs - 0.13}] [expr {$y - 0.13}] [expr {$xs + 0.13}] [expr {$y + 0.13}]
            }
        }

        if {$kind eq "D"} {
            # Tie the dummy gate to its first source
            set xs [expr {$x + (1 - $piece_nf / 2.0) * $finger_pitch}]
            set bar_right [expr {max($bar_right, $xs + 0.115)}]
            mirror_paint m1 [expr {$xs - 0.115}] [expr {$top - 0.1}] [expr {$xs + 0.115}] [expr {$gate_y + 0.115}]
            mirror_paint m1 $bar_left [expr {$gate_y - 0.115}] $bar_right [expr {$gate_y + 0.115}]
        } else {
            # Run the gate up to its bus
            set y $bus($gate_net($kind))
            mirror_paint m1 $bar_left [expr {$gate_y - 0.115}] $bar_right [expr {$gate_y + 0.115}]
            mirror_paint m1 [expr {$x - 0.115}] $gate_y [expr {$x + 0.115}] $y
            mirror_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        incr index
    }

    # Lay the array buses on metal2
    set ring_left [expr {$left - 1.0}]
    set ring_right [expr {$right + 1.0}]
    mirror_paint m2 [expr {$ring_left - 0.2}] $band_low [expr {$ring_right + 0.2}] $band_high
    foreach net {dfuse dref ofuse oref} {
        mirror_paint m2 $left [expr {$track($net) - 0.2}] $right [expr {$track($net) + 0.2}]
    }
    foreach net {dfuse dref} {
        mirror_paint m2 $left [expr {$bus($net) - 0.2}] $right [expr {$bus($net) + 0.2}]
    }

    # Shield the outer tracks with vdd
    # The latch compares the rates at which ofuse and oref charge, so their capacitance
    # must match. ofuse and dfuse lie beside the vdd band and oref and dref did not, which
    # left ofuse 1.6 fF heavier and moved the trip by 2.5 %.
    set strap_left [expr {$ring_left - 0.2}]
    set strap_right [expr {$left - 0.6}]
    foreach {track_y edge} [list [expr {$track(oref) + 0.8}] $band_high [expr {$track(dref) - 0.8}] $band_low] {
        mirror_paint m2 $strap_left [expr {$track_y - 0.2}] $right [expr {$track_y + 0.2}]
        mirror_paint m2 $strap_left [expr {min($track_y, $edge)}] $strap_right [expr {max($track_y, $edge)}]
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
        mirror_device $name [set $type] $w $l 1 $x $y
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
        mirror_paint m1 [expr {$xw - 0.115}] [expr {min($y_start, $y_end)}] [expr {$xw + 0.115}] [expr {max($y_start, $y_end)}]
        if {$level ne "pring_bottom"} {
            mirror_paint via1 [expr {$xw - 0.13}] [expr {$y_end - 0.13}] [expr {$xw + 0.13}] [expr {$y_end + 0.13}]
        }
    }

    # Connect the keep-alive diode
    lassign $dev(xkeepdiode) x y w l x_drain x_source y_gate
    mirror_paint m1 [expr {$x_drain - 0.115}] [expr {$y + $w / 2.0 - 0.1}] [expr {$x_drain + 0.115}] [expr {$y_gate + 0.115}]
    mirror_paint m1 [expr {$x_drain - 0.115}] [expr {$y_gate - 0.115}] [expr {$x + $l / 2.0 - 0.02}] [expr {$y_gate + 0.115}]

    # Link the en and enbar tracks across the rows
    set x_en [expr {$center - 11.5}]
    set x_enbar_n [expr {$center - 11.0}]
    set x_enbar_p [expr {$center - 8.75}]
    foreach {xw y1 y2} [list $x_en $y_en_gate $y_en_n $x_enbar_n $y_enbar_n $y_enbar $x_enbar_p $y_enbar_gate $y_enbar] {
        mirror_paint m1 [expr {$xw - 0.115}] [expr {min($y1, $y2)}] [expr {$xw + 0.115}] [expr {max($y1, $y2)}]
        foreach y [list $y1 $y2] {
            mirror_paint via1 [expr {$xw - 0.13}] [expr {$y - 0.13}] [expr {$xw + 0.13}] [expr {$y + 0.13}]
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
        mirror_paint m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    }

    # Strap the diode nets on metal3
    foreach {net xs} [list dfuse [expr {$center - 0.5}] dref [expr {$center + 0.5}]] {
        mirror_paint m3 [expr {$xs - 0.2}] [expr {$y_sink - 0.2}] [expr {$xs + 0.2}] [expr {$bus($net) + 0.2}]
        foreach y [list $bus($net) $track($net) $y_pull $y_sink] {
            mirror_paint via2 [expr {$xs - 0.14}] [expr {$y - 0.14}] [expr {$xs + 0.14}] [expr {$y + 0.14}]
        }
    }

    # Draw the guard rings
    set ring_top [expr {$bus(dref) + 1.0}]
    mirror_ring mirror_ntap_ring n $ring_left $nring_bottom $ring_right $ring_top
    set pring_left [expr {$center - 12.5}]
    set pring_right [expr {$center + 5.0}]
    mirror_ring mirror_ptap_ring p $pring_left $pring_bottom $pring_right $pring_top

    # Cover the array and the small PMOS with well
    mirror_paint nwell [expr {$ring_left - 0.3}] [expr {$nring_bottom - 0.3}] [expr {$ring_right + 0.3}] [expr {$ring_top + 0.3}]

    # Tie the vdd runs to the ring sides
    foreach xs [list $ring_left $ring_right] {
        foreach {y1 y2} [list [expr {$band_low + 0.16}] [expr {$band_high - 0.16}] [expr {$y_vdd - 0.13}] [expr {$y_vdd + 0.13}]] {
            mirror_paint m1 [expr {$xs - 0.16}] [expr {$y1 - 0.06}] [expr {$xs + 0.16}] [expr {$y2 + 0.06}]
            mirror_paint via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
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

# Reference resistor layout

proc ref_res_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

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
        ref_res_rect m1 [lindex $xs $a] [expr {$y - 0.5}] [lindex $xs $b] [expr {$y + 0.5}]
    }

    # Short each dummy and tie it to the ring
    foreach i [list 0 [expr {$segments - 1}]] side {-1 1} {
        set x [lindex $xs $i]
        ref_res_rect m1 [expr {$x - 0.225}] [expr {-$head - 0.5}] \
            [expr {$x + 0.225}] [expr {$head + 0.5}]
        set edge [expr {$side * $ring}]
        ref_res_rect m1 [expr {min($x, $edge - 0.115)}] -0.4 [expr {max($x, $edge + 0.115)}] 0.4
        ref_res_rect mcon [expr {$edge - 0.085}] -0.085 [expr {$edge + 0.085}] 0.085
    }

    # Label the ports
    set x [lindex $xs 1]
    ref_res_rect m1 [expr {$x - 0.5}] [expr {$head - 0.5}] [expr {$x + 0.5}] [expr {$head + 0.5}]
    label rtop FreeSans 0.1 0 0 0 c metal1
    port make
    set x [lindex $xs end]
    ref_res_rect m1 [expr {$x - 0.225}] -0.4 [expr {$x + 0.225}] 0.4
    label vss FreeSans 0.1 0 0 0 c metal1
    port make
}

# Draw each block as its own cell and write its GDS
file mkdir build/gds
foreach cell {ota clamp_pair mirror ref_res} {
    puts "core: drawing $cell"
    cellname create $cell
    load $cell
    box values 0 0 0 0
    draw_$cell
    select top cell
    gds write build/gds/$cell.gds
    puts "core: wrote build/gds/$cell.gds"
}
quit -noprompt
