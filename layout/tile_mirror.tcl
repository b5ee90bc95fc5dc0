# tile_mirror: a ratioed current-mirror row, tiled by the row machinery (layout/row.tcl).
#
#   tile_mirror NAME -type n|p -ratio {N0 N1 N2 ...} -w W -l L ?-fingers F? ?-series S?
#                    ?-cascode SC? ?-rows R?
#
# -ratio    the unit count of each device: the first is the reference (gate joined to
#           drain, port IN), the others the outputs OUT1, OUT2, ...
# -w, -l    width and length of one gate, in um
# -fingers  a unit of F fingers in parallel (a mos_unit), or
# -series   a unit of S gates in series in one strip (a mos_strip): the long chains of the
#           hand analysis (design/sizes.tcl gives each device as par columns of ser units)
# -cascode  SC more gates in series on top of each unit's chain, with their gates on IN and
#           the bottom gates on VB (port): the cascoded NMOS mirror of the plan's section 1
#           item 9, whose outputs are held at the diode's Vds. The reference's bottom chain
#           is diode-connected (drain on VB), its cascode too (drain on IN).
# -rows     R rows of units (one by default); with a cascode each row is a bottom row and a
#           cascode row above it.
#
# Order. Every device's unit count must be even so that each device can be placed
# symmetrically (design review T3); where a count is odd, every unit is drawn as two
# half-units: F/2 fingers in parallel, or S/2 (and SC/2) gates in series, the two halves of
# a chain joined through a node of their own (one metal2 track a device). The slots, in
# row-major order from the lower-left, are filled in their first half by an interleave of
# the devices (at each slot the device furthest behind its share of the slots so far; ties to
# the reference, then the lower output), and in their second half by the point reflection
# of the first: the slot at row r, column i holds the same device as row R-1-r, column
# N-1-i. So every device's gate-area centroid sits at the centre of the array (exactly, in x
# and y, whatever R), and the interleave spreads each device along the row, so that a
# gradient's curvature also falls alike on all. With one row this is a row and its mirror
# image: 1:1 is A B B A. First halves of split units sit in the first half of the slots,
# second halves in their reflections.
# A PMOS array of more rows gets an ntap bar between each two rows (latch-up rule LU.a).
# Ports: IN, OUT1 ..., S (the common source), VB with a cascode, and the rings' VSS (and VDD).

namespace eval mirror {}

proc mirror::fail {msg} {
    return -code error "tile_mirror: $msg"
}

proc mirror::options {args} {
    set o [row::options tile_mirror {-type n -ratio {} -w 2.0 -l 4.0 -fingers 1 -series 1 -cascode 0 -rows 1} {*}$args]
    dict with o {}
    if {${-type} ni {n p}} { mirror::fail "device type '${-type}' is neither n nor p" }
    if {[llength ${-ratio}] < 2} { mirror::fail "the ratio '${-ratio}' needs a reference and an output at least" }
    foreach n ${-ratio} {
        if {![string is integer -strict $n] || $n < 1} { mirror::fail "unit count '$n' is not a whole number of 1 or more" }
    }
    row::check_length tile_mirror W ${-w} $rules::lv_wmin
    row::check_length tile_mirror L ${-l} $rules::lv_lmin
    foreach {k what lo} {-fingers "fingers per unit" 1 -series "gates in series per unit" 1 -cascode "cascode gates per unit" 0 -rows "rows" 1} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < $lo} { mirror::fail "$what must be a whole number of $lo or more, not '$v'" }
    }
    if {${-fingers} > 1 && ${-series} > 1} { mirror::fail "a unit is fingers in parallel or gates in series, not both" }
    if {${-cascode} > 0 && ${-fingers} > 1} { mirror::fail "a cascode needs series units (-series), not fingers" }
    return $o
}

