# tile_stack: the series current-division stack of the current-biased OTA (the reference
# design's Fig. 4: N1 to N5 in series under one gate, dividing the current of the diode N6),
# cascoded as the hand analysis sizes it (design/sizes.tcl, ndiode, ncasc_in, nstack,
# ncasc_out), tiled in one row by the row machinery (layout/row.tcl).
#
#   tile_stack NAME -w W -l L -columns G -diode {SB SC} -stack {SB SC}
#
# The diode (N6): G columns in parallel, each a strip of SB gates on VB, a contact on VB
# (the bottom chain diode-connected), and SC cascode gates on IN, its drain on IN where the
# input current enters. The stack: one chain of SB gates on VB and SC cascode gates on IN,
# drain OUT; its current is the diode's divided by M = G (SB + SC)_stack / (SB + SC)_diode.
# Row, from the left: a dummy; G/2 diode columns; with an odd G, the bottom chain of the
# middle column; the stack's first bottom half, its cascode chain, its second bottom half;
# with an odd G, the middle column's cascode chain; the other G/2 columns, each the mirror
# image of its partner on the left; a dummy. So the diode's units sit on both sides of the
# stack, the stack's bottom chain is split about its cascode (its gates' centroid at the
# row's centre when SB is even), and the diode's is centred but for the middle column of an
# odd G. Ports: IN, VB, OUT, S (the sources), and the ring's VSS. NMOS only.

namespace eval stack {}

proc stack::fail {msg} {
    return -code error "tile_stack: $msg"
}

proc stack::options {args} {
    set o [row::options tile_stack {-w 2.0 -l 0.13 -columns 1 -diode {} -stack {}} {*}$args]
    row::check_length tile_stack W [dict get $o -w] 0.30 ""
    row::check_length tile_stack L [dict get $o -l] $rules::lv_lmin
    set g [dict get $o -columns]
    if {![string is integer -strict $g] || $g < 1} { stack::fail "columns must be a whole number of 1 or more, not '$g'" }
    foreach k {-diode -stack} {
        set v [dict get $o $k]
        if {[llength $v] != 2} { stack::fail "$k takes {bottom cascode} gate counts, not '$v'" }
        foreach n $v {
            if {![string is integer -strict $n] || $n < 1} { stack::fail "$k: gate count '$n' is not a whole number of 1 or more" }
        }
    }
    if {[lindex [dict get $o -stack] 0] < 2} { stack::fail "the stack's bottom chain needs two gates at least, to split about its cascode" }
    return $o
}

# An item of the row: a strip of the pattern with its column nets and a net per gate group.
proc stack::item {W L pattern cnets groupnets x} {
    set cell [mos_strip n $W $L $pattern]
    set geo [row::strip_geo $W $L $pattern]
    set gn [lmap grp [dict get $geo groups] { dict get $groupnets $grp }]
    return [dict create cell $cell x $x geo $geo cnets $cnets gnets $gn]
}

proc tile_stack {name args} {
    set o [stack::options {*}$args]
    dict with o {}
    set W ${-w}; set L ${-l}; set G ${-columns}
    lassign ${-diode} db dc
    lassign ${-stack} sb sc
    set gap $rules::act_space
    set gn {0 VB 1 IN}
    set g0 [lrepeat $db g0]; set g1 [lrepeat $dc g1]
    set col_l [concat c $g0 c $g1 c]
    set col_r [lreverse $col_l]
    set sa [expr {$sb / 2}]; set sbb [expr {$sb - $sa}]
    # parts from the left: {pattern column-nets}
    set parts {}
    for {set i 0} {$i < $G / 2} {incr i} { lappend parts [list $col_l {S VB IN}] }
    if {$G % 2} { lappend parts [list [concat c $g0 c] {S VB}] }
    lappend parts [list [concat c [lrepeat $sa g0] c] {S n1}]
    lappend parts [list [concat c [lrepeat $sc g1] c] {Z OUT}]
    lappend parts [list [concat c [lrepeat $sbb g0] c] {n1 Z}]
    if {$G % 2} { lappend parts [list [concat c $g1 c] {VB IN}] }
    for {set i 0} {$i < $G / 2} {incr i} { lappend parts [list $col_r {IN VB S}] }
    set items {}
    set x 0.0
    foreach p $parts {
        lassign $p pat cn
        set it [stack::item $W $L $pat $cn $gn $x]
        lappend items $it
        set x [expr {$x + [dict get $it geo width] + $gap}]
    }
    set rows [list [dict create items $items above {VB IN} below {S VB IN n1 Z OUT} dummy [list n $W $L]]]
    row::block tile_stack $name n $rows -ports {IN VB OUT S} -gap $gap
    return $name
}
