# Magic script for the tests: sources the layout procedures, then the case script
# CASE_SCRIPT (a small layout that the project writes in tests/cases/), which must leave
# the cell CASE_CELL drawn; writes it flat to CASE_GDS. Prints `CASE written file` or
# `CASE ERROR reason`.
set here [file dirname [file normalize [info script]]]
foreach f {rules.tcl leaf.tcl tile_pair.tcl guard_ring.tcl} {
    source [file join [file dirname $here] layout $f]
}
if {[catch {
    source $env(CASE_SCRIPT)
    load $env(CASE_CELL)
    select top cell
    file mkdir [file dirname $env(CASE_GDS)]
    gds write $env(CASE_GDS)
    puts "CASE written $env(CASE_GDS)"
} problem]} { puts "CASE ERROR $problem" }
quit -noprompt
