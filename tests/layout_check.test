# The layout check (checks/layout_check.tcl): its procedures on small layouts written here
# as Magic .mag and .ext texts, each just inside or just past a limit; then the check run by
# Magic on the built cells (they pass) and on the planted cases of tests/cases/layout_check
# (each fails for its own reason), and its exit status.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks layout_check.tcl]

set cases [file join $::root tests cases layout_check]

# ---------------------------------------------------------------------------------------
# Small layouts. Units: the extraction's 5 nm (scale 1000 1 0.5), Magic's lambda 0.01 um,
# the .mag at magscale 1 2 (5 nm) unless a test says otherwise.

proc mag_text {layers {scale {1 2}}} {
    set t "magic\ntech ihp-sg13g2\n"
    if {$scale ne ""} { append t "magscale $scale\n" }
    append t "timestamp 0\n"
    foreach {layer rects} $layers {
        append t "<< $layer >>\n"
        foreach r $rects { append t "rect $r\n" }
    }
    append t "<< labels >>\nrlabel metal1 s 0 0 10 10 4 VSS\n<< end >>\n"
    return $t
}

# devices: {x y gate term1 term2} each, x y the lower-left corner of its gate
proc ext_text {devices {model sg13_lv_nmos}} {
    set t "timestamp 0\nversion 8.3\ntech ihp-sg13g2\nstyle ngspice()\nscale 1000 1 0.5\n"
    append t "parameters $model l=l w=w\nnode \"VSS\" 0 0 0 0 p 0 0\n"
    foreach d $devices {
        lassign $d x y g t1 t2
        append t "device msubckt $model $x $y [expr {$x+1}] [expr {$y+1}] l=10 w=20\
            \"VSS\" \"$g\" 20 0 \"$t1\" 10 0 \"$t2\" 10 0\n"
    }
    return $t
}

# A ring of width 10 around the box x1 y1 x2 y2 (its outer edge), as four rectangles.
proc ring {x1 y1 x2 y2} {
    list [list $x1 $y1 $x2 [expr {$y1+10}]] [list $x1 [expr {$y2-10}] $x2 $y2] \
        [list $x1 [expr {$y1+10}] [expr {$x1+10}] [expr {$y2-10}]] \
        [list [expr {$x2-10}] [expr {$y1+10}] $x2 [expr {$y2-10}]]
}

# One row of gates, 10 wide and 20 high at y 40 to 60, in a ptap ring 0..300 x 0..120:
# a dummy at x 16, A at 100 and 160, B at 120 and 140+k, a dummy at 270. A's centroid
# is at x 135, B's at 135 + k/2 (in 5 nm units).
proc row_gates {{k 0}} {
    dict create \
        DL [list 16 40 VSS VSS VSS] A1 [list 100 40 GA S DA] B1 [list 120 40 GB S DB] \
        B2 [list [expr {140+$k}] 40 GB DB S] A2 [list 160 40 GA DA S] DR [list 270 40 VSS VSS VSS]
}

proc rects_of {gates} {
    set r {}
    dict for {name g} $gates {
        lassign $g x y
        lappend r [list $x $y [expr {$x+10}] [expr {$y+20}]]
    }
    return $r
}

proc decl {args} {
    dict merge [dict create -rings p -dummies ends \
        -devices {A {g GA d DA} B {g GB d DB}} -centroid {{A B}}] $args
}

