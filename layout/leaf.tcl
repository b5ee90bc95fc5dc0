# Leaf cells of the goanna-tiles library, drawn with box and paint on Magic's IHP SG13G2
# layers. Each leaf procedure draws one cell from its parameters, names it after them, and
# returns the name; a cell already drawn with the same parameters is reused.
# Coordinates are micrometres; every value is snapped to the 5 nm grid before it is drawn.
# Needs layout/rules.tcl.

namespace eval draw {}

# Paint one rectangle of a Magic layer, corners in micrometres.
proc draw::rect {layer x1 y1 x2 y2} {
    box [draw::um $x1] [draw::um $y1] [draw::um $x2] [draw::um $y2]
    paint $layer
}

proc draw::um {v} {
    return [format %.3fum [rules::snap $v]]
}

# A port label on metal: a small box of the given layer with the text at its centre.
proc draw::port {text layer x1 y1 x2 y2} {
    box [draw::um $x1] [draw::um $y1] [draw::um $x2] [draw::um $y2]
    label $text c $layer
}

# Open a new, empty cell for drawing (erasing any earlier one of that name).
proc draw::new_cell {name} {
    load $name -silent
    select top cell
    erase *
    select clear
}

proc draw::cell_exists {name} {
    return [expr {[lsearch -exact [cellname list allcells] $name] >= 0}]
}

# Place an instance of child with its (0,0) at (x, y) of the cell being edited.
proc draw::place {child x y} {
    box 0 0 0 0
    getcell $child child 0 0 parent [draw::um $x] [draw::um $y]
}

# A via centred at (x, y): its cut region on layer cut, with pads of the metals below and
# above. via1 joins metal1 and metal2, via2 metal2 and metal3.
proc draw::via {cut lower upper x y} {
    set h [expr {$rules::via_pad / 2.0}]
    set r [expr {$rules::via_region / 2.0}]
    foreach m [list $lower $upper] {
        draw::rect $m [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
    draw::rect $cut [expr {$x-$r}] [expr {$y-$r}] [expr {$x+$r}] [expr {$y+$r}]
}

proc draw::via1 {x y} { draw::via via1 m1 m2 $x $y }
proc draw::via2 {x y} { draw::via via2 m2 m3 $x $y }

# ---------------------------------------------------------------------------------------
# Geometry of a finger group, shared by mos_unit, dummy and the tilers.
#
# A finger group is one diffusion strip, W high, with vertical gates of length L. Source and
# drain contact columns sit at both ends and between the gates; their metal1 ends M1.c1
# beyond the contacts at both ends. Below W = 0.30 um a column
# cannot hold a contact with its Activ enclosure, so each column gets a pad of Activ 0.30 um
# high that hangs below the strip (a dog-bone) and the columns widen to keep Gat.d.
# The gate contact sits on a poly head above the strip; below L = 0.30 um the head widens
# to 0.30 um around the gate's centre.
# Returns a dict: sd (column width), pitch (column to column), width (of the diffusion),
# cnt_off (contact offset in a column), cnt_y1 cnt_y2 (contact rows), dogbone (0 or 1),
# pc_y1 pc_y2 (gate contact rows), head_top (top of the poly head).
proc draw::finger_geometry {W L nf} {
    set c   $rules::cnt_size
    set dog [expr {$W < $c + 2*$rules::cnt_act_enc - 1e-9}]
    if {$dog} {
        # pad Activ edge keeps Gat.d from the gate; the contact keeps Cnt.c inside the pad
        set sd [expr {2*($rules::gat_act_sp + $rules::cnt_act_enc) + $c}]
        set cy2 [expr {$W - $rules::cnt_act_enc}]
        set cy1 [expr {$cy2 - $c}]
    } else {
        set sd [expr {2*$rules::cnt_act_gat + $c}]
        set cy1 $rules::cnt_act_enc
        set cy2 [expr {$W - $rules::cnt_act_enc}]
    }
    set pitch [expr {$L + $sd}]
    # the gate contact keeps Cnt.e from the Activ, and its metal1 pad keeps M1.b from the
    # columns' metal1, which ends M1.c1 above the contacts
    set pc_y1 [expr {max($W + $rules::cnt_gat_act, $cy2 + $rules::m1_endcap + $rules::m1_space)}]
    set pc_y2 [expr {$pc_y1 + $c}]
    return [dict create sd $sd pitch $pitch width [expr {$nf*$pitch + $sd}] \
        cnt_off [expr {($sd - $c)/2.0}] cnt_y1 $cy1 cnt_y2 $cy2 dogbone $dog \
        pc_y1 $pc_y1 pc_y2 $pc_y2 head_top [expr {$pc_y2 + $rules::cnt_gat_enc}] \
        pad_y1 [expr {$W - $c - 2*$rules::cnt_act_enc}]]
}

# Layers of a device type: diffusion, diffusion contact.
proc draw::diff_layers {type} {
    if {$type eq "n"} { return {ndiff ndc} }
    return {pdiff pdc}
}

# Draw the diffusion, gates, contacts and first metal of a finger group with its lower-left
# diffusion corner at (x0, 0), into the cell being edited. The source and drain columns
# carry metal1 over their contacts, with the endcap at both ends (the tilers run them down to the
# tracks); each gate carries a metal1 pad over its poly contact.
proc draw::finger_group {type W L nf x0} {
    lassign [draw::diff_layers $type] diff dc
    set g [draw::finger_geometry $W $L $nf]
    dict with g {}
    set c $rules::cnt_size
    draw::rect $diff $x0 0 [expr {$x0 + $width}] $W
    for {set k 0} {$k <= $nf} {incr k} {
        set cx0 [expr {$x0 + $k*$pitch}]
        if {$dogbone} {
            set e $rules::gat_act_sp
            draw::rect $diff [expr {$cx0+$e}] $pad_y1 [expr {$cx0+$sd-$e}] $W
        }
        set x1 [expr {$cx0 + $cnt_off}]
        draw::rect m1 $x1 [expr {$cnt_y1 - $rules::m1_endcap}] [expr {$x1+$c}] \
            [expr {$cnt_y2 + $rules::m1_endcap}]
        draw::rect $dc $x1 $cnt_y1 [expr {$x1+$c}] $cnt_y2
    }
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x0 + $k*$pitch + $sd}]
        draw::rect poly $gx [expr {-$rules::gat_endcap}] [expr {$gx+$L}] $head_top
        set enc $rules::cnt_gat_enc
        if {$L < $c + 2*$enc - 1e-9} {
            set gc [expr {$gx + $L/2.0}]
            set hh [expr {$c/2.0 + $enc}]
            draw::rect poly [expr {$gc-$hh}] [expr {$W + $rules::gat_act_sp}] [expr {$gc+$hh}] $head_top
            set px1 [expr {$gc - $c/2.0}]
            set px2 [expr {$gc + $c/2.0}]
        } else {
            set px1 [expr {$gx + $enc}]
            set px2 [expr {$gx + $L - $enc}]
        }
        draw::rect m1 [expr {$px1 - $rules::m1_endcap}] $pc_y1 [expr {$px2 + $rules::m1_endcap}] $pc_y2
        draw::rect pc $px1 $pc_y1 $px2 $pc_y2
    }
    return $g
}

