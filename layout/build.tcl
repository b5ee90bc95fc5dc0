# Builds every cell of layout/cells.tcl into build/gds/CELL.gds, run by Magic (`make layout`),
# or only the cells that LAYOUT_CELLS names. Each cell's DRC count in Magic is printed as a
# warning (the kit's KLayout deck, run by signoff, is the sign-off), and its box as written as
# `LAYOUT AREA cell width height box`.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
if {[catch {
    source [file join $root design sizes.tcl]
    source [file join $here library.tcl]
    source [file join $here cells.tcl]
    source [file join $here gds_box.tcl]
} problem]} {
    puts "LAYOUT ERROR: $problem\n$::errorInfo"
    exit 1
}
set out [file join $root build gds]
file mkdir $out
set failed 0
set wanted [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : {}}]
if {[catch {
    foreach {cell call} $layout_cells {
        if {[llength $wanted] && $cell ni $wanted} continue
        eval $call
        load $cell
        select top cell
        drc catchup
        set n [drc list count total]
        if {$n ne "" && $n > 0} {
            puts "LAYOUT WARNING $cell: Magic's DRC finds $n errors"
            foreach {why boxes} [drc listall why] { puts "  $why ([llength $boxes])" }
        }
        gds write [file join $out $cell.gds]
        puts "LAYOUT $cell -> build/gds/$cell.gds"
        puts "LAYOUT AREA $cell [join [gdsbox::size [file join $out $cell.gds] $cell]]"
    }
} problem]} {
    puts "LAYOUT ERROR: $problem\n$::errorInfo"
    set failed 1
}
if {$failed} { exit 1 }
quit -noprompt
