# geom.tcl: plane geometry on sets of rectangles with whole-number corners, for the layout
# check. Plain Tcl: it runs in tclsh and inside Magic.
#
# A rectangle is {x1 y1 x2 y2} with x1 < x2 and y1 < y2. A set of rectangles is cut into
# horizontal bands at every y where a rectangle starts or ends; within a band the covered
# x ranges are merged (rectangles that overlap or touch merge). A strip is one such range
# of one band, again {x1 y1 x2 y2}.
#
#   geom::bands RECTS      the bands, bottom to top: {ya yb {x1 x2 x1 x2 ...}}
#   geom::pieces RECTS     the connected pieces, each a list of strips
#   geom::holes STRIPS     the holes of one piece: the parts of the plane it encloses, each a
#                          list of strips
#   geom::inside STRIPS X Y  1 when the point lies in the strips (lower and left edges in)

namespace eval geom {}

proc geom::bands {rects} {
    set ys {}
    set kept {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} continue
        lappend kept $r
        lappend ys $y1 $y2
    }
    set ys [lsort -integer -unique $ys]
    set byy [lsort -integer -index 1 $kept]
    set n [llength $byy]
    set active {}; set next 0; set out {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set ya [lindex $ys $k]; set yb [lindex $ys $k+1]
        while {$next < $n && [lindex $byy $next 1] <= $ya} {
            lappend active [lindex $byy $next]
            incr next
        }
        set still {}; set ranges {}
        foreach r $active {
            if {[lindex $r 3] > $ya} {
                lappend still $r
                lappend ranges [list [lindex $r 0] [lindex $r 2]]
            }
        }
        set active $still
        if {![llength $ranges]} continue
        set merged {}
        foreach i [lsort -integer -index 0 $ranges] {
            lassign $i a b
            if {[llength $merged] && $a <= [lindex $merged end]} {
                if {$b > [lindex $merged end]} { lset merged end $b }
            } else {
                lappend merged $a $b
            }
        }
        if {[llength $out] && [lindex $out end 1] == $ya && [lindex $out end 2] eq $merged} {
            lset out end 1 $yb
        } else {
            lappend out [list $ya $yb $merged]
        }
    }
    return $out
}

# Union-find over strip numbers, in an array named by the caller.
proc geom::root {arrname i} {
    upvar 1 $arrname up
    while {$up($i) != $i} {
        set up($i) $up($up($i))
        set i $up($i)
    }
    return $i
}

# Groups of strips: bands as geom::bands gives them; strips of adjacent bands join where
# their x ranges overlap by more than min (0: by more than a point; -1: touching at a
# corner is enough). Returns {strips groups}: strips as a list of {x1 y1 x2 y2}, groups as
# lists of strip numbers.
proc geom::link {bands min} {
    set strips {}
    set prev {}; set prev_yb ""
    set id 0
    foreach b $bands {
        lassign $b ya yb ranges
        set cur {}
        foreach {a c} $ranges {
            lappend strips [list $a $ya $c $yb]
            set up($id) $id
            lappend cur $id $a $c
            incr id
        }
        if {$prev_yb ne "" && $prev_yb == $ya} {
            foreach {i a c} $cur {
                foreach {j p q} $prev {
                    if {min($c, $q) - max($a, $p) > $min} {
                        set ri [geom::root up $i]; set rj [geom::root up $j]
                        if {$ri != $rj} { set up($ri) $rj }
                    }
                }
            }
        }
        set prev $cur; set prev_yb $yb
    }
    set groups [dict create]
    for {set i 0} {$i < $id} {incr i} { dict lappend groups [geom::root up $i] $i }
    return [list $strips [dict values $groups]]
}

proc geom::pieces {rects} {
    lassign [geom::link [geom::bands $rects] 0] strips groups
    set out {}
    foreach g $groups {
        lappend out [lmap i $g { lindex $strips $i }]
    }
    return $out
}

proc geom::bbox {strips} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach s $strips {
        lassign $s a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# The holes of a piece. Within the piece's bounding box, the uncovered ranges of each band
# are the complement; complement strips join when they touch, even at a corner, so that a
# loop closed only at a corner point is no loop. A complement group that reaches the
# bounding box's edge is outside; every other group is a hole.
proc geom::holes {strips} {
    if {![llength $strips]} { return {} }
    lassign [geom::bbox $strips] bx1 by1 bx2 by2
    set comp {}
    set y $by1
    foreach b [geom::bands $strips] {
        lassign $b ya yb ranges
        if {$ya > $y} { lappend comp [list $y $ya [list $bx1 $bx2]] }
        set gaps {}
        set x $bx1
        foreach {a c} $ranges {
            if {$a > $x} { lappend gaps $x $a }
            set x $c
        }
        if {$x < $bx2} { lappend gaps $x $bx2 }
        lappend comp [list $ya $yb $gaps]
        set y $yb
    }
    lassign [geom::link $comp -1] cstrips groups
    set holes {}
    foreach g $groups {
        set outside 0
        foreach i $g {
            lassign [lindex $cstrips $i] a b c d
            if {$a == $bx1 || $c == $bx2 || $b == $by1 || $d == $by2} { set outside 1; break }
        }
        if {!$outside} { lappend holes [lmap i $g { lindex $cstrips $i }] }
    }
    return $holes
}

proc geom::inside {strips x y} {
    foreach s $strips {
        lassign $s a b c d
        if {$x >= $a && $x < $c && $y >= $b && $y < $d} { return 1 }
    }
    return 0
}