# ---------------------------------------------------------------------------------------
# mos_unit: one sg13_lv_nmos (type n) or sg13_lv_pmos (type p) finger group of nf fingers,
# each W wide and L long. Columns from the left: source, drain, source, ... The cell's
# origin is the lower-left corner of its diffusion strip. No well: the tiler's tap ring
# draws the n-well of a PMOS group.
proc mos_unit {type W L nf} {
    set name [format "mos_unit_%s_w%s_l%s_f%d" $type [draw::tag $W] [draw::tag $L] $nf]
    if {[draw::cell_exists $name]} { return $name }
    draw::new_cell $name
    draw::finger_group $type $W $L $nf 0
    return $name
}

# dummy: a device of the same W and L (one finger, or nf) whose gates, drains and sources
# are tied in metal1 by a bar over the gate contacts; the tiler runs the bar to the rail.
proc dummy {type W L {nf 1}} {
    set name [format "dummy_%s_w%s_l%s" $type [draw::tag $W] [draw::tag $L]]
    if {$nf > 1} { append name _f$nf }
    if {[draw::cell_exists $name]} { return $name }
    draw::new_cell $name
    set g [draw::finger_group $type $W $L $nf 0]
    dict with g {}
    set c $rules::cnt_size
    # every column's metal1 rises to the bar; the bar covers the gate contacts' pads
    for {set k 0} {$k <= $nf} {incr k} {
        set x1 [expr {$k*$pitch + $cnt_off}]
        draw::rect m1 $x1 $cnt_y1 [expr {$x1+$c}] $pc_y2
    }
    draw::rect m1 $cnt_off $pc_y1 [expr {$nf*$pitch + $cnt_off + $c}] $pc_y2
    return $name
}

