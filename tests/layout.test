# Layout build and the pair tiler's parameters.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Each expected GDS exists, and its one top cell is the cell itself.
foreach cell {pair_id_n pair_cc_n pair_id_p pair_cc_p guard_ring} {
    test gds-$cell "build/gds/$cell.gds exists with top cell $cell" -body {
        set f [file join $::root build gds $cell.gds]
        if {![file exists $f]} { return "missing $f" }
        set out [magic_run tests/gds_top.tcl [dict create GDS_FILE $f]]
        concat [tagged $out TOPERROR] [tagged $out TOP]
    } -result $cell
}

test gds-missing "a missing GDS file is reported, not read" -body {
    set out [magic_run tests/gds_top.tcl [dict create GDS_FILE [file join $::testdir none.gds]]]
    string match "can't read*" [lindex [tagged $out TOPERROR] 0]
} -result 1

proc tile {call} {
    set out [magic_run tests/tile_call.tcl [dict create TILE_CALL $call]]
    set r [tagged $out RESULT]
    if {![llength $r]} { return "no result: [string range $out end-300 end]" }
    return [lindex $r 0]
}

# Refusals, each with its own clear reason.
foreach {name call pattern} {
    zero-units    {tile_pair t -units 0}                 {ERROR tile_pair: units per device must be at least 1, not 0}
    unknown-style {tile_pair t -style spiral}            {ERROR tile_pair: unknown style 'spiral'*}
    l-under-min   {tile_pair t -l 0.125}                 {ERROR tile_pair: L = 0.125 um is below the kit minimum of 0.13 um}
    w-under-min   {tile_pair t -w 0.145}                 {ERROR tile_pair: W = 0.145 um is below the kit minimum of 0.15 um}
    l-off-grid    {tile_pair t -l 0.132}                 {ERROR tile_pair: L = 0.132 um is off the 0.005 um grid}
    zero-fingers  {tile_pair t -fingers 0}               {ERROR tile_pair: fingers per unit must be at least 1, not 0}
    odd-centroid  {tile_pair t -style centroid -units 3} {ERROR tile_pair: the centroid style needs an even number*}
    bad-type      {tile_pair t -type q}                  {ERROR tile_pair: device type 'q' is neither n nor p}
    not-a-number  {tile_pair t -w two}                   {ERROR tile_pair: W 'two' is not a number}
    unknown-opt   {tile_pair t -width 2}                 {ERROR tile_pair: unknown option '-width'*}
} {
    test refuse-$name "tile_pair refuses: $call" -body {
        string match $pattern [tile $call]
    } -result 1
}

# Values just at the kit's limits are drawn, and Magic's DRC finds nothing in them.
foreach {name call} {
    min-id-n  {tile_pair t -type n -style interdigitated -w 0.15 -l 0.13 -fingers 2 -units 1}
    min-cc-n  {tile_pair t -type n -style centroid -w 0.15 -l 0.13 -fingers 2 -units 2}
    min-id-p  {tile_pair t -type p -style interdigitated -w 0.15 -l 0.13 -fingers 1 -units 1}
    min-cc-p  {tile_pair t -type p -style centroid -w 0.15 -l 0.13 -fingers 1 -units 2}
    odd-fingers {tile_pair t -type n -style interdigitated -w 1.0 -l 0.5 -fingers 3 -units 2}
    contact-w   {tile_pair t -type n -style interdigitated -w 0.30 -l 0.30 -fingers 2 -units 1}
} {
    test accept-$name "tile_pair draws: $call" -body {
        tile $call
    } -result {OK 0}
}

# Unit sequences of the rows: the centroid style's two rows give each device the same
# centroid in x and in y.
source [file join $::root layout tile_pair.tcl]
test seq-id-2 "interdigitated, two units a device" -body {
    pair::sequence interdigitated 2 0
} -result {A B A B}
test seq-cc-4 "centroid, four units a device: A B B A over B A A B" -body {
    list [pair::sequence centroid 4 0] [pair::sequence centroid 4 1]
} -result {{A B B A} {B A A B}}
test seq-cc-2 "centroid, two units a device: A B over B A" -body {
    list [pair::sequence centroid 2 0] [pair::sequence centroid 2 1]
} -result {{A B} {B A}}
foreach u {2 4 6 8 10} {
    test seq-cc-centroid-$u "centroid, $u units a device: equal counts and centroids" -body {
        set sum [dict create A {0 0 0} B {0 0 0}]
        foreach r {0 1} {
            set i 0
            foreach d [pair::sequence centroid $u $r] {
                lassign [dict get $sum $d] n sx sy
                dict set sum $d [list [incr n] [expr {$sx + $i}] [expr {$sy + $r}]]
                incr i
            }
        }
        lassign [dict get $sum A] na xa ya
        lassign [dict get $sum B] nb xb yb
        list [expr {$na == $u && $nb == $u}] [expr {$xa == $xb}] [expr {$ya == $yb}]
    } -result {1 1 1}
}

cleanupTests
