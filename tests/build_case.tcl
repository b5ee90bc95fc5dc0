# Magic script for the tests: sources the layout procedures, then the case script
# CASE_SCRIPT (a small layout that the project writes in tests/cases/), which must leave
# the cell CASE_CELL drawn; writes it flat to CASE_GDS. Prints `CASE written file` or
# `CASE ERROR reason`.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout library.tcl]

# For the case scripts: deletes the leftmost instance of a dummy leaf placed in cell src
# (its tie to the ring stays), so that a row's left-end gate is a unit's.
proc drop_left_dummy {src} {
    load $src
    set best Inf
    foreach inst [lsearch -all -inline -glob [cellname list childinst $src] dummy_*] {
        select cell $inst
        set x [lindex [box values] 0]
        if {$x < $best} { set best $x; set chosen $inst }
    }
    select cell $chosen
    delete
    select top cell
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