# ---------------------------------------------------------------------------------------
# mos_strip: one diffusion strip of gates in series, for the series chains of the mirror
# rows and the division stack. The pattern lists the strip's parts from the left: c (a
# source/drain contact column) or gN (a gate of group N). It starts and ends with c; two
# neighbouring gates with no column between them share their diffusion (a series node with
# no contact), and gates of different groups have a column between them. The gates of one
# group are joined by a poly bar above the strip (Gat.c above the Activ), with one gate
# contact at the bar's centre; a bar narrower than the contact's poly widens about its
# centre. Needs W of 0.30 um or more (a contact with its Activ enclosure in the strip).
# The cell's origin is the lower-left corner of its diffusion.
proc draw::strip_geometry {W L pattern} {
    set c $rules::cnt_size
    if {$W < $c + 2*$rules::cnt_act_enc - 1e-9} {
        error "mos_strip: W = $W um is narrower than a contact column (0.30 um)"
    }
    if {[lindex $pattern 0] ne "c" || [lindex $pattern end] ne "c"} {
        error "mos_strip: the pattern '$pattern' must start and end with a contact column"
    }
    set sd [expr {2*$rules::cnt_act_gat + $c}]
    set x 0.0
    set prev c
    set cols {}
    set groups [dict create]
    set order {}
    foreach e $pattern {
        if {$e eq "c"} {
            lappend cols [expr {$x + $sd/2.0}]
            set x [expr {$x + $sd}]
        } elseif {[regexp {^g(\d+)$} $e -> n]} {
            if {$prev ne "c"} {
                if {$prev ne $e} { error "mos_strip: gates of groups $prev and $e touch with no column between them" }
                set x [expr {$x + $rules::gat_space}]
            }
            if {[dict exists $groups $n] && [lindex $order end] ne $n} {
                error "mos_strip: the gates of group $n are not in one run"
            }
            if {[lindex $order end] ne $n} { lappend order $n }
            dict lappend groups $n $x
            set x [expr {$x + $L}]
        } else {
            error "mos_strip: unknown part '$e' (c or gN)"
        }
        set prev $e
    }
    set enc $rules::cnt_gat_enc
    set bar_y1 [expr {$W + $rules::gat_endcap}]
    set bar_y2 [expr {$bar_y1 + $c + 2*$enc}]
    set gates {}
    set bars {}
    foreach n $order {
        set xs [dict get $groups $n]
        set b1 [lindex $xs 0]
        set b2 [expr {[lindex $xs end] + $L}]
        set gc [expr {($b1 + $b2)/2.0}]
        set hw [expr {$c/2.0 + $enc}]
        if {$b2 - $b1 < 2*$hw} { set b1 [expr {$gc - $hw}]; set b2 [expr {$gc + $hw}] }
        lappend bars [list $b1 $b2 $xs]
        lappend gates [list $gc $n]
    }
    return [dict create width $x sd $sd cols $cols gates $gates bars $bars \
        cnt_y1 $rules::cnt_act_enc cnt_y2 [expr {$W - $rules::cnt_act_enc}] \
        pc_y1 [expr {$bar_y1 + $enc}] pc_y2 [expr {$bar_y1 + $enc + $c}] \
        bar_y1 $bar_y1 head_top $bar_y2 low [expr {-$rules::gat_endcap}]]
}

# The strip's name carries its pattern, run-length coded: c-g0x21-c-g1x21-c.
proc draw::strip_code {pattern} {
    set out {}
    foreach e $pattern {
        if {[llength $out] && [lindex $out end 0] eq $e} {
            lset out end 1 [expr {[lindex $out end 1] + 1}]
        } else { lappend out [list $e 1] }
    }
    return [join [lmap p $out { expr {[lindex $p 1] > 1 ? "[lindex $p 0]x[lindex $p 1]" : [lindex $p 0]} }] -]
}

