# tile_pair: a matched pair of devices A and B, tiled from mos_unit and dummy leaf cells,
# routed in metal1 (columns and gate stubs) and metal2 (one track a net), inside a guard
# ring of tap_ring. Needs layout/rules.tcl and layout/leaf.tcl.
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
# four units a device), a dummy at each end of each row; -units must be even.
# Ports, labelled on metal2 (and the rings on metal1): GA GB DA DB S, and VSS (VDD).
# The units' columns are source, drain, source, ...; dummies tie gate, drain and source to
# the ring they sit in.

namespace eval pair {
    variable track_pitch 0.70   ;# metal2 track to track, centre to centre
    variable track_clear 0.50   ;# from the row's poly to the nearest track's centre
    variable ring_clear  0.60   ;# from diffusion to the inside of the guard ring
    variable ring_clear_y 0.40  ;# from the outermost track's pads to the inside of the ring
    variable strap_pitch 0.60   ;# metal3 straps of the centroid style
    variable well_clear  0.60   ;# from the n-well's edge to the ptap ring of a PMOS pair
    variable ports {GA GB DA DB S}
}

proc pair::fail {msg} {
    return -code error "tile_pair: $msg"
}

proc pair::is_number {v} {
    return [string is double -strict $v]
}

proc pair::on_grid {v} {
    return [expr {abs($v/$rules::grid - round($v/$rules::grid)) < 1e-6}]
}

