# res_seg and tile_resistor: rppd segments (unsalicided p+ poly) side by side, joined in
# metal1 at alternate ends, with a dummy segment shorted to VSS at each end, in a ptap ring.

namespace eval res {
    variable wmin      0.5   ;# Rppd.a: min. rppd width
    variable lmin      0.5   ;# Rppd.e: min. SalBlock length
    variable sal_cnt   0.20  ;# Rppd.c: SalBlock space to Cont, min. and max.
    variable ext_enc   0.18  ;# Rppd.d: EXTBlock enclosure of the poly
    variable gap       0.50  ;# body to body; Sal.b asks 0.42 between their SalBlocks
    variable ring_clear 0.60 ;# poly to the ring's Activ: EXTB.c 0.31 past EXTBlock's 0.18
}

proc res::fail {msg} {
    return -code error "tile_resistor: $msg"
}

# The head below the body: the Rppd.c space from the SalBlock (Magic writes it over the
# body alone), the contact and the poly's Cnt.d enclosure.
proc res::head {} {
    return [expr {$res::sal_cnt + $rules::cnt_size + $rules::cnt_gat_enc}]
}

# Magic writes no EXTBlock (111/0) over rppd; its GDS output takes one from the cell's
# MASKHINTS_EXTBLOCK property, a list of rectangles in the current units.
proc res::extblock {x1 y1 x2 y2} {
    set saved [units]
    units microns
    property MASKHINTS_EXTBLOCK [lmap v [list $x1 $y1 $x2 $y2] { rules::snap $v }]
    units {*}$saved
}

# res_seg: one rppd segment, its body W wide and L long from (0, 0) up, a poly head at each
# end with one contact 0.20 um from the body, a metal1 pad the body's width over it, and
# its EXTBlock.
# No contact bar: Magic writes a pc as square cuts unless told otherwise (CntB.h1).
proc res_seg {W L} {
    set name [format "res_seg_w%s_l%s" [draw::tag $W] [draw::tag $L]]
    if {[draw::cell_exists $name]} { return $name }
    draw::new_cell $name
    set h [res::head]
    set c $rules::cnt_size
    set e $rules::m1_endcap
    set x1 [expr {($W - $c)/2.0}]
    draw::rect pres 0 0 $W $L
    draw::rect poly 0 [expr {-$h}] $W 0
    draw::rect poly 0 $L $W [expr {$L + $h}]
    foreach end {b t} {
        set y [res::contact_y $L $end]
        draw::rect m1 0 [expr {$y - $e}] $W [expr {$y + $c + $e}]
        draw::rect pc $x1 $y [expr {$x1 + $c}] [expr {$y + $c}]
    }
    set x $res::ext_enc
    res::extblock [expr {-$x}] [expr {-$h - $x}] [expr {$W + $x}] [expr {$L + $h + $x}]
    return $name
}

# The y of a segment's contact at its bottom (b) or top (t) head, from the body's bottom.
proc res::contact_y {L end} {
    set d $res::sal_cnt
    if {$end eq "b"} { return [expr {-$d - $rules::cnt_size}] }
    return [expr {$L + $d}]
}

proc res::options {args} {
    if {[llength $args] % 2} { res::fail "options come in pairs: $args" }
    set o [dict create -squares "" -w $res::wmin -segments ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} { res::fail "unknown option '$k' (known: [join [dict keys $o] {, }])" }
        dict set o $k $v
    }
    set s [dict get $o -squares]
    if {![string is double -strict $s] || $s <= 0} { res::fail "squares '$s' is not a positive number" }
    set W [dict get $o -w]
    if {![string is double -strict $W]} { res::fail "W '$W' is not a number" }
    if {$W < $res::wmin - 1e-9} { res::fail "W = $W um is below Rppd.a's $res::wmin um" }
    if {abs($W/$rules::grid - round($W/$rules::grid)) > 1e-6} { res::fail "W = $W um is off the $rules::grid um grid" }
    set n [dict get $o -segments]
    if {![string is integer -strict $n] || $n < 1} { res::fail "segments must be a whole number of 1 or more, not '$n'" }
    set L [res::segment_length $s $W $n]
    if {$L < $res::lmin - 1e-9} { res::fail "a segment of $L um is shorter than Rppd.e's $res::lmin um" }
    dict set o length $L
    return $o
}

# A segment's length: the squares' length shared out, on the grid.
proc res::segment_length {squares W n} {
    return [rules::snap [expr {$squares * $W / $n}]]
}

proc tile_resistor {name args} {
    set o [res::options {*}$args]
    set W [dict get $o -w]; set N [dict get $o -segments]; set L [dict get $o length]
    set seg [res_seg $W $L]
    set h [res::head]
    set pitch [expr {$W + $res::gap}]
    set rc $res::ring_clear
    set rw [tap_ring_width]
    set c $rules::cnt_size
    set e $rules::m1_endcap
    # the ring's inside, from the left dummy's body at x 0
    set rx1 [expr {-$rc}]
    set rx2 [expr {($N + 1)*$pitch + $W + $rc}]
    set ry1 [expr {-$h - $rc}]
    set ry2 [expr {$L + $h + $rc}]
    set ring [tap_ring p [expr {$rx2 - $rx1}] [expr {$ry2 - $ry1}]]
    draw::new_cell $name
    draw::place $ring $rx1 $ry1
    for {set k 0} {$k <= $N + 1} {incr k} { draw::place $seg [expr {$k*$pitch}] 0 }

    # pads: a metal1 band over the contacts of one end
    set band [dict create]
    foreach end {b t} {
        set y [res::contact_y $L $end]
        dict set band $end [list [expr {$y - $e}] [expr {$y + $c + $e}]]
    }
    # serpentine joins: segment k to k + 1 at the top for odd k, at the bottom for even k
    for {set k 1} {$k < $N} {incr k} {
        set end [expr {$k % 2 ? "t" : "b"}]
        lassign [dict get $band $end] y1 y2
        draw::rect m1 [expr {$k*$pitch}] $y1 [expr {($k + 1)*$pitch + $W}] $y2
    }
    # dummies: both heads into the ring's metal1
    foreach end {b t} {
        lassign [dict get $band $end] y1 y2
        draw::rect m1 [expr {$rx1 - $rw/2.0}] $y1 $W $y2
        draw::rect m1 [expr {($N + 1)*$pitch}] $y1 [expr {$rx2 + $rw/2.0}] $y2
    }

    # ports
    lassign [dict get $band b] y1 y2
    draw::port PLUS m1 $pitch $y1 [expr {$pitch + $W}] $y2
    lassign [dict get $band [expr {$N % 2 ? "t" : "b"}]] y1 y2
    draw::port MINUS m1 [expr {$N*$pitch}] $y1 [expr {$N*$pitch + $W}] $y2
    draw::port VSS m1 [expr {$rx1 - $rw}] [expr {$ry1 - $rw}] $rx1 $ry1
    # one EXTBlock over every segment, so that no EXTB.b gap is left between them
    set x $res::ext_enc
    res::extblock [expr {-$x}] [expr {-$h - $x}] [expr {($N + 1)*$pitch + $W + $x}] [expr {$L + $h + $x}]
    select top cell
    return $name
}