proc mos_strip {type W L pattern} {
    set name [format "mos_strip_%s_w%s_l%s_%s" $type [draw::tag $W] [draw::tag $L] \
        [string map {- _} [draw::strip_code $pattern]]]
    set g [draw::strip_geometry $W $L $pattern]
    if {[draw::cell_exists $name]} { return $name }
    lassign [draw::diff_layers $type] diff dc
    dict with g {}
    set c $rules::cnt_size
    draw::new_cell $name
    draw::rect $diff 0 0 $width $W
    foreach xc $cols {
        set x1 [expr {$xc - $c/2.0}]
        draw::rect m1 $x1 [expr {$cnt_y1 - $rules::m1_endcap}] [expr {$x1+$c}] [expr {$cnt_y2 + $rules::m1_endcap}]
        draw::rect $dc $x1 $cnt_y1 [expr {$x1+$c}] $cnt_y2
    }
    foreach b $bars gt $gates {
        lassign $b b1 b2 xs
        foreach gx $xs {
            draw::rect poly $gx [expr {-$rules::gat_endcap}] [expr {$gx+$L}] $bar_y1
        }
        draw::rect poly $b1 $bar_y1 $b2 $head_top
        set gc [lindex $gt 0]
        draw::rect pc [expr {$gc - $c/2.0}] $pc_y1 [expr {$gc + $c/2.0}] $pc_y2
        draw::rect m1 [expr {$gc - $c/2.0 - $rules::m1_endcap}] $pc_y1 [expr {$gc + $c/2.0 + $rules::m1_endcap}] $pc_y2
    }
    return $name
}

# tap_ring: a closed ring of ptap (type p: a p+ substrate tie) or ntap (type n: an n+ tie in
# its n-well) whose inner edge is an w x h rectangle with its lower-left corner at the
# origin. The ring is tap diffusion with a contact strip along its middle and metal1 over
# its whole width. An ntap ring also draws the n-well over all it encloses, with the NW.e
# enclosure outside the ring.
# The ties are painted as Magic's psd and nsd (with psc and nsc contacts), which the kit's
# Magic writes as Activ and its implant alone. Its ptap and ntap types are other devices'
# ties: Magic writes the Substrate marker (40/0) under a ptap tile and nBuLay (32/0) under
# the whole n-well that an ntap tile touches, which would put a buried n+ layer under every
# PMOS pair (found by probing the layout check at build step 2).
# Returns the cell name; [tap_ring_width] is the ring's width.
proc tap_ring_width {} {
    return [expr {$rules::cnt_size + 2*0.10}]
}

proc tap_ring {type w h} {
    set name [format "tap_ring_%s_%sx%s" $type [draw::tag $w] [draw::tag $h]]
    if {[draw::cell_exists $name]} { return $name }
    draw::new_cell $name
    if {$type eq "p"} {
        set tap psd; set tapc psc
    } else {
        set tap nsd; set tapc nsc
    }
    set rw [tap_ring_width]
    set e [expr {($rw - $rules::cnt_size)/2.0}]
    set x1 [expr {-$rw}]; set y1 [expr {-$rw}]
    set x2 [expr {$w + $rw}]; set y2 [expr {$h + $rw}]
    if {$type eq "n"} {
        set n $rules::nw_ntap_enc
        draw::rect nwell [expr {$x1-$n}] [expr {$y1-$n}] [expr {$x2+$n}] [expr {$y2+$n}]
    }
    # four sides: bottom, top, left, right
    set sides [list \
        [list $x1 $y1 $x2 0] [list $x1 $h $x2 $y2] \
        [list $x1 $y1 0 $y2] [list $w $y1 $x2 $y2]]
    foreach s $sides {
        lassign $s a b c d
        draw::rect $tap $a $b $c $d
        draw::rect m1 $a $b $c $d
    }
    # contact strips: full length on the bottom and top sides; on the left and right sides
    # they stop Cnt.b short of those, so that no cut lands near a corner's cuts
    set c $rules::cnt_size
    set gap $rules::cnt_space
    draw::rect $tapc [expr {$x1+$e}] [expr {$y1+$e}] [expr {$x2-$e}] [expr {$y1+$e+$c}]
    draw::rect $tapc [expr {$x1+$e}] [expr {$y2-$e-$c}] [expr {$x2-$e}] [expr {$y2-$e}]
    set sy1 [expr {$y1+$e+$c+$gap}]
    set sy2 [expr {$y2-$e-$c-$gap}]
    draw::rect $tapc [expr {$x1+$e}] $sy1 [expr {$x1+$e+$c}] $sy2
    draw::rect $tapc [expr {$x2-$e-$c}] $sy1 [expr {$x2-$e}] $sy2
    return $name
}

# A number as a name part: 2.0 -> 2p000, 0.13 -> 0p130.
proc draw::tag {v} {
    return [string map {. p} [format %.3f $v]]
}