# Reasons of a cell: gates (dict as row_gates gives), tap layers, declaration.
proc judge {gates taps {d {}} {gate_layer nmos} {order forward}} {
    if {$d eq ""} { set d [decl] }
    set devs [dict values $gates]
    if {$order eq "reverse"} { set devs [lreverse $devs] }
    set model [expr {$gate_layer eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set layers [concat $taps [list $gate_layer [rects_of $gates]]]
    layout_check::check_cell $d [mag_text $layers] [ext_text $devs $model] 0.01
}

set ::ring [ring 0 0 300 120]

# --- the clean small cell, and the readers

test small-clean "a row D A B B A D in a closed ptap ring passes" -body {
    judge [row_gates] [list ptapdiff $::ring]
} -result {}

test small-clean-reverse "the same, with the extraction's devices in the other order" -body {
    judge [row_gates] [list ptapdiff $::ring] {} nmos reverse
} -result {}

test small-lambda "a .mag written in lambda gives the same reasons as one in 5 nm units" -body {
    set g [row_gates]
    dict unset g DR
    set layers [list ptapdiff $::ring nmos [rects_of $g]]
    set half [list ptapdiff [lmap r $::ring { lmap v $r { expr {$v/2} } }] \
        nmos [lmap r [rects_of $g] { lmap v $r { expr {$v/2} } }]]
    set e [ext_text [dict values $g]]
    set a [layout_check::check_cell [decl] [mag_text $layers] $e 0.01]
    set b [layout_check::check_cell [decl] [mag_text $half ""] $e 0.01]
    list [expr {$a eq $b}] [llength $a]
} -result {1 1}

test read-mag-garbled "an unknown line of a .mag fails, naming its line" -body {
    layout_check::read_mag "magic\ntech ihp-sg13g2\nthis is no line of a .mag\n"
} -returnCodes error -result {line 3: unknown .mag line 'this is no line of a .mag'}

test read-mag-not-flat "a .mag that places a cell is not flat" -body {
    layout_check::read_mag "magic\ntech ihp-sg13g2\nuse mos_unit mos_unit_0\n"
} -returnCodes error -result {line 3: the cell is not flat (it places mos_unit)}

test read-mag-not-mag "a text that is no .mag fails" -body {
    layout_check::read_mag "HEADER 600\nBGNLIB\n"
} -returnCodes error -result {not a Magic .mag file (line 1)}

test read-mag-empty "an empty .mag fails" -body {
    layout_check::read_mag ""
} -returnCodes error -result {not a Magic .mag file (empty)}

test read-mag-rect "a rect line of other than four whole numbers fails" -body {
    layout_check::read_mag "magic\n<< nmos >>\nrect 0 0 1.5 2\n"
} -returnCodes error -result {line 3: a rect line that is not four whole numbers}

test read-ext-scale "an extraction without its scale line can't be judged" -body {
    set e [string map {"scale 1000 1 0.5\n" ""} [ext_text [dict values [row_gates]]]]
    layout_check::check_cell [decl] [mag_text [list ptapdiff $::ring nmos [rects_of [row_gates]]]] $e 0.01
} -returnCodes error -result {the extraction has no scale line}

test read-ext-device "a device line whose terminals are cut short fails, naming its line" -body {
    ext::read "tech ihp-sg13g2\nscale 1000 1 0.5\ndevice msubckt sg13_lv_nmos 0 0 1 1 l=1 w=1 \"VSS\" \"G\" 2 0 \"D\" 1\n"
} -returnCodes error -result {line 3: a device line whose terminals are not NAME LENGTH ATTRIBUTES}

test gates-unmatched "a device of the extraction on no gate can't be judged" -body {
    set g [row_gates]
    dict set g X {200 80 GA S DA}
    set layers [list ptapdiff $::ring nmos [rects_of [row_gates]]]
    layout_check::check_cell [decl] [mag_text $layers] [ext_text [dict values $g]] 0.01
} -returnCodes error -result {the extraction's sg13_lv_nmos at (200, 80) lies on no gate of its kind}

test gates-no-device "a gate with no device in the extraction can't be judged" -body {
    set g [row_gates]
    set e [ext_text [dict values [dict remove $g DR]]]
    layout_check::check_cell [decl] [mag_text [list ptapdiff $::ring nmos [rects_of $g]]] $e 0.01
} -returnCodes error -result {the gate at (270, 40) has no device in the extraction}

# --- guard rings, each just inside and just past

test ring-gap "a ring cut by one grid step (5 nm) is open" -body {
    set r [lrange $::ring 0 2]
    lappend r {290 10 300 60} {290 61 300 110}
    judge [row_gates] [list ptapdiff $r]
} -result {{the ptap guard ring is not one closed loop (1 piece of ptap, none closed)}}

test ring-abut "a ring whose two pieces meet edge to edge is closed" -body {
    set r [lrange $::ring 0 2]
    lappend r {290 10 300 60} {290 60 300 110}
    judge [row_gates] [list ptapdiff $r]
} -result {}

test ring-corner "a ring whose pieces meet only at a corner point is open" -body {
    # the top side ends where the right side begins: they share the point (290, 110) only
    set r [list {0 0 300 10} {0 110 290 120} {0 10 10 110} {290 10 300 110}]
    judge [row_gates] [list ptapdiff $r]
} -result {{the ptap guard ring is not one closed loop (1 piece of ptap, none closed)}}

test ring-contacts "tap contacts count as the ring's tap" -body {
    set r [lrange $::ring 0 2]
    judge [row_gates] [list ptapdiff $r ptapdiffcont {{290 10 300 110}}]
} -result {}

test ring-two-holes "a ring with a bar across it is not one loop" -body {
    judge [row_gates] [list ptapdiff [concat $::ring {{10 80 290 85}}]]
} -result {{the ptap guard ring is not one loop: it has 2 holes}}

test ring-gate-outside "a gate outside the ring" -body {
    set g [row_gates]
    dict set g DX {310 40 VSS VSS VSS}
    judge $g [list ptapdiff $::ring]
} -result {{the ptap guard ring does not enclose every gate (6 of 7 inside)}}

# Two closed ptap rings, one around the left two gates and one around the right four: the
# reason names the larger count whichever ring comes first in the file.
foreach {order taps} [list \
        forward [concat [ring 5 30 95 70] [ring 97 30 295 70]] \
        reverse [concat [ring 97 30 295 70] [ring 5 30 95 70]]] {
    test ring-best-$order "two rings, each around part of the row ($order)" -body {
        set g [row_gates]
        dict set g A1 {60 40 GA S DA}
        judge $g [list ptapdiff $taps] [decl -centroid {}]
    } -result {{the ptap guard ring does not enclose every gate (4 of 6 inside)}}
}

test ring-none "no ptap at all" -body {
    judge [row_gates] {}
} -result {{no ptap guard ring: the cell holds no ptap}}

test ring-ntap-around-nmos "an ntap ring around NMOS, declared ptap" -body {
    judge [row_gates] [list ntapdiff $::ring]
} -result {{no ptap guard ring: the cell holds no ptap} {6 NMOS gates sit in an ntap ring (NMOS needs ptap)}}

test ring-declared-unsuited "an NMOS cell declared with an ntap ring" -body {
    judge [row_gates] [list ntapdiff $::ring] [decl -rings n]
} -result {{6 NMOS gates sit in an ntap ring (NMOS needs ptap)}}

test ring-pmos-nested "PMOS in an ntap ring inside a ptap ring" -body {
    judge [row_gates] [list ntapdiff $::ring ptapdiff [ring -30 -30 330 150]] [decl -rings {n p}] pmos
} -result {}

test ring-pmos-swapped "PMOS whose ptap ring sits inside the ntap ring, declared n then p" -body {
    judge [row_gates] [list ptapdiff $::ring ntapdiff [ring -30 -30 330 150]] [decl -rings {n p}] pmos
} -result {{the ptap guard ring does not enclose every gate and the ntap guard ring (6 of 7 inside)} {6 PMOS gates sit in a ptap ring (PMOS needs ntap)}}

test ring-other-gate "a gate of a device the library does not draw" -body {
    judge [row_gates] [list ptapdiff $::ring pvaractor {{200 80 210 90}}]
} -result {{it holds gates of pvaractor, a device that the library does not draw}}

# --- dummies at both row ends, in both orders of the extraction

foreach order {forward reverse} {
    test dummy-right-$order "no dummy at the right end ($order)" -body {
        judge [dict remove [row_gates] DR] [list ptapdiff $::ring] {} nmos $order
    } -result {{row 1 of 1 (y 0.200 to 0.300 um): the right-end gate (x 0.850 um) is not a dummy (gate GA, source and drain DA S)}}
    test dummy-left-$order "no dummy at the left end ($order)" -body {
        judge [dict remove [row_gates] DL] [list ptapdiff $::ring] {} nmos $order
    } -result {{row 1 of 1 (y 0.200 to 0.300 um): the left-end gate (x 0.500 um) is not a dummy (gate GA, source and drain S DA)}}
}

test dummy-tied-elsewhere "a dummy whose gate, source and drain share a net other than the rail" -body {
    set g [row_gates]
    dict set g DR {270 40 X X X}
    judge $g [list ptapdiff $::ring]
} -result {}

test dummy-half-tied "a device with gate and one terminal on the rail is no dummy" -body {
    set g [row_gates]
    dict set g DR {270 40 VSS VSS S}
    judge $g [list ptapdiff $::ring]
} -match glob -result {{row 1 of 1 * the right-end gate (x 1.400 um) is not a dummy (gate VSS, source and drain VSS S)}}

test dummy-size "a right-end dummy one grid step shorter than the units fails; its own shape passes" -body {
    set g [row_gates]
    set taps [list ptapdiff $::ring]
    set d [decl]
    set small [list {*}[lrange [rects_of [dict remove $g DR]] 0 end] {270 40 280 59}]
    set short [layout_check::check_cell $d [mag_text [concat $taps [list nmos $small]]] \
        [ext_text [dict values $g]] 0.01]
    list $short [judge $g $taps]
} -result {{{row 1 of 1 (y 0.200 to 0.300 um): the right-end dummy's gate (0.050 x 0.095 at 0.200 um) is not the shape of the nearest unit's (0.050 x 0.100 at 0.200 um)}} {}}

test dummy-size-left "a left-end dummy one grid step longer than the units fails" -body {
    set g [row_gates]
    set big [list {16 40 27 60} {*}[lrange [rects_of [dict remove $g DL]] 0 end]]
    layout_check::check_cell [decl] [mag_text [list ptapdiff $::ring nmos $big]] \
        [ext_text [dict values $g]] 0.01
} -result {{row 1 of 1 (y 0.200 to 0.300 um): the left-end dummy's gate (0.055 x 0.100 at 0.200 um) is not the shape of the nearest unit's (0.050 x 0.100 at 0.200 um)}}

test dummy-second-row "two rows: the upper one lacks its left dummy" -body {
    set g [row_gates]
    dict set g U1 {100 80 GA S DA}
    dict set g U2 {270 80 VSS VSS VSS}
    judge $g [list ptapdiff $::ring] [decl -centroid {}]
} -result {{row 2 of 2 (y 0.400 to 0.500 um): the left-end gate (x 0.500 um) is not a dummy (gate GA, source and drain S DA)}}

test dummy-none-with-gates "a cell declared with no gate that holds gates" -body {
    judge [row_gates] [list ptapdiff $::ring] [decl -dummies none -centroid {}]
} -result {{declared with no gate, but it holds 6}}

test dummy-ends-no-gates "a cell declared with dummies that holds no gate" -body {
    layout_check::check_cell [decl -centroid {}] [mag_text [list ptapdiff $::ring]] [ext_text {}] 0.01
} -result {{declared with dummies at the row ends, but it holds no gate}}

# --- centroids: one grid step passes, one and a half fails, in each direction

test centroid-one-step-right "B's centroid one step (5 nm) right of A's passes" -body {
    judge [row_gates 2] [list ptapdiff $::ring]
} -result {}

test centroid-one-step-left "B's centroid one step left of A's passes" -body {
    judge [row_gates -2] [list ptapdiff $::ring]
} -result {}

test centroid-past-left "A's centroid 7.5 nm left of B's fails" -body {
    judge [row_gates 3] [list ptapdiff $::ring]
} -match glob -result {{pair A B: the gate-area centroid of A lies 0.00? um left of B's (limit 0.005 um)}}

test centroid-past-right "A's centroid 7.5 nm right of B's fails" -body {
    judge [row_gates -3] [list ptapdiff $::ring]
} -match glob -result {{pair A B: the gate-area centroid of A lies 0.00? um right of B's (limit 0.005 um)}}

test centroid-past-y "A's centroid 7.5 nm below B's fails; one step above passes" -body {
    set g [row_gates]
    dict set g B2 {140 43 GB DB S}
    set below [judge $g [list ptapdiff $::ring]]
    dict set g B2 {140 38 GB DB S}
    list $below [judge $g [list ptapdiff $::ring]]
} -match glob -result {{{pair A B: the gate-area centroid of A lies 0.00? um below B's (limit 0.005 um)}} {}}

test centroid-no-device "a declared device with no gate" -body {
    judge [row_gates] [list ptapdiff $::ring] [decl -devices {A {g GA d DA} B {g GC}}]
} -result {{device B (gate GC) has no gate in the layout}}

# --- found by probing the check (each was a wrong verdict before its fix)

test probe-psd-ring "a ring of Magic's psd and psc (the tiler's substrate tie) is a ptap ring" -body {
    set r [lrange $::ring 0 2]
    judge [row_gates] [list psubdiff $r psubdiffcont {{290 10 300 110}}]
} -result {}

test probe-nsd-ring "PMOS in a ring of nsd inside one of psd" -body {
    judge [row_gates] [list nsubdiff $::ring psubdiff [ring -30 -30 330 150]] [decl -rings {n p}] pmos
} -result {}

test probe-other-devices "devices that are no MOS (a MIM capacitor, an rppd) are left alone" -body {
    set g [row_gates]
    set e [ext_text [dict values $g]]
    append e "device msubckt cap_cmim 200 80 201 81 w=100 l=100 \"VSS\" \"T\" 400 0 \"B\" 400 0\n"
    append e "device rsubckt rppd 220 80 221 81 w=100 l=500 \"VSS\" \"R1\" 100 0 \"R2\" 100 0\n"
    layout_check::check_cell [decl] [mag_text [list ptapdiff $::ring nmos [rects_of $g]]] $e 0.01
} -result {}

test probe-hv-gate "a thick-oxide gate is reported, not taken for a matching error" -body {
    set g [row_gates]
    set e [ext_text [dict values $g]]
    append e "device msubckt sg13_hv_nmos 200 80 201 81 l=10 w=20 \"VSS\" \"H\" 20 0 \"H1\" 10 0 \"H2\" 10 0\n"
    layout_check::check_cell [decl] \
        [mag_text [list ptapdiff $::ring nmos [rects_of $g] hvnmos {{200 80 210 100}}]] $e 0.01
} -result {{it holds gates of hvnmos, a device that the library does not draw}}

test probe-rings-pp "two ptap rings one inside the other, declared p p" -body {
    judge [row_gates] [list ptapdiff [concat $::ring [ring -30 -30 330 150]]] [decl -rings {p p}]
} -result {}

foreach decl_rings {{n p n} {n p}} {
    test probe-rings-npn-[join $decl_rings {}] "PMOS in ntap, ptap, ntap rings, declared $decl_rings" -body {
        judge [row_gates] [list ntapdiff [concat $::ring [ring -60 -60 360 180]] \
            ptapdiff [ring -30 -30 330 150]] [decl -rings $decl_rings] pmos
    } -result {}
}

test probe-two-groups "two groups side by side at one height, with no dummy between them" -body {
    set g [dict create DL {16 40 VSS VSS VSS} A1 {40 40 GA S DA} B1 {60 40 GB S DB} \
        A2 {600 40 GA DA S} B2 {620 40 GB DB S} DR {700 40 VSS VSS VSS}]
    judge $g [list ptapdiff [ring 0 0 800 120]] [decl -centroid {}]
} -result {{row 1 of 2 (y 0.200 to 0.300 um): the right-end gate (x 0.350 um) is not a dummy (gate GB, source and drain S DB)} {row 2 of 2 (y 0.200 to 0.300 um): the left-end gate (x 3.000 um) is not a dummy (gate GA, source and drain DA S)}}

# The widest space between neighbours in a row is 2 um, 400 units: a dummy 400 units from
# the last unit (which ends at 170) is its neighbour, one 401 units away is not.
foreach {name x result} {
    at-limit   570 {}
    past-limit 571 {{row 1 of 2 (y 0.200 to 0.300 um): the right-end gate (x 0.850 um) is not a dummy (gate GA, source and drain DA S)}}
} {
    test probe-far-dummy-$name "a right-end dummy [expr {$x - 170}] units from the last unit" -body {
        set g [row_gates]
        dict set g DR [list $x 40 VSS VSS VSS]
        judge $g [list ptapdiff [ring 0 0 700 120]]
    } -result $result
}

test probe-staggered "an upper row that overlaps a dummy's height only in part is a row of its own" -body {
    set g [row_gates]
    dict set g DM {60 55 VSS VSS VSS}
    dict set g U1 {100 70 GA S DA}
    dict set g U0 {80 70 VSS VSS VSS}
    judge $g [list ptapdiff [ring 0 0 300 130]] [decl -centroid {}]
} -result {{row 3 of 3 (y 0.350 to 0.450 um): the right-end gate (x 0.550 um) is not a dummy (gate GA, source and drain S DA)}}

# The same row turned a quarter: horizontal gates (l along y, w along x) in a column.
proc turned {gates} {
    set out [dict create]
    dict for {k v} $gates {
        lassign $v x y g t1 t2
        dict set out $k [list $y $x $g $t1 $t2]
    }
    return $out
}
proc judge_turned {gates} {
    set rects {}
    dict for {k v} $gates {
        lassign $v x y
        lappend rects [list $x $y [expr {$x+20}] [expr {$y+10}]]
    }
    set e [ext_text [dict values $gates]]
    layout_check::check_cell [decl] [mag_text [list ptapdiff [ring 0 0 120 300] nmos $rects]] $e 0.01
}

test probe-turned "a row of horizontal gates (a tile turned a quarter) passes" -body {
    judge_turned [turned [row_gates]]
} -result {}

test probe-turned-top "the turned row without its top dummy" -body {
    judge_turned [turned [dict remove [row_gates] DR]]
} -result {{row 1 of 1 (x 0.200 to 0.300 um): the top-end gate (y 0.850 um) is not a dummy (gate GA, source and drain DA S)}}

test probe-mixed "an NMOS row and a PMOS row in one ptap ring" -body {
    set n [row_gates]
    set p [dict create P1 {16 80 VDD VDD VDD} P2 {100 80 GP S2 DP} P3 {270 80 VDD VDD VDD}]
    set layers [list ptapdiff [ring 0 0 300 130] nmos [rects_of $n] pmos [rects_of $p]]
    set e [ext_text [dict values $n]]
    append e [join [lrange [split [ext_text [dict values $p] sg13_lv_pmos] \n] 7 end] \n]
    layout_check::check_cell [decl] [mag_text $layers] $e 0.01
} -result {{3 PMOS gates sit in a ptap ring (PMOS needs ntap)}}

test probe-bar-between-rows "a tap bar between two rows makes two holes, each with a row" -body {
    set g [row_gates]
    foreach {k v} [row_gates] {
        lassign $v x y gn t1 t2
        dict set g U$k [list $x 90 $gn $t1 $t2]
    }
    judge $g [list ptapdiff [concat [ring 0 0 300 130] {{10 70 290 80}}]]
} -result {{the ptap guard ring is not one loop: it has 2 holes}}

test probe-same-selectors "a pair whose two declarations choose the same gates" -body {
    judge [row_gates] [list ptapdiff $::ring] [decl -devices {A {g GA} B {g GA d DA}}]
} -result {{pair A B: 2 gates are both devices' (their declarations choose the same gates)}}

test probe-l-shaped-dummy "an L-shaped dummy gate with the box of a unit's is of another area" -body {
    set g [row_gates]
    set rects [lrange [rects_of [dict remove $g DR]] 0 end]
    lappend rects {270 40 280 50} {270 50 275 60}
    layout_check::check_cell [decl] [mag_text [list ptapdiff $::ring nmos $rects]] \
        [ext_text [dict values $g]] 0.01
} -result {{row 1 of 1 (y 0.200 to 0.300 um): the right-end dummy's gate (0.050 x 0.100 at 0.200 um, of another area) is not the shape of the nearest unit's (0.050 x 0.100 at 0.200 um)}}

test probe-shifted-dummy "a dummy 20 nm higher than the units" -body {
    set g [row_gates]
    dict set g DR {270 44 VSS VSS VSS}
    judge $g [list ptapdiff $::ring]
} -result {{row 1 of 1 (y 0.200 to 0.320 um): the right-end dummy's gate (0.050 x 0.100 at 0.220 um) is not the shape of the nearest unit's (0.050 x 0.100 at 0.200 um)}}

# --- declarations

proc declare_text {text} {
    set f [file join $::testdir decl_case.tcl]
    set h [open $f w]; puts $h $text; close $h
    layout_check::declarations $f
}

test decl-ok "a declaration is read with its defaults" -body {
    dict get [declare_text {declare c1 -rings {n p} -dummies ends}] c1
} -result {-devices {} -centroid {} -rings {n p} -dummies ends}

foreach {name text result} {
    unknown-option {declare c1 -rings p -dummies ends -ring p}
        {*c1: unknown option '-ring'*}
    no-rings       {declare c1 -dummies ends}
        {*c1: -rings is not declared}
    bad-ring       {declare c1 -rings x -dummies ends}
        {*c1: guard ring 'x' is neither p (ptap) nor n (ntap)}
    bad-dummies    {declare c1 -rings p -dummies some}
        {*c1: -dummies 'some' is neither ends nor none}
    twice          {declare c1 -rings p -dummies ends; declare c1 -rings p -dummies ends}
        {*c1 is declared twice}
    undeclared-dev {declare c1 -rings p -dummies ends -devices {A {g GA}} -centroid {{A B}}}
        {*c1: centroid pair 'A B' names an undeclared device B}
    bad-selector   {declare c1 -rings p -dummies ends -devices {A {d DA}}}
        {*c1: device A is not chosen by {g NET ?d NET?}}
} {
    test decl-$name "a declaration that fails: $name" -body {
        declare_text $text
    } -returnCodes error -match glob -result $result
}

test decl-cell-name "a cell name of other than letters, digits and _ is refused" -body {
    declare_text {declare lp.v2 -rings p -dummies ends}
} -returnCodes error -match glob -result {*cell name 'lp.v2' is not letters, digits and _ only}

test decl-missing "a missing declaration file fails" -body {
    layout_check::declarations [file join $::testdir no_such_structure.tcl]
} -returnCodes error -match glob -result {can't read the declarations *}

# ---------------------------------------------------------------------------------------
# Magic: the built cells, then the planted cases.

# Runs the check by Magic on a folder with a declaration file; returns {exit-status lines}
# with the lines that start PASS or FAIL and the count line.
# The via selector: gates on g met by walking from a net through sources and drains, over
# nets that carry no label ('#' in Magic's names) only.
set ::chain_regions [list \
    [dict create gate IN terms {OUT1 a1#}] [dict create gate IN terms {a1# n1#}] \
    [dict create gate IN terms {n1# S}] [dict create gate VB terms {n1# S}] \
    [dict create gate IN terms {IN b1#}] [dict create gate IN terms {b1# S}] \
    [dict create gate IN terms {S c1#}]]
test via-chain "via OUT1 takes the output's chain on IN, not the reference's, not past S" -body {
    layout_check::pick $::chain_regions {g IN via OUT1}
} -result {0 1 2}
test via-reference "via IN takes the reference's chain" -body {
    layout_check::pick $::chain_regions {g IN via IN}
} -result {4 5}
test via-gate-net "via OUT1 with g VB takes only the VB gate on the chain" -body {
    layout_check::pick $::chain_regions {g VB via OUT1}
} -result {3}
test via-d-both "a device chosen by both d and via is refused" -body {
    set layout_check::decls [dict create]
    list [catch {structure::declare lcx -rings p -dummies ends -devices {A {g IN d IN via IN}}} msg] $msg
} -result {1 {lcx: device A: d and via both given}}

proc check_run {gdsdir structure work} {
    set envs [dict create LAYOUT_CHECK_GDS $gdsdir LAYOUT_CHECK_STRUCTURE $structure \
        LAYOUT_CHECK_DIR $work]
    set saved {}
    dict for {k v} $envs { set ::env($k) $v }
    set code [catch {
        exec sh -c "cd [list $::root] && magic -dnull -noconsole -rcfile [list $::magicrc] checks/layout_check.tcl 2>&1 </dev/null"
    } out]
    foreach k [dict keys $envs] { unset ::env($k) }
    set lines {}
    foreach line [split $out \n] {
        if {[regexp {^(PASS|FAIL) |^\d+ passed, \d+ failed$} $line]} { lappend lines $line }
    }
    return [list $code $lines]
}

test built-cells "the built cells of layout/cells.tcl pass, exit 0" -body {
    check_run build/gds layout/structure.tcl [file join $::testdir layout_check built]
} -result {0 {{PASS chargepump} {PASS chargepump_mirror_n} {PASS chargepump_mirror_p} {PASS guard_ring} {PASS mirror_n_124} {PASS mirror_n_bias} {PASS mirror_p_bias} {PASS mirror_p_ota} {PASS pair_cc_n} {PASS pair_cc_p} {PASS pair_cc_p_min} {PASS pair_id_n} {PASS pair_id_n_min} {PASS pair_id_p} {PASS stack_n} {PASS varactor} {16 passed, 0 failed}}}

# The planted cases: script (in tests/cases/layout_check unless it names its folder), cell.
set case_dir [file join $::testdir layout_check gds]
file delete -force $case_dir
file mkdir $case_dir
set planted {
    ring_side_removed lc_ring_open
    ntap_ring_nmos    lc_ntap_nmos
    no_right_dummy    lc_no_right_dummy
    no_left_dummy     lc_no_left_dummy
    cc_swap_right     lc_cc_right
    cc_swap_left      lc_cc_left
    cc_clean          lc_cc4
    id_as_centroid    lc_id_as_cc
    nested_pmos       lc_nested
    undeclared        lc_undeclared
    two_tops          lc_two
    empty             lc_empty
    ../empty_lvs/ring_two_pieces guard_ring
    mirror_off_centre lc_mirror_off
    stack_no_dummy    lc_stack_no_dummy
    varactor_no_dummy lc_varactor_no_dummy
}
set ::built_cases {}
foreach {script cell} $planted {
    set out [magic_run tests/build_case.tcl [dict create \
        CASE_SCRIPT [file join $cases $script.tcl] CASE_CELL $cell \
        CASE_GDS [file join $case_dir $cell.gds]]]
    if {[llength [tagged $out CASE]] && ![llength [tagged $out "CASE ERROR"]]} {
        lappend ::built_cases $cell
    }
}
file copy -force [file join $cases garbled_gds.txt] [file join $case_dir lc_garbled.gds]
file copy -force [file join $case_dir lc_cc4.gds] [file join $case_dir lc.bad.gds]

# GDS records: {type bytes} each, in file order (a record is a 2-byte length, a 1-byte type
# and a 1-byte data type; type 3 is UNITS, 4 ENDLIB).
proc gds_records {file} {
    set f [open $file rb]; set data [read $f]; close $f
    set out {}
    set at 0
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu len type
        if {$len < 4} break
        lappend out [list $type [string range $data $at [expr {$at + $len - 1}]]]
        incr at $len
    }
    return $out
}

# Appends the structures of file extra to file target, before target's ENDLIB.
proc gds_append {target extra} {
    set head {}
    foreach r [gds_records $target] {
        if {[lindex $r 0] == 4} break
        append head [lindex $r 1]
    }
    set body {}
    set past_units 0
    foreach r [gds_records $extra] {
        if {[lindex $r 0] == 4} break
        if {$past_units} { append body [lindex $r 1] }
        if {[lindex $r 0] == 3} { set past_units 1 }
    }
    set f [open $target wb]
    puts -nonewline $f $head$body[binary format Sucu 4 4 0]
    close $f
}
if {[file exists [file join $case_dir lc_two.gds]] && [file exists [file join $case_dir lc_undeclared.gds]]} {
    gds_append [file join $case_dir lc_two.gds] [file join $case_dir lc_undeclared.gds]
}

test cases-built "every planted case is drawn" -body {
    lsort $::built_cases
} -result [lsort [dict values $planted]]

set ::case_run [check_run $case_dir [file join $cases structure.tcl] \
    [file join $::testdir layout_check cases]]
proc case_line {cell} {
    foreach line [lindex $::case_run 1] {
        if {$line eq "PASS $cell" || [string first "FAIL $cell: " $line] == 0} { return $line }
    }
    return ""
}

set G $case_dir
# The figures of these lines, by hand from the tiler's geometry (layout/tile_pair.tcl) at
# W = 2 um, L = 4 um, two fingers a unit: a contact column is sd = 2 Cnt.f + Cnt.a = 0.38 um,
# the finger pitch L + sd = 4.38 um, the unit step two pitches, 8.76 um. The first unit
# starts after the one-finger dummy (4.38 + 0.38 = 4.76 um) and Act.b (0.21 um), at 4.97 um;
# its first gate at 4.97 + 0.38 = 5.35 um. The fourth unit starts at 4.97 + 3 x 8.76 =
# 31.25 um; its second gate ends at 31.25 + 0.38 + 4.38 + 4 = 40.01 um. Interdigitated A B
# A B puts A one step (8.76 um) left of B; a swap of two neighbours in one row of the
# four-unit centroid moves A by half a step (4.38 um) against B.
foreach {cell result} [list \
    lc_ring_open      {FAIL lc_ring_open: the ptap guard ring is not one closed loop (1 piece of ptap, none closed)} \
    guard_ring        {FAIL guard_ring: the ptap guard ring is not one closed loop (2 pieces of ptap, none closed)} \
    lc_ntap_nmos      {FAIL lc_ntap_nmos: no ptap guard ring: the cell holds no ptap; 10 NMOS gates sit in an ntap ring (NMOS needs ptap)} \
    lc_no_right_dummy {FAIL lc_no_right_dummy: row 1 of 1 (y 0.000 to 2.000 um): the right-end gate (x 40.010 um) is not a dummy (gate GB, source and drain DB S)} \
    lc_no_left_dummy  {FAIL lc_no_left_dummy: row 1 of 1 (y 0.000 to 2.000 um): the left-end gate (x 5.350 um) is not a dummy (gate GA, source and drain S DA)} \
    lc_cc_right       {FAIL lc_cc_right: pair A B: the gate-area centroid of A lies 4.380 um right of B's (limit 0.005 um)} \
    lc_cc_left        {FAIL lc_cc_left: pair A B: the gate-area centroid of A lies 4.380 um left of B's (limit 0.005 um)} \
    lc_id_as_cc       {FAIL lc_id_as_cc: pair A B: the gate-area centroid of A lies 8.760 um left of B's (limit 0.005 um)} \
    lc_mirror_off     {FAIL lc_mirror_off: pair A O1: the gate-area centroid of A lies 2.970 um left of O1's (limit 0.005 um)} \
    lc_varactor_no_dummy {FAIL lc_varactor_no_dummy: row 1 of 1 (y 0.000 to 1.000 um): the left-end gate (x 3.350 um) is not a dummy (gate NODE, source and drain VCTRL VCTRL)} \
    lc_cc4            {PASS lc_cc4} \
    lc_nested         {PASS lc_nested} \
    lc_garbled        "FAIL lc_garbled: can't be checked: not a layout of lc_garbled: Magic read no cell lc_garbled from $G/lc_garbled.gds" \
    lc_missing        "FAIL lc_missing: declared in [file join $cases structure.tcl] but not built (no $G/lc_missing.gds)" \
    lc_undeclared     "FAIL lc_undeclared: built ($G/lc_undeclared.gds) but not declared in [file join $cases structure.tcl]" \
    lc_two            "FAIL lc_two: can't be checked: $G/lc_two.gds holds other top cells than lc_two: lc_undeclared" \
    lc_empty          "FAIL lc_empty: can't be checked: the cell is empty: it holds no layout" \
    lc.bad            "FAIL lc.bad: its name is not letters, digits and _ only, which the check reads" \
] {
    test case-$cell "planted case $cell: its own line" -body {
        case_line $cell
    } -result $result
}

# The stack's left-end gate is a diode column's: gate VB, its source S and its inner node
# (a net Magic names, with a '#').
test case-lc_stack_no_dummy "planted case lc_stack_no_dummy: its own line" -body {
    regexp {^FAIL lc_stack_no_dummy: row 1 of 1 \(y 0\.000 to 2\.000 um\): the left-end gate \(x 1\.480 um\) is not a dummy \(gate VB, source and drain (S \S+#|\S+# S)\)$} \
        [case_line lc_stack_no_dummy]
} -result 1

test cases-count "the case run: 2 passed, 17 failed, exit 1" -body {
    list [lindex $::case_run 0] [lindex $::case_run 1 end]
} -result {1 {2 passed, 17 failed}}

# Exit status, one condition at a time: a folder of the clean case alone, then with each
# fault beside it.
proc folder {name cells} {
    set d [file join $::testdir layout_check $name]
    file delete -force $d
    file mkdir $d
    foreach c $cells { file copy [file join $::case_dir $c.gds] $d }
    return $d
}

test exit-clean "the clean case alone: exit 0" -body {
    check_run [folder one {lc_cc4}] [file join $cases structure_one.tcl] [file join $::testdir layout_check w1]
} -result {0 {{PASS lc_cc4} {1 passed, 0 failed}}}

test exit-missing "a declared cell not built: exit 1" -body {
    lassign [check_run [folder missing {lc_cc4}] [file join $cases structure_missing.tcl] \
        [file join $::testdir layout_check w2]] code lines
    list $code [lindex $lines end]
} -result {1 {1 passed, 1 failed}}

test exit-undeclared "a built cell not declared: exit 1" -body {
    lassign [check_run [folder undeclared {lc_cc4 lc_undeclared}] [file join $cases structure_one.tcl] \
        [file join $::testdir layout_check w3]] code lines
    list $code [lindex $lines end]
} -result {1 {1 passed, 1 failed}}

test exit-garbled "a file that is not a layout: exit 1" -body {
    lassign [check_run [folder garbled {lc_cc4 lc_garbled}] [file join $cases structure_garbled.tcl] \
        [file join $::testdir layout_check w4]] code lines
    list $code [lindex $lines end]
} -result {1 {1 passed, 1 failed}}

# A listed miss (tests/misses): a cell that places its matched pair one level down. Magic
# drops the labels of the cells that it flattens on input, so the inner pair's nets have no
# names in the top cell and the declared devices are found nowhere; the case should pass.
test nested-centroid "a nested PMOS centroid pair, its devices chosen by the inner net names" -body {
    check_run [folder nested {lc_nested}] [file join $cases structure_nested.tcl] \
        [file join $::testdir layout_check w6]
} -result {0 {{PASS lc_nested} {1 passed, 0 failed}}}

test exit-declarations "a declaration file it can't take: exit 1" -body {
    check_run [folder bad {lc_cc4}] [file join $cases structure_bad.tcl] [file join $::testdir layout_check w5]
} -match glob -result {1 {{FAIL declarations: declarations * lc_cc4: guard ring 'x' is neither p (ptap) nor n (ntap)} {0 passed, 1 failed}}}

cleanupTests
