# Draw each leaf cell of the read path and write its GDS into build/gds
# One file a cell in this folder defines draw_CELL; common.tcl holds the procedures
# that more than one cell uses. CELLS in the environment picks some cells.

set here [file dirname [info script]]
source [file join $here common.tcl]
set cells {ota clamp_pair mirror ref_res mux limit latch}
if {[info exists env(CELLS)] && $env(CELLS) ne ""} {
    set cells $env(CELLS)
}
file mkdir build/gds
foreach cell $cells {
    source [file join $here $cell.tcl]
    puts "layout: drawing $cell"
    cellname create $cell
    load $cell
    box values 0 0 0 0
    draw_$cell
    select top cell
    gds write build/gds/$cell.gds
    puts "layout: wrote build/gds/$cell.gds"
}
quit -noprompt
