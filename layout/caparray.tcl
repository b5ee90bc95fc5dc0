# cap_cmim unit arrays: one unit drawn under a name per group, and the tiler that places
# units in columns of one group each, inside a ring of dummy units and a ptap ring.

namespace eval cap {
    variable stripe_over 0.10   ;# TopMetal1 top plate past the MIM on each side
    variable contact_border 0.50 ;# from the MIM's edge to its contact region
    variable strap_width 4.0    ;# TopMetal1 straps between the ring's dummies
    variable bridge_width 2.0   ;# Metal5 bridges between bottom plates
    variable bus_width   4.0    ;# TopMetal2 buses over the dummy rows
    variable stack_x     2.60   ;# VSS via stacks, from the ring column's MIM edge outwards
    variable stack_pad   0.40   ;# their Metal1 to Metal4 pads (Mn.d: 0.144 um2 at least)
    variable ring_clear_x 3.50  ;# from the outermost MIM to the ptap ring, left and right
    variable ring_clear_y 1.50  ;# the same, below and above
    variable sides       {}
}

# One unit: the MIM of side s on its Metal5 bottom plate, TopVia1 contacts over all of it
# but a border (Magic's mimcc), and the TopMetal1 top plate a little past the MIM. The
# tiler joins units only at the top plate's edge: Magic refuses paint of a parent cell
# over a contact of its child. The origin is the MIM's lower-left corner. Groups a, b and
# d are drawn alike.
proc cap_unit {group side} {
    if {$group ni {a b d}} { return -code error "cap_unit: group '$group' is not a, b or d" }
    if {![string is double -strict $side] || $side < 4.0} {
        return -code error "cap_unit: side '$side' is not a size of 4 um or more"
    }
    set name cap_unit_$group
    if {[dict exists $cap::sides $name]} {
        if {abs([dict get $cap::sides $name] - $side) > 1e-9} {
            return -code error "cap_unit: $name is drawn already at side [dict get $cap::sides $name], not $side"
        }
        return $name
    }
    draw::new_cell $name
    set e $rules::mim_m5_enc
    set o $cap::stripe_over
    set b $cap::contact_border
    draw::rect m5 [expr {-$e}] [expr {-$e}] [expr {$side + $e}] [expr {$side + $e}]
    draw::rect mimcap 0 0 $side $side
    draw::rect m6 [expr {-$o}] [expr {-$o}] [expr {$side + $o}] [expr {$side + $o}]
    draw::rect mimcc $b $b [expr {$side - $b}] [expr {$side - $b}]
    dict set cap::sides $name $side
    return $name
}

# The group of each unit, a dict {i j} -> a, b or d, with i the column and j the row of the
# whole array, ring included.
proc cap::groups {rows cols pattern} {
    set g [dict create]
    for {set i 0} {$i < $cols + 2} {incr i} {
        for {set j 0} {$j < $rows + 2} {incr j} {
            if {$i == 0 || $j == 0 || $i == $cols + 1 || $j == $rows + 1} {
                dict set g [list $i $j] d
            } elseif {$pattern eq "A"} {
                dict set g [list $i $j] a
            } else {
                dict set g [list $i $j] [string tolower [string index $pattern [expr {$i - 1}]]]
            }
        }
    }
    return $g
}

