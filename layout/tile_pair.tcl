# tile_pair: a matched pair of devices A and B, tiled from mos_unit and dummy leaf cells,
# routed in metal1 (columns and gate stubs) and metal2 (one track a net), inside a guard
# ring of tap_ring, by the row machinery. Needs layout/rules.tcl, layout/leaf.tcl and
# layout/row.tcl.
#
#   tile_pair NAME ?-type n|p? ?-style interdigitated|centroid? ?-w W? ?-l L?
#                  ?-fingers NF? ?-units U?
#
# -type n   sg13_lv_nmos in a ptap ring (port VSS).
# -type p   sg13_lv_pmos in an ntap ring that draws their n-well (port VDD), with a ptap ring
#           around it that ties the substrate (port VSS).
# -w, -l    width of one finger and channel length, in um (the kit's minimum or more).
# -fingers  fingers of one unit; an even count lets neighbouring units share their source.
# -units    units of each device.
# Style interdigitated: one row A B A B ..., a dummy at each end.
# Style centroid: two rows, the upper the complement of the lower (A B B A over B A A B for
# four units a device), a dummy at each end of each row, and a row of dummies below and
# above them (dummies around); -units must be even.
# Ports, labelled on metal2 (and the rings on metal1): GA GB DA DB S, and VSS (VDD).
# The units' columns are source, drain, source, ...; dummies tie gate, drain and source to
# the ring they sit in.

namespace eval pair {
    variable ports {GA GB DA DB S}
}

proc pair::fail {msg} {
    return -code error "tile_pair: $msg"
}

# Check the parameters; returns the option dict, or raises an error that names the fault.
proc pair::options {args} {
    set o [row::options tile_pair {-type n -style interdigitated -w 2.0 -l 4.0 -fingers 2 -units 2} {*}$args]
    dict with o {}
    if {${-type} ni {n p}} { pair::fail "device type '${-type}' is neither n nor p" }
    if {${-style} ni {interdigitated centroid}} {
        pair::fail "unknown style '${-style}' (interdigitated or centroid)"
    }
    row::check_length tile_pair W ${-w} $rules::lv_wmin
    row::check_length tile_pair L ${-l} $rules::lv_lmin
    foreach {k what} {-fingers "fingers per unit" -units "units per device"} {
        set v [dict get $o $k]
        if {![string is integer -strict $v]} { pair::fail "$what '$v' is not a whole number" }
        if {$v < 1} { pair::fail "$what must be at least 1, not $v" }
    }
    if {${-style} eq "centroid" && ${-units} % 2} {
        pair::fail "the centroid style needs an even number of units per device, not ${-units}"
    }
    return $o
}

# The unit sequence of a row: A B A B ... (interdigitated), or for the centroid style the
# lower row A B B A A B B A ... and the upper row its complement.
proc pair::sequence {style units row} {
    set seq {}
    if {$style eq "interdigitated"} {
        for {set i 0} {$i < 2*$units} {incr i} { lappend seq [expr {$i % 2 ? "B" : "A"}] }
        return $seq
    }
    for {set i 0} {$i < $units} {incr i} {
        set a [expr {($i % 4) in {0 3}}]
        if {$row} { set a [expr {!$a}] }
        lappend seq [expr {$a ? "A" : "B"}]
    }
    return $seq
}

proc tile_pair {name args} {
    set o [pair::options {*}$args]
    dict with o {}
    set type ${-type}; set W ${-w}; set L ${-l}; set nf ${-fingers}; set units ${-units}
    set style ${-style}

    set g [draw::finger_geometry $W $L $nf]
    set pitch [dict get $g pitch]
    set unit_w [dict get $g width]
    set gap $rules::act_space
    # neighbouring units of an even finger count share their source column
    set step [expr {$nf % 2 ? $unit_w + $gap : $nf*$pitch}]
    set geo [row::unit_geo $W $L $nf]

    # leaf cells first: each leaf procedure opens its own cell
    set unit [mos_unit $type $W $L $nf]

    set nrows [expr {$style eq "centroid" ? 2 : 1}]
    set rows {}
    for {set r 0} {$r < $nrows} {incr r} {
        set items {}
        set i 0
        foreach d [pair::sequence $style $units $r] {
            set cn {}
            for {set k 0} {$k <= $nf} {incr k} { lappend cn [expr {$k % 2 ? "D$d" : "S"}] }
            set gn [lrepeat $nf G$d]
            lappend items [dict create cell $unit x [expr {$i*$step}] geo $geo cnets $cn gnets $gn]
            incr i
        }
        lappend rows [dict create items $items above {GA GB} below {S DA DB} dummy [list $type $W $L]]
    }
    row::block tile_pair $name $type $rows -ports $pair::ports -gap $gap \
        -dummy_rows [expr {$style eq "centroid"}]
    return $name
}
