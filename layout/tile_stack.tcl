# The series current-division stack (the reference design's Fig. 4): G diode columns and one
# chain, every gate on IN, tiled in one row whose right half mirrors its left about the stack,
# so that the diode's gates and the stack's share their centroid at the row's centre.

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
        set n [dict get $o $k]
        if {![string is integer -strict $n] || $n < 1} { stack::fail "$k takes a gate count, a whole number of 1 or more, not '$n'" }
    }
    set ss [dict get $o -stack]
    if {$ss % 2} { stack::fail "the stack's gate count $ss is odd, so its chain doesn't halve about the row's centre" }
    set sd [dict get $o -diode]
    if {$g % 2 && $sd % 2} {
        stack::fail "the diode's gate count $sd is odd, so the middle one of $g columns doesn't halve about the stack"
    }
    return $o
}

# An item of the row: a strip of the pattern with its column nets, every gate on IN.
proc stack::item {W L pattern cnets x} {
    set cell [mos_strip n $W $L $pattern]
    set geo [row::strip_geo $W $L $pattern]
    return [dict create cell $cell x $x geo $geo cnets $cnets gnets [lrepeat [llength [dict get $geo groups]] IN]]
}

proc stack::strip {n} {
    return [concat c [lrepeat $n g0] c]
}

# The row's parts from the left, each {gates {column nets}}: the left columns (S to IN), the
# lower half of an odd G's middle column (S to mid), the stack's lower half (S to n1); then
# the same mirrored, each part's low end at the outer side: the stack's upper half (n1 to
# OUT), the middle column's (mid to IN), the right columns.
proc stack::parts {G sd ss} {
    set parts {}
    for {set i 0} {$i < $G / 2} {incr i} { lappend parts [list $sd {S IN}] }
    if {$G % 2} { lappend parts [list [expr {$sd / 2}] {S mid}] }
    lappend parts [list [expr {$ss / 2}] {S n1}]
    lappend parts [list [expr {$ss / 2}] {OUT n1}]
    if {$G % 2} { lappend parts [list [expr {$sd / 2}] {IN mid}] }
    for {set i 0} {$i < $G / 2} {incr i} { lappend parts [list $sd {IN S}] }
    return $parts
}

proc tile_stack {name args} {
    set o [stack::options {*}$args]
    set W [dict get $o -w]; set L [dict get $o -l]; set G [dict get $o -columns]
    set gap $rules::act_space
    set items {}
    set x 0.0
    foreach p [stack::parts $G [dict get $o -diode] [dict get $o -stack]] {
        lassign $p n cn
        set it [stack::item $W $L [stack::strip $n] $cn $x]
        lappend items $it
        set x [expr {$x + [dict get $it geo width] + $gap}]
    }
    set below [expr {$G % 2 ? {S IN mid n1 OUT} : {S IN n1 OUT}}]
    set rows [list [dict create items $items above {IN} below $below dummy [list n $W $L]]]
    row::block tile_stack $name n $rows -ports {IN OUT S} -gap $gap
    return $name
}