proc tile_caparray {name args} {
    set o [dict create -rows {} -cols {} -pattern A -side {} -gap {} -nets {A A B B}]
    if {[llength $args] % 2} { return -code error "tile_caparray: options come in pairs" }
    foreach {k v} $args {
        if {![dict exists $o $k]} { return -code error "tile_caparray: unknown option '$k'" }
        dict set o $k $v
    }
    dict with o {}
    foreach k {-rows -cols} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < 1} {
            return -code error "tile_caparray: $k '$v' is not a whole number of 1 or more"
        }
    }
    foreach k {-side -gap} {
        set v [dict get $o $k]
        if {![string is double -strict $v] || $v <= 0} {
            return -code error "tile_caparray: $k '$v' is not a positive size"
        }
    }
    set rows ${-rows}; set cols ${-cols}; set side ${-side}; set gap ${-gap}; set pattern ${-pattern}
    foreach k {-side -gap} {
        set v [dict get $o $k]
        if {abs($v * 100 - round($v * 100)) > 1e-6} {
            return -code error "tile_caparray: $k $v um is off the 0.01 um grid (its half must fall on the 5 nm grid)"
        }
    }
    set wide [expr {$rules::wide_metal - 2*$rules::mim_m5_enc}]
    if {$side < 4.0 || $side > $wide} {
        return -code error "tile_caparray: side $side um is outside 4 to $wide um (a unit's plates stay narrower than Slt.c's 30 um)"
    }
    set least [expr {max(2*$cap::stripe_over + $rules::tm1_space, 2*$rules::mim_m5_enc + $rules::mim_space)}]
    if {$gap < $least - 1e-9} {
        return -code error "tile_caparray: gap $gap um is under [format %g $least] um (the top plates TM1.b apart)"
    }
    if {$pattern ne "A"} {
        if {![regexp {^[AB]+$} $pattern] || [string length $pattern] != $cols} {
            return -code error "tile_caparray: pattern '$pattern' is neither A nor one letter A or B a column ($cols)"
        }
    }
    if {[catch {dict size ${-nets}}] || [lsort [dict keys ${-nets}]] ne {A B}} {
        return -code error "tile_caparray: -nets '${-nets}' does not name the nets of A and B"
    }
    set used [lsort -unique [split [expr {$pattern eq "A" ? "A" : $pattern}] {}]]
    foreach g $used {
        if {[dict get ${-nets} $g] eq "VSS"} { return -code error "tile_caparray: group $g is on VSS" }
    }

    set groups [cap::groups $rows $cols $pattern]
    foreach g {a b d} { cap_unit $g $side }
    set p [expr {$side + $gap}]
    set e $rules::mim_m5_enc
    set mid [expr {$side / 2.0}]
    set right [expr {($cols + 1) * $p + $side}]
    set top [expr {($rows + 1) * $p + $side}]
    set rx $cap::ring_clear_x
    set ry $cap::ring_clear_y
    set ring [tap_ring p [expr {$right + 2*$rx}] [expr {$top + 2*$ry}]]
    draw::new_cell $name

    # units
    dict for {ij g} $groups {
        lassign $ij i j
        draw::place cap_unit_$g [expr {$i * $p}] [expr {$j * $p}]
    }

    # bottom plates bridged in Metal5, all on VSS
    set hb [expr {$cap::bridge_width / 2.0}]
    for {set i 0} {$i < $cols + 2} {incr i} {
        for {set j 0} {$j < $rows + 2} {incr j} {
            set x [expr {$i * $p}]; set y [expr {$j * $p}]
            if {$i < $cols + 1} {
                draw::rect m5 [expr {$x + $side + $e}] [expr {$y + $mid - $hb}] [expr {$x + $p - $e}] [expr {$y + $mid + $hb}]
            }
            if {$j < $rows + 1} {
                draw::rect m5 [expr {$x + $mid - $hb}] [expr {$y + $side + $e}] [expr {$x + $mid + $hb}] [expr {$y + $p - $e}]
            }
        }
    }

    # the ring's top plates joined in TopMetal1, from plate edge to plate edge
    set o $cap::stripe_over
    set hs [expr {$cap::strap_width / 2.0}]
    for {set i 0} {$i < $cols + 1} {incr i} {
        foreach j [list 0 [expr {$rows + 1}]] {
            set x [expr {$i * $p + $side + $o}]; set y [expr {$j * $p + $mid}]
            draw::rect m6 $x [expr {$y - $hs}] [expr {$x + $gap - 2*$o}] [expr {$y + $hs}]
        }
    }
    for {set j 0} {$j < $rows + 1} {incr j} {
        foreach i [list 0 [expr {$cols + 1}]] {
            set x [expr {$i * $p + $mid}]; set y [expr {$j * $p + $side + $o}]
            draw::rect m6 [expr {$x - $hs}] $y [expr {$x + $hs}] [expr {$y + $gap - 2*$o}]
        }
    }

    # each column's top plates joined across the gaps, the column lifted to its group's
    # TopMetal2 bus at the row next to the bus
    set hv [expr {$rules::tv2_region / 2.0}]
    set hm [expr {$rules::tm2_width / 2.0}]
    set hbus [expr {$cap::bus_width / 2.0}]
    for {set i 1} {$i <= $cols} {incr i} {
        set x [expr {$i * $p}]
        for {set j 1} {$j < $rows} {incr j} {
            set y [expr {$j * $p + $side + $o}]
            draw::rect m6 [expr {$x - $o}] $y [expr {$x + $side + $o}] [expr {$y + $gap - 2*$o}]
        }
        set cx [expr {$x + $mid}]
        if {[dict get $groups [list $i 1]] eq "a"} {
            set vy1 [expr {$p + $cap::contact_border}]
            set vy2 [expr {$vy1 + $rules::tv2_region}]
            draw::rect m7 [expr {$cx - $hm}] [expr {$mid - $hbus}] [expr {$cx + $hm}] $vy2
        } else {
            set vy2 [expr {$rows * $p + $side - $cap::contact_border}]
            set vy1 [expr {$vy2 - $rules::tv2_region}]
            draw::rect m7 [expr {$cx - $hm}] $vy1 [expr {$cx + $hm}] [expr {($rows + 1) * $p + $mid + $hbus}]
        }
        draw::rect via6 [expr {$cx - $hv}] $vy1 [expr {$cx + $hv}] $vy2
    }
    set bx1 $p
    set bx2 [expr {$cols * $p + $side}]
    draw::rect m7 $bx1 [expr {$mid - $hbus}] $bx2 [expr {$mid + $hbus}]
    draw::port [dict get ${-nets} A] m7 $bx1 [expr {$mid - $hbus}] [expr {$bx1 + $cap::bus_width}] [expr {$mid + $hbus}]
    if {"B" in $used} {
        set by [expr {($rows + 1) * $p + $mid}]
        draw::rect m7 $bx1 [expr {$by - $hbus}] $bx2 [expr {$by + $hbus}]
        draw::port [dict get ${-nets} B] m7 $bx1 [expr {$by - $hbus}] [expr {$bx1 + $cap::bus_width}] [expr {$by + $hbus}]
    }

    # VSS: each ring row's top plate taken down to the ptap ring at both sides
    set rw [tap_ring_width]
    set v5 $rules::tv1_region
    set hh [expr {$rules::tm1_width / 2.0 + 0.2}]
    set hp [expr {$cap::stack_pad / 2.0}]
    set hc [expr {$rules::via_region / 2.0}]
    for {set j 0} {$j < $rows + 2} {incr j} {
        set y [expr {$j * $p + $mid}]
        foreach {edge dir} [list 0.0 -1 $right 1] {
            set near [expr {$edge + $dir * ($rules::mimcc_tv1_sp + 0.003 - $cap::contact_border)}]
            set far [expr {$near + $dir * $v5}]
            cap::hrect m6 [list [expr {$edge + $dir * $o}] [expr {$far + $dir * $rules::tv1_tm1_enc}]] \
                [expr {$y - $hh}] [expr {$y + $hh}]
            cap::hrect via5 [list $near $far] [expr {$y - $v5/2.0}] [expr {$y + $v5/2.0}]
            set sx [expr {$edge + $dir * $cap::stack_x}]
            cap::hrect m5 [list [expr {$edge + $dir * $e}] [expr {$sx + $dir * $hp}]] \
                [expr {$y - $hh}] [expr {$y + $hh}]
            foreach m {m4 m3 m2} { draw::rect $m [expr {$sx - $hp}] [expr {$y - $hp}] [expr {$sx + $hp}] [expr {$y + $hp}] }
            foreach cut {via4 via3 via2 via1} { draw::rect $cut [expr {$sx - $hc}] [expr {$y - $hc}] [expr {$sx + $hc}] [expr {$y + $hc}] }
            cap::hrect m1 [list [expr {$sx - $dir * $hp}] [expr {$edge + $dir * ($rx + $rw)}]] \
                [expr {$y - $hp}] [expr {$y + $hp}]
        }
    }

    draw::place $ring [expr {-$rx}] [expr {-$ry}]
    draw::port VSS m1 [expr {-$rx - $rw}] [expr {-$ry - $rw}] [expr {-$rx}] [expr {-$ry}]
    select top cell
    return $name
}

# A rectangle from x a to x b, in either order, and y1 to y2.
proc cap::hrect {layer xs y1 y2} {
    lassign $xs a b
    draw::rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# The column pattern of two groups of n units in r rows with a common centroid: columns
# A B B A repeated, so the count of columns must be a multiple of 4.
proc cap::interleaved {units rows} {
    set total [expr {2 * $units}]
    if {$total % $rows} { return -code error "cap::interleaved: $total units don't fill $rows rows" }
    set cols [expr {$total / $rows}]
    if {$cols % 4} { return -code error "cap::interleaved: $cols columns are no multiple of 4 (A B B A)" }
    return [string repeat ABBA [expr {$cols / 4}]]
}
