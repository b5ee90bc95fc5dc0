# The row machinery that every MOS tiler calls (tile_pair, tile_mirror, tile_stack): one
# place draws rows of units with their end dummies and their metal2 tracks, and one place
# draws the guard rings. Needs layout/rules.tcl and layout/leaf.tcl.
#
# A tiler describes its cell as rows of items. An item is a leaf cell (a mos_unit finger
# group or a mos_strip) at an x offset in its row, with the net of each of its contact
# columns and of each of its gate contacts:
#
#   {cell NAME x X geo GEOMETRY cnets {NET ...} gnets {NET ...}}
#
# GEOMETRY is the leaf's [row::unit_geo] or [row::strip_geo]. A row is a dict:
#
#   {items {ITEM ...} above {NET ...} below {NET ...} dummy {TYPE W L}}
#
# Every contact column runs down in metal1 to its net's track below the row, and every gate
# contact up to its net's track above it (so that no column meets a gate's wire); a track
# is a metal2 line across the cell, the first nearest the row. A dummy of the unit's W and L
# (gate, drain and source tied by a metal1 bar) closes each end of each row, its bar run to
# the inner ring. A net with tracks in more than one place is joined by a metal3 strap right
# of the rows. Rows stack upwards; row 0 is the lowest. Ports are labelled on metal2 at the
# left end of their first track, the rings' nets on metal1 at the rings' lower-left corner.

namespace eval row {
    variable info
    array set info {}
    variable track_pitch 0.70   ;# metal2 track to track, centre to centre
    variable track_clear 0.50   ;# from the row's poly to the nearest track's centre
    variable ring_clear  0.60   ;# from diffusion to the inside of the guard ring
    variable ring_clear_y 0.40  ;# from the outermost track's pads to the inside of the ring
    variable strap_pitch 0.60   ;# metal3 straps that join a net's tracks
    variable well_clear  0.60   ;# from the n-well's edge to the ptap ring of a PMOS cell
}

# The geometry of a mos_unit finger group as the row machinery reads it: the width, the
# x of each contact column's and each gate contact's centre, and the heights.
proc row::unit_geo {W L nf} {
    set g [draw::finger_geometry $W $L $nf]
    dict with g {}
    set c $rules::cnt_size
    set cx {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cx [expr {$k*$pitch + $cnt_off + $c/2.0}] }
    set gx {}
    for {set k 0} {$k < $nf} {incr k} { lappend gx [expr {$sd + $k*$pitch + $L/2.0}] }
    set low [expr {-$rules::gat_endcap}]
    if {$dogbone} { set low [expr {min($low, $pad_y1)}] }
    return [dict create width $width cols $cx gates $gx cnt_y1 $cnt_y1 pc_y1 $pc_y1 \
        pc_y2 $pc_y2 head_top $head_top low $low]
}

# The same for a mos_strip of the pattern (gates: one contact a group, in the order of
# the groups from the left, which groups lists).
proc row::strip_geo {W L pattern} {
    set g [draw::strip_geometry $W $L $pattern]
    return [dict create width [dict get $g width] cols [dict get $g cols] \
        gates [lmap p [dict get $g gates] { lindex $p 0 }] \
        groups [lmap p [dict get $g gates] { lindex $p 1 }] cnt_y1 [dict get $g cnt_y1] \
        pc_y1 [dict get $g pc_y1] pc_y2 [dict get $g pc_y2] head_top [dict get $g head_top] \
        low [dict get $g low]]
}

proc row::fail {who msg} {
    return -code error "$who: $msg"
}

# A tiler's options: the defaults dict with each given -key value set; an unknown key or an
# odd count is refused, naming the tiler.
proc row::options {who defaults args} {
    if {[llength $args] % 2} { row::fail $who "options come in pairs: $args" }
    foreach {k v} $args {
        if {![dict exists $defaults $k]} {
            row::fail $who "unknown option '$k' (known: [join [dict keys $defaults] {, }])"
        }
        dict set defaults $k $v
    }
    return $defaults
}

