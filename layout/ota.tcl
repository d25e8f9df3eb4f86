# OTA layout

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
            rect nwell [expr {$ring_left($row) - 0.3}] [expr {$ring_bottom($row) - 0.3}] \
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
        rect nwell [expr {$left - 0.3}] [expr {$ring_bottom(C) - 0.3}] \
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
            rect m1 [expr {$xa - 0.295}] [expr {$yh - 0.3}] [expr {$xa + $res_pitch + 0.295}] \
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
                        via mcon $x $end
                    }
                    cap continue
                }
                rect m1 [expr {$x - 0.115}] [expr {min($ty, $end)}] [expr {$x + 0.115}] \
                    [expr {max($ty, $end)}]
                via via1 $x $ty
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
            via via2 $trunk($net) $track($key)
            lappend trunk_y($net) $track($key)
        }
        set ty $track($key)
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$ty - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$ty + 0.15}]
    }
    foreach net [array names trunk] {
        set x $trunk($net)
        rect m3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$trunk_y($net)] [expr {$x + 0.2}] \
            [tcl::mathfunc::max {*}$trunk_y($net)]
    }

    # Connect the capacitor, bottom plate o1 on metal3 and top plate comp on metal4
    set plate_top [expr {$cap_y + $cap_l / 2.0 + 0.2}]
    set ty $track(E,down,o1)
    rect m3 [expr {$cap_o1 - 0.25}] [expr {$plate_top - 0.5}] [expr {$cap_o1 + 0.25}] $ty
    via via2 $cap_o1 $ty
    set ty $track(E,down,comp)
    rect m4 [expr {$cap_comp - 0.25}] [expr {$plate_top - 1.0}] [expr {$cap_comp + 0.25}] \
        [expr {$ty + 0.6}]
    via via3 $cap_comp [expr {$ty + 0.6}]
    rect m3 [expr {$cap_comp - 0.25}] $ty [expr {$cap_comp + 0.25}] [expr {$ty + 0.6}]
    via via2 $cap_comp $ty

    # Label the ports in schematic order
    foreach net {vdd vss en sense ibias vref bl vg nbias} {
        if {[info exists trunk($net)]} {
            set x $trunk($net)
            set y [tcl::mathfunc::max {*}$trunk_y($net)]
            rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            label $net FreeSans 0.1 0 0 0 c metal3
        } else {
            set key [lindex $tracks($net) 0],$net
            set x [tcl::mathfunc::min {*}$span($key)]
            set y $track($key)
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
            label $net FreeSans 0.1 0 0 0 c metal2
        }
        port make
    }
}
