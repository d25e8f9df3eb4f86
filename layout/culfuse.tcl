# Macro assembly

# The seven leaf cells are read from build/gds and placed as they are. Straps run straight:
# metal3 east-west in the two channels, metal4 north-south over the cells, metal2 for short
# stubs in the gaps. The fuse pins sit on the south edge, on the mux's own metal2, and every
# other pin on the north edge on metal4. Every length is in um, macro coordinates.

set here [file dirname [info script]]
source [file join $here common.tcl]

# Read the leaves
foreach cell {ota clamp_pair mirror ref_res mux latch limit} {
    gds read build/gds/$cell.gds
}
cellname create culfuse
load culfuse

# Place a leaf by the lower-left corner of its bounding box, flipped east-west on request
proc place {cell name x y {flip {}}} {
    box values 0 0 0 0
    getcell $cell child ll parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    if {$flip eq "sideways"} {
        sideways
    }
    select clear
}

# Drop contacts at x y from metal a up to metal b
proc stack {x y a b {metal1 ns}} {
    for {set m $a} {$m < $b} {incr m} {
        via via$m $x $y $metal1
    }
}

# Draw a straight strap, east-west or north-south
proc hstrap {layer y x1 x2 {w 0.4}} {
    rect $layer [expr {min($x1, $x2) - $w / 2.0}] [expr {$y - $w / 2.0}] \
        [expr {max($x1, $x2) + $w / 2.0}] [expr {$y + $w / 2.0}]
}
proc vstrap {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - $w / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + $w / 2.0}]
}

# Drop from a pin to a channel track on metal4
# The pin's metal gets contacts up to metal4 at x y, the strap runs to the track, and
# a via3 lands it on the track's metal3.
proc drop {x y metal track {metal1 ns}} {
    global track_y
    set yt $track_y($track)
    if {$metal < 4} {
        stack $x $y $metal 4 $metal1
    }
    vstrap m4 $x $y $yt
    stack $x $yt 3 4
}