# Whether units are split in halves, and the slot count of each device.
proc mirror::halves {o} {
    dict with o {}
    set odd 0
    foreach n ${-ratio} { if {$n % 2} { set odd 1 } }
    if {!$odd} { return 0 }
    if {${-fingers} > 1} {
        if {${-fingers} % 2} { mirror::fail "an odd unit count needs half-units, but ${-fingers} fingers don't halve" }
        return 1
    }
    if {${-series} % 2 || ${-cascode} % 2} {
        mirror::fail "an odd unit count needs half-units, but a chain of ${-series}[expr {${-cascode} ? " and ${-cascode}" : ""}] gates in series doesn't halve"
    }
    return 1
}

# The interleave of the first half: counts is the slots of each device in that half.
proc mirror::interleave {counts} {
    set total 0
    foreach n $counts { incr total $n }
    set placed [lrepeat [llength $counts] 0]
    set seq {}
    for {set j 0} {$j < $total} {incr j} {
        set best -1; set bestv -Inf
        set k 0
        foreach n $counts {
            if {[lindex $placed $k] < $n} {
                # how far device k is behind its share after j+1 slots (whole numbers)
                set v [expr {$n * ($j + 1) - [lindex $placed $k] * $total}]
                if {$v > $bestv} { set best $k; set bestv $v }
            }
            incr k
        }
        lappend seq $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $seq
}

# The slots of the array, row-major from the lower-left: a list of {device half}, half
# being a (the first half of a split unit, or a whole unit) or b (its second half).
proc mirror::slots {ratio split rows} {
    set counts {}
    foreach n $ratio {
        set slots [expr {$split ? 2*$n : $n}]
        lappend counts [expr {$slots / 2}]
    }
    set first [mirror::interleave $counts]
    set total [expr {2 * [llength $first]}]
    if {$total % $rows} { mirror::fail "$total slots don't fill $rows rows evenly" }
    set out {}
    foreach d $first { lappend out [list $d a] }
    foreach d [lreverse $first] { lappend out [list $d [expr {$split ? "b" : "a"}]] }
    return $out
}

proc mirror::out_net {k} { return [expr {$k == 0 ? "IN" : "OUT$k"}] }

proc tile_mirror {name args} {
    set o [mirror::options {*}$args]
    set split [mirror::halves $o]
    dict with o {}
    set type ${-type}; set W ${-w}; set L ${-l}; set R ${-rows}
    set ratio ${-ratio}
    set ndev [llength $ratio]
    set slots [mirror::slots $ratio $split $R]
    set per_row [expr {[llength $slots] / $R}]
    set gap $rules::act_space

    # the leaf cells of a slot: bottom unit (or half) and cascode unit (or half)
    set div [expr {$split ? 2 : 1}]
    if {${-fingers} > 1 || ${-series} == 1} {
        set nf [expr {${-fingers} / $div}]
        set bcell [mos_unit $type $W $L $nf]
        set bgeo [row::unit_geo $W $L $nf]
        set fingered 1
    } else {
        set ns [expr {${-series} / $div}]
        set pat [concat c [lrepeat $ns g0] c]
        set bcell [mos_strip $type $W $L $pat]
        set bgeo [row::strip_geo $W $L $pat]
        set fingered 0
    }
    set casc [expr {${-cascode} > 0}]
    if {$casc} {
        set nc [expr {${-cascode} / $div}]
        set cpat [concat c [lrepeat $nc g0] c]
        set ccell [mos_strip $type $W $L $cpat]
        set cgeo [row::strip_geo $W $L $cpat]
    }
    set pitch [expr {[dict get $bgeo width] + $gap}]
    if {$casc} {
        set cpitch [expr {[dict get $cgeo width] + $gap}]
        set cx0 [expr {(($per_row - 1) * $pitch + [dict get $bgeo width]) / 2.0 \
                       - (($per_row - 1) * $cpitch + [dict get $cgeo width]) / 2.0}]
    }
    set gbot [expr {$casc ? "VB" : "IN"}]

    # the nets of each device: n1 joins a split chain's halves, z the bottom chain to its
    # cascode (the reference's z is VB), n2 a split cascode's halves
    set brows {}; set crows {}
    for {set r 0} {$r < $R} {incr r} {
        set bitems {}; set citems {}
        set bnets [dict create]; set cnets_ [dict create]
        for {set i 0} {$i < $per_row} {incr i} {
            lassign [lindex $slots [expr {$r*$per_row + $i}]] k h
            set out [mirror::out_net $k]
            set z [expr {$casc ? ($k == 0 ? "VB" : "z$k") : $out}]
            if {$fingered} {
                set cn {}
                for {set c 0} {$c <= $nf} {incr c} { lappend cn [expr {$c % 2 ? $z : "S"}] }
                set bcn $cn
            } elseif {$split} {
                set bcn [expr {$h eq "a" ? [list S n1_$k] : [list n1_$k $z]}]
            } else {
                set bcn [list S $z]
            }
            set x [expr {$i * $pitch}]
            lappend bitems [dict create cell $bcell x $x geo $bgeo cnets $bcn \
                gnets [lrepeat [llength [dict get $bgeo gates]] $gbot]]
            foreach n $bcn { dict set bnets $n 1 }
            if {$casc} {
                if {$split} {
                    set ccn [expr {$h eq "a" ? [list $z n2_$k] : [list n2_$k $out]}]
                } else {
                    set ccn [list $z $out]
                }
                # the cascode row at its own pitch, centred on the bottom row
                set xc [expr {$cx0 + $i * $cpitch}]
                lappend citems [dict create cell $ccell x $xc geo $cgeo cnets $ccn gnets [list IN]]
                foreach n $ccn { dict set cnets_ $n 1 }
            }
        }
        # tracks in a fixed order: the source, the split nodes, the cascode nodes, outputs
        set order [list S]
        for {set k 0} {$k < $ndev} {incr k} { lappend order n1_$k }
        if {$casc} {
            lappend order VB
            for {set k 1} {$k < $ndev} {incr k} { lappend order z$k }
            for {set k 0} {$k < $ndev} {incr k} { lappend order n2_$k }
        }
        for {set k 0} {$k < $ndev} {incr k} { lappend order [mirror::out_net $k] }
        lappend brows [list $bitems $bnets]
        lappend crows [list $citems $cnets_]
    }
    # a row's tracks: the nets it uses; with more rows, every row takes the nets of all, so
    # that the rows are evenly spaced and the reflection holds in y as well
    set ball [dict create]; set call [dict create]
    foreach b $brows c $crows {
        dict for {n -} [lindex $b 1] { dict set ball $n 1 }
        dict for {n -} [lindex $c 1] { dict set call $n 1 }
    }
    set rows {}
    foreach b $brows c $crows {
        set use [expr {$R > 1 ? $ball : [lindex $b 1]}]
        set below [lmap n $order { expr {[dict exists $use $n] ? $n : [continue]} }]
        lappend rows [dict create items [lindex $b 0] above [list $gbot] below $below dummy [list $type $W $L]]
        if {$casc} {
            set use [expr {$R > 1 ? $call : [lindex $c 1]}]
            set below [lmap n $order { expr {[dict exists $use $n] ? $n : [continue]} }]
            lappend rows [dict create items [lindex $c 0] above {IN} below $below dummy [list $type $W $L]]
        }
    }
    set ports [list IN]
    for {set k 1} {$k < $ndev} {incr k} { lappend ports OUT$k }
    lappend ports S
    if {$casc} { lappend ports VB }
    row::block tile_mirror $name $type $rows -ports $ports -gap $gap -tie_bars [expr {$R > 1}]
    return $name
}

# The device order of a mirror's slots, as letters (A the reference): for documents and tests.
proc mirror::order_text {ratio split rows} {
    set letters {A B C D E F G H I J K L M N O P}
    return [join [lmap s [mirror::slots $ratio $split $rows] { lindex $letters [lindex $s 0] }] ""]
}