# A width or length: a number, at least min (the kit's minimum, or the tiler's own where
# `whose` is ""), on the manufacturing grid.
proc row::check_length {who what v min {whose "the kit minimum of "}} {
    if {![string is double -strict $v]} { row::fail $who "$what '$v' is not a number" }
    if {$v < $min - 1e-9} { row::fail $who "$what = $v um is below $whose$min um" }
    if {abs($v/$rules::grid - round($v/$rules::grid)) > 1e-6} {
        row::fail $who "$what = $v um is off the $rules::grid um grid"
    }
}

# Draws the cell NAME of device type (n: a ptap ring; p: an ntap ring that draws the
# n-well, inside a ptap ring) from its rows. Options:
#   -ports {NET ...}   the nets labelled as ports (each must have a track)
#   -dummy_rows 0|1    a row of dummies below the lowest row and above the highest, at the
#                      units' places (finger-group rows only)
#   -gap G             the Activ space between a row's end dummies and its units (Act.b)
#   -tie_bars 0|1      an ntap bar between every two neighbouring rows of a PMOS cell, its
#                      metal1 run into the ring's, so that no P+ Activ lies more than LU.a's
#                      20 um from an n-well tie (a bar is a tap piece of its own, apart from
#                      the ring's diffusion, so that the ring stays one loop)
#   -well_net NET      the net of a PMOS cell's ntap ring and n-well (VDD)
#   -dummy_ring inner|outer  the ring that the end dummies' bars run to; outer (a PMOS cell's
#                      ptap ring, VSS) crosses the ntap ring in metal2
# Returns a dict of what was drawn: rows (each {y0 tracks}), ring {x1 y1 x2 y2}, straps.
proc row::block {who name type rows args} {
    variable track_pitch; variable track_clear; variable ring_clear; variable ring_clear_y
    variable strap_pitch; variable well_clear
    set o [dict create -ports {} -dummy_rows 0 -gap $rules::act_space -tie_bars 0 -well_net VDD -dummy_ring inner]
    foreach {k v} $args {
        if {![dict exists $o $k]} { row::fail $who "unknown block option '$k'" }
        dict set o $k $v
    }
    if {[dict get $o -dummy_ring] ni {inner outer}} { row::fail $who "-dummy_ring is inner or outer" }
    set to_outer [expr {[dict get $o -dummy_ring] eq "outer"}]
    if {$to_outer && ($type ne "p" || [dict get $o -dummy_rows])} {
        row::fail $who "-dummy_ring outer needs a PMOS cell without dummy rows"
    }
    set gap [dict get $o -gap]
    set c $rules::cnt_size
    set half [expr {$rules::via_pad / 2.0}]

    # each row: its dummy, its units' extent, its heights and its tracks (relative to y0)
    set prep {}
    set row_end 0
    foreach r $rows {
        lassign [dict get $r dummy] dt dw_ dl_
        set dcell [dummy $dt $dw_ $dl_]
        set dgeo [row::unit_geo $dw_ $dl_ 1]
        set dw [dict get $dgeo width]
        set x_u0 [expr {$dw + $gap}]
        set xmax $x_u0
        set xmin Inf
        set ht [dict get $dgeo head_top]; set low [dict get $dgeo low]
        foreach it [dict get $r items] {
            set g [dict get $it geo]
            set xmax [expr {max($xmax, $x_u0 + [dict get $it x] + [dict get $g width])}]
            set xmin [expr {min($xmin, $x_u0 + [dict get $it x])}]
            set ht [expr {max($ht, [dict get $g head_top])}]
            set low [expr {min($low, [dict get $g low])}]
            if {[llength [dict get $it cnets]] != [llength [dict get $g cols]]} {
                row::fail $who "an item of [llength [dict get $g cols]] columns has [llength [dict get $it cnets]] column nets"
            }
            if {[llength [dict get $it gnets]] != [llength [dict get $g gates]]} {
                row::fail $who "an item of [llength [dict get $g gates]] gate contacts has [llength [dict get $it gnets]] gate nets"
            }
        }
        # the dummies hug the row's units (a row narrower than others sits centred)
        set x_dl [expr {$xmin == Inf ? 0.0 : $xmin - $gap - $dw}]
        set x_dr [expr {$xmax + $gap}]
        set row_end [expr {max($row_end, $x_dr + $dw)}]
        set tr {}
        set i 0
        foreach net [dict get $r above] {
            lappend tr [list $net [expr {$ht + $track_clear + $i*$track_pitch}]]
            incr i
        }
        set i 0
        foreach net [dict get $r below] {
            lappend tr [list $net [expr {$low - $track_clear - $i*$track_pitch}]]
            incr i
        }
        set top $ht; set bot $low
        foreach t $tr {
            set top [expr {max($top, [lindex $t 1] + $half)}]
            set bot [expr {min($bot, [lindex $t 1] - $half)}]
        }
        lappend prep [dict create dcell $dcell dgeo $dgeo x_u0 $x_u0 x_dl $x_dl x_dr $x_dr tracks $tr top $top bot $bot]
    }

    # heights: row 0 at y 0, each next row a ring clearance above the last one's top track
    set y0s {}
    set bars {}
    set bar_w [tap_ring_width]
    set bars_on [expr {[dict get $o -tie_bars] && $type eq "p"}]
    set y 0.0
    set i 0
    foreach p $prep {
        if {$i > 0} {
            set yb $prev_top
            if {$bars_on} {
                lappend bars [expr {$prev_top + $ring_clear_y}]
                set yb [expr {$prev_top + $ring_clear_y + $bar_w}]
            }
            set y [expr {$yb + $ring_clear_y - [dict get $p bot]}]
        }
        lappend y0s $y
        set prev_top [expr {$y + [dict get $p top]}]
        incr i
    }
    set ylo [dict get [lindex $prep 0] bot]
    set yhi $prev_top

    # dummy rows (finger-group rows): a dummy of each item's fingers at the item's place
    set drows {}
    if {[dict get $o -dummy_rows]} {
        foreach which {0 end} {
            set r [lindex $rows $which]; set p [lindex $prep $which]
            lassign [dict get $r dummy] dt dw_ dl_
            set dg [dict get $p dgeo]
            if {$which eq "0"} {
                set yd [expr {$ylo - $ring_clear_y - [dict get $dg head_top]}]
                set ylo [expr {$yd + [dict get $dg low]}]
            } else {
                set yd [expr {$yhi + $ring_clear_y - [dict get $dg low]}]
                set yhi [expr {$yd + [dict get $dg head_top]}]
            }
            set places [list [list [dict get $p dcell] 0]]
            foreach it [dict get $r items] {
                set nf [llength [dict get $it gnets]]
                if {[llength [dict get $it cnets]] != $nf + 1} {
                    row::fail $who "dummy rows need finger-group rows"
                }
                lappend places [list [dummy $dt $dw_ $dl_ $nf] [expr {[dict get $p x_u0] + [dict get $it x]}]]
            }
            lappend places [list [dict get $p dcell] [dict get $p x_dr]]
            lappend drows [list $yd $places $dg]
        }
    }

    # straps: every net with tracks in more than one place
    set count [dict create]
    foreach p $prep {
        foreach t [dict get $p tracks] { dict incr count [lindex $t 0] }
    }
    set straps {}
    dict for {net n} $count { if {$n > 1} { lappend straps $net } }
    set xs0 [expr {$row_end + $ring_clear}]
    if {[llength $straps]} {
        set track_end [expr {$xs0 + ([llength $straps]-1)*$strap_pitch + $half}]
        set rx2 [expr {$track_end + $ring_clear_y}]
    } else {
        set track_end $row_end
        set rx2 [expr {$row_end + $ring_clear}]
    }
    set rx1 [expr {-$ring_clear}]
    set ry1 [expr {$ylo - $ring_clear_y}]
    set ry2 [expr {$yhi + $ring_clear_y}]
    foreach net [dict get $o -ports] {
        if {![dict exists $count $net]} { row::fail $who "port $net has no track" }
    }

    # the rings (leaf cells first: each opens its own cell)
    set rw [tap_ring_width]
    if {$type eq "n"} {
        set rings [list [list [tap_ring p [expr {$rx2-$rx1}] [expr {$ry2-$ry1}]] 0 VSS]]
    } else {
        set o2 [expr {$rw + $rules::nw_ntap_enc + $well_clear}]
        set rings [list \
            [list [tap_ring n [expr {$rx2-$rx1}] [expr {$ry2-$ry1}]] 0 [dict get $o -well_net]] \
            [list [tap_ring p [expr {$rx2-$rx1+2*$o2}] [expr {$ry2-$ry1+2*$o2}]] $o2 VSS]]
    }
    draw::new_cell $name
    foreach ring $rings {
        lassign $ring cell off rail
        draw::place $cell [expr {$rx1-$off}] [expr {$ry1-$off}]
        set x [expr {$rx1-$off-$rw}]
        set yy [expr {$ry1-$off-$rw}]
        draw::port $rail m1 $x $yy [expr {$x+$rw}] [expr {$yy+$rw}]
    }

    set labelled {}
    set all_tracks {}
    foreach r $rows p $prep y0 $y0s {
        set dg [dict get $p dgeo]
        set dw [dict get $dg width]
        # end dummies, their bars run to the inner ring
        draw::place [dict get $p dcell] [dict get $p x_dl] $y0
        draw::place [dict get $p dcell] [dict get $p x_dr] $y0
        set by1 [expr {$y0 + [dict get $dg pc_y1]}]
        set by2 [expr {$y0 + [dict get $dg pc_y2]}]
        set c0 [lindex [dict get $dg cols] 0]
        set c1 [lindex [dict get $dg cols] end]
        if {$to_outer} {
            # the bar stops a metal1 space short of the ntap ring; a via pad at its end takes
            # it up to metal2, over the ntap ring, down onto the ptap ring
            set xa [expr {$rx1 + $rules::m1_space}]
            set xb [expr {$rx2 - $rules::m1_space}]
            set ym [expr {($by1 + $by2) / 2.0}]
            set ylo_pad [expr {min($by1, $ym - $half)}]; set yhi_pad [expr {max($by2, $ym + $half)}]
            draw::rect m1 $xa $ylo_pad [expr {[dict get $p x_dl] + $c0 + $c/2.0}] $yhi_pad
            draw::rect m1 [expr {[dict get $p x_dr] + $c1 - $c/2.0}] $ylo_pad $xb $yhi_pad
            set xo1 [expr {$rx1 - $o2 - $rw/2.0}]
            set xo2 [expr {$rx2 + $o2 + $rw/2.0}]
            foreach {xv xr} [list [expr {$xa + $half}] $xo1 [expr {$xb - $half}] $xo2] {
                draw::via1 $xv $ym
                draw::via1 $xr $ym
                draw::rect m2 [expr {min($xv, $xr) - $half}] [expr {$ym - $half}] [expr {max($xv, $xr) + $half}] [expr {$ym + $half}]
            }
        } else {
            draw::rect m1 $rx1 $by1 [expr {[dict get $p x_dl] + $c0 + $c/2.0}] $by2
            draw::rect m1 [expr {[dict get $p x_dr] + $c1 - $c/2.0}] $by1 $rx2 $by2
        }
        # the track of each net above the row (gates) and below it (columns)
        set ta [dict create]; set tb [dict create]
        set na [llength [dict get $r above]]
        set i 0
        foreach t [dict get $p tracks] {
            lassign $t net yt
            if {$i < $na} { dict set ta $net [expr {$y0 + $yt}] } else { dict set tb $net [expr {$y0 + $yt}] }
            incr i
        }
        foreach it [dict get $r items] {
            set g [dict get $it geo]
            set ux [expr {[dict get $p x_u0] + [dict get $it x]}]
            draw::place [dict get $it cell] $ux $y0
            foreach xc [dict get $g cols] net [dict get $it cnets] {
                if {![dict exists $tb $net]} {
                    row::fail $who "column net $net has no track below its row"
                }
                set x [expr {$ux + $xc}]
                set yt [dict get $tb $net]
                draw::rect m1 [expr {$x - $c/2.0}] $yt [expr {$x + $c/2.0}] [expr {$y0 + [dict get $g cnt_y1]}]
                draw::via1 $x $yt
            }
            foreach xc [dict get $g gates] net [dict get $it gnets] {
                if {![dict exists $ta $net]} {
                    row::fail $who "gate net $net has no track above its row"
                }
                set x [expr {$ux + $xc}]
                set yt [dict get $ta $net]
                draw::rect m1 [expr {$x - $c/2.0}] [expr {$y0 + [dict get $g pc_y1]}] [expr {$x + $c/2.0}] $yt
                draw::via1 $x $yt
            }
        }
        foreach {net yt} [concat $ta $tb] {
            draw::rect m2 0 [expr {$yt-$half}] $track_end [expr {$yt+$half}]
            lappend all_tracks [list $net $yt]
            if {$net in [dict get $o -ports] && $net ni $labelled} {
                draw::port $net m2 0 [expr {$yt-$half}] [expr {2*$half}] [expr {$yt+$half}]
                lappend labelled $net
            }
        }
    }

    # ntap bars between the rows: diffusion and contacts clear of the ring's diffusion,
    # metal1 into the ring's metal1
    foreach yb $bars {
        set e [expr {($bar_w - $c) / 2.0}]
        set bx1 [expr {$rx1 + 2*$gap}]; set bx2 [expr {$rx2 - 2*$gap}]
        draw::rect nsd $bx1 $yb $bx2 [expr {$yb + $bar_w}]
        draw::rect nsc [expr {$bx1 + $e}] [expr {$yb + $e}] [expr {$bx2 - $e}] [expr {$yb + $e + $c}]
        draw::rect m1 $rx1 $yb $rx2 [expr {$yb + $bar_w}]
    }

    # dummy rows: their bars joined along the row and run to the ring at both ends
    foreach dr $drows {
        lassign $dr yd places dg
        foreach pl $places { draw::place [lindex $pl 0] [lindex $pl 1] $yd }
        draw::rect m1 $rx1 [expr {$yd + [dict get $dg pc_y1]}] $rx2 [expr {$yd + [dict get $dg pc_y2]}]
    }

    # straps
    set k 0
    foreach net $straps {
        set xs [expr {$xs0 + $k*$strap_pitch}]
        set ys [lmap t $all_tracks { if {[lindex $t 0] ne $net} continue; lindex $t 1 }]
        set ya [tcl::mathfunc::min {*}$ys]; set yb [tcl::mathfunc::max {*}$ys]
        draw::rect m3 [expr {$xs-$half}] [expr {$ya-$half}] [expr {$xs+$half}] [expr {$yb+$half}]
        foreach yt $ys { draw::via2 $xs $yt }
        incr k
    }
    select top cell
    set ports [dict create]
    foreach net $labelled {
        foreach t $all_tracks { if {[lindex $t 0] eq $net} { dict set ports $net [lindex $t 1]; break } }
    }
    set outer [expr {$type eq "n" ? 0 : [lindex $rings end 1]}]
    set drawn [dict create type $type ring [list $rx1 $ry1 $rx2 $ry2] ring_width $rw outer $outer \
        ports $ports y0s $y0s straps $straps]
    variable info
    set info($name) $drawn
    return $drawn
}

# What row::block drew for a cell: type, ring {x1 y1 x2 y2} (the inner ring's inside),
# ring_width, outer (the ptap ring's offset outside the ntap ring of a PMOS cell, else 0),
# ports (NET -> the y of the track that carries its label), y0s, straps.
proc row::drawn {name} {
    variable info
    if {![info exists info($name)]} { error "row: no cell $name was drawn by the row machinery" }
    return $info($name)
}

# The outline of such a cell: its outermost ring's outside.
proc row::bbox {name} {
    set d [row::drawn $name]
    lassign [dict get $d ring] x1 y1 x2 y2
    set e [expr {[dict get $d outer] + [dict get $d ring_width]}]
    return [list [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]]
}
