# Magic script for the tests: sources the layout procedures, then the case script
# CASE_SCRIPT (a small layout that the project writes in tests/cases/), which must leave
# the cell CASE_CELL drawn; writes it flat to CASE_GDS. Prints `CASE written file` or
# `CASE ERROR reason`.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout library.tcl]

# For the case scripts: deletes the leftmost instance of a dummy leaf placed in cell src
# (its tie to the ring stays), so that a row's left-end gate is a unit's.
# For the case scripts: pair_id_n's layout drawn as cell src, then flattened into cell
# flat; returns the box {x1 y1 x2 y2} of its ptap ring's instance (in um), for a case that
# cuts or repaints the ring.
proc flat_pair_ring {src flat} {
    tile_pair $src -type n -style interdigitated -w 2.0 -l 4.0 -fingers 2 -units 2
    set ring [lsearch -inline -glob [cellname list childinst $src] tap_ring_p_*]
    load $src
    select cell $ring
    set b [box values]
    select top cell
    flatten $flat
    load $flat
    return $b
}

# For the case scripts: the centroid pair tiler with two units of its lower row swapped.
proc swap_lower_units {i j} {
    rename pair::sequence pair::sequence_of_tiler
    proc pair::sequence {style units row} [string map [list @I $i @J $j] {
        set s [pair::sequence_of_tiler $style $units $row]
        if {$row == 0} { set s [lreplace [lreplace $s @I @I [lindex $s @J]] @J @J [lindex $s @I]] }
        return $s
    }]
}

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