# Label a pin of the macro on the metal under it
proc pin {name layer x1 y1 x2 y2 class {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
    port class $class
    port use $use
}

# Floorplan
# The mux sits along the south edge with its fuse pins on it. The south channel above it
# joins the mux, the limit and the reference resistor below to the OTA, the clamp pair and
# the mirror above. The clamp pair faces the mirror across a gap that holds the drain and
# output straps, and the latch sits over the clamp pair, flipped so that its inputs face
# the mirror's outputs. The north channel joins the control pins.
set row 66.0
set top 188.0
place mux xmux 0 0
place ref_res xref 131 3
place limit xlimit 130 30
place ota xota 0 $row
place clamp_pair xclamp 50 97.03
place mirror xmirror 86.5 $row
place latch xlatch 54.33 122.5 sideways

# Channel tracks
array set track_y {
    vss_s 53.3
    vdd_s 54.5
    a0 55.5 a1 56.4 a2 57.3 a3 58.2
    bl 59.1 sref 60.0 vg 60.9 en_s 61.8 dfuse 62.7 sense_s 63.6 nbias 64.5
    en_n 178.0 ibias 178.9 sense_n 179.8 vdd_n 181.0 vss_n 182.6
}

# South channel straps
hstrap m3 $track_y(vss_s) 1.0 170 0.8
hstrap m3 $track_y(vdd_s) 0.5 170 0.8
foreach {name x1 x2} {a0 6.55 45.0 a1 10.15 45.9 a2 13.75 46.8 a3 17.35 47.7} {
    hstrap m3 $track_y($name) $x1 $x2
}
hstrap m3 $track_y(bl) 18.7 123.0
hstrap m3 $track_y(sref) 78.2 124.5
hstrap m3 $track_y(vg) 12.2 146.61
hstrap m3 $track_y(nbias) 4.2 137.41
hstrap m3 $track_y(dfuse) 80.5 134.91
hstrap m3 $track_y(en_s) 3.5 118.5
hstrap m3 $track_y(sense_s) 15.4 63.375

# Mux pins on its north edge
drop 0.5 52.2 2 vdd_s
drop 2.0 52.2 2 vss_s
drop 3.5 52.2 2 en_s
foreach {name x} {a0 6.55 a1 10.15 a2 13.75 a3 17.35} {
    drop $x 52.2 2 $name
}
drop 123.0 52.2 3 bl
drop 124.5 52.2 3 sref

# Reference resistor, on the mux's rtop run and the south vss track
hstrap m3 10.86 127.5 136.5
stack 136.5 10.86 1 3
drop 150.8 7.86 1 vss_s

# Limit pins on its north edge
foreach {track x} {vss_s 130.61 vdd_s 133.11 dfuse 134.91 nbias 137.41 vg 146.61} {
    drop $x 45.9 3 $track
}

# OTA pins
drop 18.7 135.44 2 bl
drop 4.2 88.0 3 nbias
drop 12.2 100.0 3 vg
drop 6.6 96.0 3 en_s
drop 15.4 95.0 3 sense_s
drop 5.8 98.0 3 vdd_s
drop 6.6 168.3 3 en_n
drop 15.4 167.8 3 sense_n
drop 11.4 165.3 3 ibias

# Clamp pair pins
drop 51.8 115.86 2 bl
drop 54.3 109.955 2 nbias
drop 65.35 119.5 1 vg
drop 62.175 101.3 1 en_s
drop 63.375 101.3 1 sense_s
drop 66.5 98.9 1 vdd_s
drop 53.115 101.36 1 vss_s
drop 78.2 114.06 2 sref

# Mirror drains and outputs
# A vdd strap closes the mirror's west end on metal2, so its pins are taken up to metal3
# just inside the end and leave west on metal3.
foreach {y} {112.36 113.16 115.46 117.76 118.56} {
    stack 88.2 $y 2 3
}
hstrap m3 112.36 79.0 88.2
stack 79.0 112.36 2 3
hstrap m3 113.16 80.5 88.2
stack 80.5 113.16 3 4
vstrap m4 80.5 $track_y(dfuse) 117.56
stack 80.5 $track_y(dfuse) 3 4
hstrap m4 117.56 75.8 80.5
stack 75.8 117.56 2 4
hstrap m3 115.46 84.5 88.2 0.8
drop 84.5 115.46 3 vdd_s

# Mirror enable, bias and ground
drop 118.5 83.31 2 en_s
stack 124.35 81.71 2 4
vstrap m4 124.35 81.71 $track_y(ibias)
stack 124.35 $track_y(ibias) 3 4
drop 120.0 66.215 1 vss_s ew

# Mirror outputs to the latch inputs
hstrap m3 117.76 82.0 88.2
hstrap m3 118.56 83.0 88.2
stack 82.0 117.76 3 4
stack 83.0 118.56 3 4
vstrap m4 82.0 117.76 125.2
vstrap m4 83.0 118.56 123.7
stack 82.0 125.2 2 4
stack 83.0 123.7 2 4
hstrap m2 125.2 79.3 82.0
hstrap m2 123.7 79.3 83.0

# North channel straps
hstrap m3 $track_y(en_n) 6.6 67.265
hstrap m3 $track_y(ibias) 11.4 124.35
hstrap m3 $track_y(sense_n) 15.4 30.0
hstrap m3 $track_y(vdd_n) 5.8 68.065 0.8
hstrap m3 $track_y(vss_n) 13.8 63.265 0.8

# Latch pins on its north edge
drop 67.265 176.0 3 en_n
drop 68.065 176.0 3 vdd_n
drop 63.265 176.0 3 vss_n

# Supply ties between the channels
drop 5.8 156.0 3 vdd_n
drop 13.8 88.0 3 vss_n
foreach {x south north} {43.8 vss_s vss_n 49.0 vdd_s vdd_n} {
    stack $x $track_y($south) 3 4
    vstrap m4 $x $track_y($south) $track_y($north) 0.8
    stack $x $track_y($north) 3 4
}

# Pins on the north edge
foreach {name x track class} {
    en 40.0 en_n input
    sense 30.0 sense_n input
    ibias 100.0 ibias input
} {
    stack $x $track_y($track) 3 4
    vstrap m4 $x $track_y($track) [expr {$top - 0.2}]
    pin $name m4 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top $class
}
# vref leaves the OTA between its metal3 columns and steps west of the ibias column.
stack 11.4 134.94 2 4
vstrap m4 11.4 134.94 150.0
hstrap m4 150.0 2.0 11.4
vstrap m4 2.0 150.0 [expr {$top - 0.2}]
pin vref m4 1.8 [expr {$top - 0.5}] 2.2 $top input
foreach {name x} {a0 45.0 a1 45.9 a2 46.8 a3 47.7} {
    stack $x $track_y($name) 3 4
    vstrap m4 $x $track_y($name) [expr {$top - 0.2}]
    pin $name m4 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top input
}
foreach {name x class} {strobe 69.665 input q 62.465 output qb 70.465 output} {
    stack $x 176.0 3 4
    vstrap m4 $x 176.0 [expr {$top - 0.2}]
    pin $name m4 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top $class
}
foreach {name x track use} {vdd 20.0 vdd_n power vss 24.0 vss_n ground} {
    stack $x $track_y($track) 3 4
    vstrap m4 $x $track_y($track) [expr {$top - 0.5}] 1.0
    pin $name m4 [expr {$x - 0.5}] [expr {$top - 1.0}] [expr {$x + 0.5}] $top inout $use
}

# Fuse pins on the mux's metal2 at the south edge
# The replica switch sits in the middle of the switch row, between fuse7 and fuse8.
set fuse_x {}
for {set i 0} {$i < 16} {incr i} {
    lappend fuse_x [expr {32.48 + 3.6 * $i + ($i > 7 ? 3.6 : 0)}]
}
for {set i 0} {$i < 16} {incr i} {
    set x [lindex $fuse_x $i]
    pin fuse$i m2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5 inout
}

# Write the macro and its abstract
select top cell
file mkdir build/lef
gds write build/gds/culfuse.gds
lef write build/lef/culfuse.lef -hide -pinonly
puts "layout: wrote build/gds/culfuse.gds and build/lef/culfuse.lef"
quit -noprompt
