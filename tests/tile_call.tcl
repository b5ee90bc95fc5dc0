# Magic script for the tests: sources the layout procedures and evaluates TILE_CALL (a
# tiler call). Prints `RESULT OK n` with n the errors Magic's DRC finds in the cell, or
# `RESULT ERROR message`.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout library.tcl]
if {[catch {
    set cell [eval $env(TILE_CALL)]
    load $cell
    select top cell
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    puts "RESULT OK $n"
} problem]} { puts "RESULT ERROR $problem" }
quit -noprompt