# Check the parameters; returns the option dict, or raises an error that names the fault.
proc pair::options {args} {
    set o [dict create -type n -style interdigitated -w 2.0 -l 4.0 -fingers 2 -units 2]
    if {[llength $args] % 2} { pair::fail "options come in pairs: $args" }
    foreach {k v} $args {
        if {![dict exists $o $k]} {
            pair::fail "unknown option '$k' (known: [join [dict keys $o] {, }])"
        }
        dict set o $k $v
    }
    dict with o {}
    if {${-type} ni {n p}} { pair::fail "device type '${-type}' is neither n nor p" }
    if {${-style} ni {interdigitated centroid}} {
        pair::fail "unknown style '${-style}' (interdigitated or centroid)"
    }
    foreach {k min what} [list -w $rules::lv_wmin W -l $rules::lv_lmin L] {
        set v [dict get $o $k]
        if {![pair::is_number $v]} { pair::fail "$what '$v' is not a number" }
        if {$v < $min - 1e-9} {
            pair::fail "$what = $v um is below the kit minimum of $min um"
        }
        if {![pair::on_grid $v]} {
            pair::fail "$what = $v um is off the $rules::grid um grid"
        }
    }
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

# Track heights of one row, relative to the bottom of its diffusion strip.
proc pair::tracks {g} {
    variable track_pitch
    variable track_clear
    set low [expr {-$rules::gat_endcap}]
    if {[dict get $g dogbone]} { set low [expr {min($low, [dict get $g pad_y1])}] }
    set ga [expr {[dict get $g head_top] + $track_clear}]
    set s  [expr {$low - $track_clear}]
    return [dict create GA $ga GB [expr {$ga + $track_pitch}] \
        S $s DA [expr {$s - $track_pitch}] DB [expr {$s - 2*$track_pitch}]]
}

proc tile_pair {name args} {
    set o [pair::options {*}$args]
    dict with o {}
    set type ${-type}; set W ${-w}; set L ${-l}; set nf ${-fingers}; set units ${-units}
    set style ${-style}

    set g [draw::finger_geometry $W $L $nf]
    set sd [dict get $g sd]; set pitch [dict get $g pitch]
    set off [dict get $g cnt_off]; set c $rules::cnt_size
    set unit_w [dict get $g width]
    set gap $rules::act_space
    set step [expr {$nf % 2 ? $unit_w + $gap : $nf*$pitch}]
    set dg [draw::finger_geometry $W $L 1]
    set dw [dict get $dg width]
    set tr [pair::tracks $g]
    set half [expr {$rules::via_pad / 2.0}]

    # leaf cells first: each leaf procedure opens its own cell
    set unit [mos_unit $type $W $L $nf]
    set dum [dummy $type $W $L]

    set rows [expr {$style eq "centroid" ? 2 : 1}]
    set seqs {}
    for {set r 0} {$r < $rows} {incr r} { lappend seqs [pair::sequence $style $units $r] }
    set n [llength [lindex $seqs 0]]
    set x_u0 [expr {$dw + $gap}]
    set x_dr [expr {$x_u0 + ($n-1)*$step + $unit_w + $gap}]
    set row_end [expr {$x_dr + $dw}]
    set row_h [expr {[dict get $tr GB] - [dict get $tr DB] + 2*$half}]
    set row_dy [expr {$row_h + $pair::ring_clear_y}]

    # ring's inner rectangle
    set rx1 [expr {-$pair::ring_clear}]
    set ry1 [expr {[dict get $tr DB] - $half - $pair::ring_clear_y}]
    set ry2 [expr {($rows-1)*$row_dy + [dict get $tr GB] + $half + $pair::ring_clear_y}]
    set xs0 [expr {$row_end + $pair::ring_clear}]
    if {$rows > 1} {
        set track_end [expr {$xs0 + ([llength $pair::ports]-1)*$pair::strap_pitch + $half}]
        set rx2 [expr {$track_end + $pair::ring_clear_y}]
    } else {
        set track_end $row_end
        set rx2 [expr {$row_end + $pair::ring_clear}]
    }
    set rw [tap_ring_width]
    if {$type eq "n"} {
        set rings [list [list p [tap_ring p [expr {$rx2-$rx1}] [expr {$ry2-$ry1}]] 0 VSS]]
    } else {
        set o2 [expr {$rw + $rules::nw_ntap_enc + $pair::well_clear}]
        set rings [list \
            [list n [tap_ring n [expr {$rx2-$rx1}] [expr {$ry2-$ry1}]] 0 VDD] \
            [list p [tap_ring p [expr {$rx2-$rx1+2*$o2}] [expr {$ry2-$ry1+2*$o2}]] $o2 VSS]]
    }

    draw::new_cell $name
    foreach ring $rings {
        lassign $ring t cell o rail
        draw::place $cell [expr {$rx1-$o}] [expr {$ry1-$o}]
        set x [expr {$rx1-$o-$rw}]
        set y [expr {$ry1-$o-$rw}]
        draw::port $rail m1 $x $y [expr {$x+$rw}] [expr {$y+$rw}]
    }

    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$r*$row_dy}]
        set ty [dict create]
        dict for {net y} $tr { dict set ty $net [expr {$y0 + $y}] }
        # dummies, their ties run to the inner ring
        draw::place $dum 0 $y0
        draw::place $dum $x_dr $y0
        set by1 [expr {$y0 + [dict get $dg pc_y1]}]
        set by2 [expr {$y0 + [dict get $dg pc_y2]}]
        draw::rect m1 $rx1 $by1 [expr {$off + $c}] $by2
        draw::rect m1 [expr {$x_dr + $pitch + $off}] $by1 $rx2 $by2
        # units, their columns down to the source and drain tracks, their gates up
        set i 0
        foreach d [lindex $seqs $r] {
            set ux [expr {$x_u0 + $i*$step}]
            draw::place $unit $ux $y0
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 ? "D$d" : "S"}]
                set x1 [expr {$ux + $k*$pitch + $off}]
                set yt [dict get $ty $net]
                draw::rect m1 $x1 $yt [expr {$x1+$c}] [expr {$y0 + [dict get $g cnt_y1]}]
                draw::via1 [expr {$x1 + $c/2.0}] $yt
            }
            for {set k 0} {$k < $nf} {incr k} {
                set gc [expr {$ux + $sd + $k*$pitch + $L/2.0}]
                set yt [dict get $ty G$d]
                draw::rect m1 [expr {$gc-$c/2.0}] [expr {$y0 + [dict get $g pc_y1]}] \
                    [expr {$gc+$c/2.0}] $yt
                draw::via1 $gc $yt
            }
            incr i
        }
        # metal2 tracks, one a net
        foreach net $pair::ports {
            set yt [dict get $ty $net]
            draw::rect m2 0 [expr {$yt-$half}] $track_end [expr {$yt+$half}]
        }
        if {$r == 0} {
            foreach net $pair::ports {
                set yt [dict get $ty $net]
                draw::port $net m2 0 [expr {$yt-$half}] [expr {2*$half}] [expr {$yt+$half}]
            }
        }
    }

    # centroid: metal3 straps join each net's tracks of the two rows
    if {$rows > 1} {
        set k 0
        foreach net $pair::ports {
            set xs [expr {$xs0 + $k*$pair::strap_pitch}]
            set ya [dict get $tr $net]
            set yb [expr {$row_dy + $ya}]
            draw::rect m3 [expr {$xs-$half}] [expr {$ya-$half}] [expr {$xs+$half}] [expr {$yb+$half}]
            draw::via2 $xs $ya
            draw::via2 $xs $yb
            incr k
        }
    }
    select top cell
    return $name
}
