# The layout check: guard rings, row-end dummies and centroid pairs of each built cell
# against its declaration in layout/structure.tcl, run by Magic (`make check-layout`). The
# procedures above the last section are plain Tcl, which the tests run in tclsh; the last
# section runs only inside Magic.

set _here [file dirname [file normalize [info script]]]
source [file join $_here geom.tcl]
source [file join $_here ext.tcl]

namespace eval layout_check {
    variable tap_layers  {p {psubdiff psubdiffcont ptapdiff ptapdiffcont}
                          n {nsubdiff nsubdiffcont ntapdiff ntapdiffcont}}
    variable tap_name    {p ptap n ntap}
    # gate layer -> device type and the model the extraction gives it
    variable gate_layers {nmos {n sg13_lv_nmos} pmos {p sg13_lv_pmos}}
    # gates of the kit's other MOS devices, which this library does not draw
    variable other_gates {hvnmos hvpmos hvnmosesd hvpmosesd varactor pvaractor}
    # the MIM and its top-plate contacts, as Magic writes them in a .mag
    variable mim_layers  {mimcap mimcapcontact}
    variable dev_name    {n NMOS p PMOS}
    variable need_tap    {n p p n}     ;# device type -> the tap type of its ring
    variable tolerance   0.005         ;# um: one step of the manufacturing grid
    variable row_gap     2.0           ;# um: the widest space between neighbours in a row
    variable decls       {}
}

# ---------------------------------------------------------------------------------------
# Declarations. The check reads layout/structure.tcl inside namespace structure, where it
# calls declare (structure::declare) once a cell:
#
#   declare CELL -rings {n p} -dummies ends|none \
#       ?-devices {A {g GA d DA} B {g GB d DB}}? ?-centroid {{A B} ...}? \
#       ?-caps {A {t C1 b VSS} D {t VSS b VSS}} -capring D?
#
# -rings    the guard rings from the inside out, each p (ptap) or n (ntap);
# -dummies  ends: every row of gates has a dummy at each end; none: the cell has no gate;
# -devices  named devices, each chosen by its gate net (g) and, where given, a net of its
#           source or drain (d), or a net that its series chain reaches (via): the gates on
#           g met by walking from that net through the devices' sources and drains, across
#           nets that carry no label (Magic names them with a '#'), as a chain of units in
#           series, its halves joined by a node of their own, is met from its output;
# -caps     named groups of MIM capacitor units, each chosen by its top-plate net (t) and,
#           where given, its bottom-plate net (b);
# -capring  the group of the dummy units that must fill the border of the cell's array;
# -centroid pairs of named devices whose gate-area centroids must coincide, or of cap
#           groups whose MIM-area centroids must.

namespace eval structure {}

proc structure::declare {cell args} {
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        error "cell name '$cell' is not letters, digits and _ only"
    }
    set d [dict create -devices {} -centroid {}]
    if {[llength $args] % 2} { error "$cell: options come in pairs" }
    foreach {k v} $args {
        if {$k ni {-rings -dummies -devices -centroid -caps -capring}} {
            error "$cell: unknown option '$k' (known: -rings, -dummies, -devices, -centroid, -caps, -capring)"
        }
        dict set d $k $v
    }
    foreach k {-rings -dummies} {
        if {![dict exists $d $k]} { error "$cell: $k is not declared" }
    }
    if {[dict exists $layout_check::decls $cell]} { error "$cell is declared twice" }
    set rings [dict get $d -rings]
    if {![llength $rings]} { error "$cell: -rings is empty" }
    foreach r $rings {
        if {$r ni {p n}} { error "$cell: guard ring '$r' is neither p (ptap) nor n (ntap)" }
    }
    if {[dict get $d -dummies] ni {ends none}} {
        error "$cell: -dummies '[dict get $d -dummies]' is neither ends nor none"
    }
    set devs [dict get $d -devices]
    if {[catch {dict size $devs}]} { error "$cell: -devices is not NAME SELECTOR pairs" }
    dict for {name sel} $devs {
        if {[catch {dict size $sel}] || ![dict exists $sel g]} {
            error "$cell: device $name is not chosen by {g NET ?d NET?}"
        }
        foreach k [dict keys $sel] {
            if {$k ni {g d via}} { error "$cell: device $name: unknown key '$k' (g, d or via)" }
        }
        if {[dict exists $sel d] && [dict exists $sel via]} { error "$cell: device $name: d and via both given" }
    }
    set caps {}
    if {[dict exists $d -caps]} {
        set caps [dict get $d -caps]
        if {[catch {dict size $caps}] || ![dict size $caps]} { error "$cell: -caps is not NAME SELECTOR pairs" }
        dict for {name sel} $caps {
            if {[catch {dict size $sel}] || ![dict exists $sel t]} {
                error "$cell: cap group $name is not chosen by {t NET ?b NET?}"
            }
            foreach k [dict keys $sel] {
                if {$k ni {t b}} { error "$cell: cap group $name: unknown key '$k' (t or b)" }
            }
            if {[dict exists $devs $name]} { error "$cell: $name is both a device and a cap group" }
        }
        if {![dict exists $d -capring]} { error "$cell: -caps is declared without -capring" }
        if {![dict exists $caps [dict get $d -capring]]} {
            error "$cell: -capring '[dict get $d -capring]' is no declared cap group"
        }
    } elseif {[dict exists $d -capring]} {
        error "$cell: -capring is declared without -caps"
    }
    foreach pair [dict get $d -centroid] {
        if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
            error "$cell: centroid pair '$pair' is not two devices"
        }
        foreach name $pair {
            if {![dict exists $devs $name] && ![dict exists $caps $name]} {
                error "$cell: centroid pair '$pair' names an undeclared device $name"
            }
        }
        if {[dict exists $devs [lindex $pair 0]] != [dict exists $devs [lindex $pair 1]]} {
            error "$cell: centroid pair '$pair' joins a device and a cap group"
        }
    }
    dict set layout_check::decls $cell $d
}

# The declarations of a file: a dict CELL -> options. Errors name the file.
proc layout_check::declarations {file} {
    variable decls
    set decls [dict create]
    if {![file readable $file]} { error "can't read the declarations $file" }
    if {[catch {namespace eval ::structure [list source $file]} msg]} {
        error "declarations $file: $msg"
    }
    return $decls
}

# ---------------------------------------------------------------------------------------
# Readers.

# The rectangles of a flat Magic .mag text: a dict with layers (LAYER -> {{x1 y1 x2 y2}
# ...}) and scale (the file's magscale, {1 1} where it has none: its unit is lambda times
# the first over the second). Raises an error naming the line for a line it does not know,
# for a cell that is not flat, and for a text that is no .mag.
proc layout_check::read_mag {text} {
    set layers [dict create]
    set scale {1 1}
    set layer ""
    set n 0
    set first 1
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        if {$first} {
            if {$line ne "magic"} { error "not a Magic .mag file (line $n)" }
            set first 0
            continue
        }
        if {[regexp {^<<\s+(\S+)\s+>>$} $line -> layer]} continue
        set key [lindex [regexp -inline {^\S+} $line] 0]
        switch -- $key {
            tech - timestamp - rlabel - flabel - port - string {}
            magscale {
                if {![regexp {^magscale\s+([1-9]\d*)\s+([1-9]\d*)$} $line -> a b]} {
                    error "line $n: a magscale line that is not two whole numbers"
                }
                set scale [list $a $b]
            }
            rect {
                if {![regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} $line -> x1 y1 x2 y2]} {
                    error "line $n: a rect line that is not four whole numbers"
                }
                if {$layer eq "" || $layer in {labels properties end}} {
                    error "line $n: a rect outside a layer"
                }
                dict lappend layers $layer [list $x1 $y1 $x2 $y2]
            }
            use { error "line $n: the cell is not flat (it places [lindex $line 1])" }
            default { error "line $n: unknown .mag line '[string range $line 0 40]'" }
        }
    }
    if {$first} { error "not a Magic .mag file (empty)" }
    return [dict create layers $layers scale $scale]
}

# The layers of a .mag in the extraction's unit: Magic writes a .mag in lambda where every
# coordinate allows it and in its finer internal unit otherwise, and extracts in the
# internal unit. lambda is the size of Magic's lambda in um.
proc layout_check::to_unit {mag lambda unit} {
    lassign [dict get $mag scale] a b
    set f [expr {$lambda * $a / $b / $unit}]
    if {$f < 1 - 1e-9 || abs($f - round($f)) > 1e-6} {
        error "the layout's unit ([expr {$lambda * $a / $b}] um) is no whole number of the extraction's ($unit um)"
    }
    set f [expr {round($f)}]
    set out [dict create]
    dict for {layer rects} [dict get $mag layers] {
        dict set out $layer [lmap r $rects {
            lmap v $r { expr {$v * $f} }
        }]
    }
    return $out
}

# ---------------------------------------------------------------------------------------
# Gates: the connected pieces of each gate layer, each matched with the device that the
# extraction finds there. A list of dicts: type (n, p), strips, box {x1 y1 x2 y2}, area,
# sx sy (the sums of area times twice the strip centres), gate, terms, dir (v: a vertical
# gate, its length L along x; h: a horizontal one). Devices of other models are no gates.
# A piece's area and its first moments in x and y, doubled (sums of w (x1 + x2)).
proc layout_check::moments {piece} {
    set area 0; set sx 0; set sy 0
    foreach s $piece {
        lassign $s a b c d
        set w [expr {($c - $a) * ($d - $b)}]
        incr area $w
        set sx [expr {$sx + $w * ($a + $c)}]
        set sy [expr {$sy + $w * ($b + $d)}]
    }
    return [list $area $sx $sy]
}

proc layout_check::gates {mag ext} {
    variable gate_layers
    set regions {}
    set models {}
    dict for {layer tm} $gate_layers {
        lassign $tm type model
        lappend models $model
        if {![dict exists $mag $layer]} continue
        foreach piece [geom::pieces [dict get $mag $layer]] {
            lassign [layout_check::moments $piece] area sx sy
            lappend regions [dict create type $type model $model strips $piece \
                box [geom::bbox $piece] area $area sx $sx sy $sy]
        }
    }
    # the gates by squares of 400 units, each gate in every square its box meets, so that a
    # device is looked for among the gates of its square only
    set size 400
    set squares [dict create]
    for {set i 0} {$i < [llength $regions]} {incr i} {
        lassign [dict get [lindex $regions $i] box] a b c d
        for {set qx [expr {$a / $size}]} {$qx <= $c / $size} {incr qx} {
            for {set qy [expr {$b / $size}]} {$qy <= $d / $size} {incr qy} {
                dict lappend squares "$qx $qy" $i
            }
        }
    }
    foreach d [dict get $ext devices] {
        if {[dict get $d model] ni $models} continue
        set x [expr {[dict get $d x] + 0.5}]
        set y [expr {[dict get $d y] + 0.5}]
        set hit -1
        set key "[expr {[dict get $d x] / $size}] [expr {[dict get $d y] / $size}]"
        set near [expr {[dict exists $squares $key] ? [dict get $squares $key] : {}}]
        foreach i $near {
            if {[geom::inside [dict get [lindex $regions $i] strips] $x $y]} { set hit $i; break }
        }
        if {$hit < 0 || [dict get [lindex $regions $hit] model] ne [dict get $d model]} {
            error "the extraction's [dict get $d model] at ([dict get $d x], [dict get $d y]) lies on no gate of its kind"
        }
        if {[info exists gate($hit)]} {
            error "two devices of the extraction lie on the gate at ([dict get $d x], [dict get $d y])"
        }
        set gate($hit) [dict get $d gate]
        set terms($hit) [dict get $d terms]
        set lw($hit) {}
        foreach k {l w} {
            lappend lw($hit) [expr {[dict exists $d params $k] ? [dict get $d params $k] : ""}]
        }
    }
    set out {}
    set i 0
    foreach r $regions {
        lassign [dict get $r box] a b c d
        if {![info exists gate($i)]} {
            error "the gate at ($a, $b) has no device in the extraction"
        }
        dict set r gate $gate($i)
        dict set r terms $terms($i)
        # a gate whose box is w along x and l along y runs horizontally; any other (a square
        # one too) is taken as vertical
        lassign $lw($i) l w
        set h [expr {[string is integer -strict $l] && [string is integer -strict $w] &&
            $l != $w && $c - $a == $w && $d - $b == $l}]
        dict set r dir [expr {$h ? "h" : "v"}]
        lappend out $r
        incr i
    }
    return $out
}

# A point inside a strip: its centre; inside a gate or a ring: the centre of its first strip.
proc layout_check::strip_point {s} {
    lassign $s a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

proc layout_check::um {v unit} {
    return [format %.3f [expr {$v * $unit}]]
}

# ---------------------------------------------------------------------------------------
# MIM capacitor arrays: the connected pieces of the MIM and its top-plate contacts, each matched
# with the cap_cmim device that the extraction finds there. A list of dicts as gates gives,
# with gate the top-plate net and terms the bottom plate's.
proc layout_check::mims {mag ext} {
    variable mim_layers
    set rects {}
    foreach layer $mim_layers {
        if {[dict exists $mag $layer]} { lappend rects {*}[dict get $mag $layer] }
    }
    set regions {}
    foreach piece [geom::pieces $rects] {
        lassign [layout_check::moments $piece] area sx sy
        lappend regions [dict create strips $piece box [geom::bbox $piece] area $area sx $sx sy $sy]
    }
    foreach d [dict get $ext devices] {
        if {[dict get $d model] ne "cap_cmim"} continue
        set x [expr {[dict get $d x] + 0.5}]
        set y [expr {[dict get $d y] + 0.5}]
        set hit -1
        for {set i 0} {$i < [llength $regions]} {incr i} {
            if {[geom::inside [dict get [lindex $regions $i] strips] $x $y]} { set hit $i; break }
        }
        if {$hit < 0} {
            error "the extraction's cap_cmim at ([dict get $d x], [dict get $d y]) lies on no MIM"
        }
        if {[info exists top($hit)]} {
            error "two devices of the extraction lie on the MIM at ([dict get $d x], [dict get $d y])"
        }
        set top($hit) [dict get $d gate]
        set bottom($hit) [dict get $d terms]
    }
    set out {}
    set i 0
    foreach r $regions {
        lassign [dict get $r box] a b
        if {![info exists top($i)]} { error "the MIM at ($a, $b) has no device in the extraction" }
        dict set r gate $top($i)
        dict set r terms $bottom($i)
        lappend out $r
        incr i
    }
    return $out
}

# The cap groups that choose a MIM, by name.
proc layout_check::cap_groups {region caps} {
    set out {}
    dict for {name sel} $caps {
        if {[layout_check::chosen $region [layout_check::as_gate $sel]]} { lappend out $name }
    }
    return $out
}

# A cap group's selector in the form of a device's: the top plate for the gate, the bottom
# plate for a drain.
proc layout_check::as_gate {sel} {
    set out [dict create g [dict get $sel t]]
    if {[dict exists $sel b]} { dict set out d [dict get $sel b] }
    return $out
}

# One axis of the array's grid, from the units' lower edges along it: the pitch is the most
# common gap between neighbouring positions, the origin the lowest position of the most
# common remainder. Returns {pitch origin}, pitch 0 for a single position. Ties go to the
# smaller gap and the remainder of the lower position.
proc layout_check::grid_axis {values} {
    set distinct [lsort -integer -unique $values]
    if {[llength $distinct] < 2} { return [list 0 [lindex $distinct 0]] }
    set gaps [dict create]
    foreach a [lrange $distinct 0 end-1] b [lrange $distinct 1 end] { dict incr gaps [expr {$b - $a}] }
    set pitch 0; set most 0
    foreach g [lsort -integer [dict keys $gaps]] {
        if {[dict get $gaps $g] > $most} { set pitch $g; set most [dict get $gaps $g] }
    }
    set rests [dict create]
    foreach v [lsort -integer $values] { dict incr rests [expr {$v % $pitch}] }
    set rest ""; set most 0
    dict for {r n} $rests {
        if {$n > $most} { set rest $r; set most $n }
    }
    foreach v $distinct {
        if {$v % $pitch == $rest} { return [list $pitch $v] }
    }
}

proc layout_check::place {x y unit} {
    return "([layout_check::um $x $unit], [layout_check::um $y $unit]) um"
}

# The array's reasons: the MIMs' sizes, their grid and its holes, the groups of the units,
# and the ring group on the array's border. Places are a MIM's lower-left corner.
proc layout_check::cap_reasons {mims caps ring unit} {
    if {![llength $mims]} { return [list "declared with caps, but it holds no MIM"] }
    set reasons {}
    set mims [lsort -integer -index 1 [lsort -integer -index 0 [lmap r $mims {
        lassign [dict get $r box] a b
        list $a $b $r
    }]]]

    # one size
    set sizes [dict create]
    foreach m $mims {
        lassign $m a b r
        lassign [dict get $r box] - - c d
        if {[dict get $r area] != ($c - $a) * ($d - $b)} {
            lappend reasons "the MIM at [layout_check::place $a $b $unit] is not a rectangle"
        }
        dict lappend sizes [list [expr {$c - $a}] [expr {$d - $b}] [dict get $r area]] [list $a $b]
    }
    if {[dict size $sizes] > 1} {
        set order [lsort -command {apply {{p q} {
            expr {[llength [lindex $q 1]] - [llength [lindex $p 1]]}
        }}} [lsort -integer -index {0 2} [lsort -integer -index {0 1} [lsort -integer -index {0 0} \
            [lmap k [dict keys $sizes] { list $k [dict get $sizes $k] }]]]]]
        set parts {}
        foreach s $order {
            lassign $s key places
            lassign $key w h
            set text "[llength $places] of [layout_check::um $w $unit] x [layout_check::um $h $unit] um"
            if {[llength $places] <= 4} {
                append text " (at [join [lmap p $places { layout_check::place {*}$p $unit }] {, }])"
            }
            lappend parts $text
        }
        lappend reasons "the MIMs are not all one size: [join $parts {; }]"
    }

    # the grid and its holes
    lassign [layout_check::grid_axis [lmap m $mims { lindex $m 0 }]] px x0
    lassign [layout_check::grid_axis [lmap m $mims { lindex $m 1 }]] py y0
    set cols 1; set rows 1
    set off {}
    foreach m $mims {
        lassign $m a b r
        set i [expr {$px ? ($a - $x0) / $px : 0}]
        set j [expr {$py ? ($b - $y0) / $py : 0}]
        if {$a != $x0 + $i * $px || $b != $y0 + $j * $py} { lappend off [list $a $b]; continue }
        set at($i,$j) $r
        set cols [expr {max($cols, $i + 1)}]
        set rows [expr {max($rows, $j + 1)}]
    }
    if {[llength $off]} {
        lappend reasons "[llength $off] [expr {[llength $off] == 1 ? "MIM is" : "MIMs are"}] off the\
            array's grid (pitch [layout_check::um $px $unit] um in x, [layout_check::um $py $unit] um in y,\
            from [layout_check::place $x0 $y0 $unit]): at [join [lmap p $off { layout_check::place {*}$p $unit }] {, }]"
    }
    set holes {}
    set border {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $cols} {incr i} {
            set x [expr {$x0 + $i * $px}]
            set y [expr {$y0 + $j * $py}]
            set where "row [expr {$j + 1}], column [expr {$i + 1}] at [layout_check::place $x $y $unit]"
            if {![info exists at($i,$j)]} { lappend holes $where; continue }
            set groups [layout_check::cap_groups $at($i,$j) $caps]
            if {($i == 0 || $j == 0 || $i == $cols - 1 || $j == $rows - 1) && $ring ni $groups} {
                set of [expr {[llength $groups] ? "group [join $groups { and }]" : "no group"}]
                lappend border "$where ($of, top plate [dict get $at($i,$j) gate])"
            }
        }
    }
    if {[llength $holes]} {
        lappend reasons "the array of $rows x $cols units has no unit at [join $holes {; }]"
    }
    if {[llength $border]} {
        lappend reasons "the array's border holds [llength $border] [expr {[llength $border] == 1 ? "unit" : "units"}]\
            not of its ring group $ring: [join $border {; }]"
    }

    # every MIM of one group; every group with a MIM
    set count [dict create]
    set none {}
    set both [dict create]
    foreach m $mims {
        lassign $m a b r
        set groups [layout_check::cap_groups $r $caps]
        foreach g $groups { dict incr count $g }
        if {![llength $groups]} {
            lappend none "[layout_check::place $a $b $unit] (top plate [dict get $r gate], bottom plate [join [dict get $r terms] {, }])"
        } elseif {[llength $groups] > 1} {
            dict incr both [join $groups { and }]
        }
    }
    if {[llength $none]} {
        lappend reasons "[llength $none] [expr {[llength $none] == 1 ? "MIM is" : "MIMs are"}] of no\
            declared cap group: at [join $none {; }]"
    }
    dict for {groups n} $both {
        lappend reasons "$n [expr {$n == 1 ? "MIM is" : "MIMs are"}] both groups' $groups (their\
            declarations choose the same MIMs)"
    }
    dict for {name sel} $caps {
        if {![dict exists $count $name]} {
            lappend reasons "cap group $name ([layout_check::cap_selector $sel]) has no MIM in the layout"
        }
    }
    return $reasons
}

proc layout_check::cap_selector {sel} {
    set text "top plate [dict get $sel t]"
    if {[dict exists $sel b]} { append text ", bottom plate [dict get $sel b]" }
    return $text
}

# ---------------------------------------------------------------------------------------
# Guard rings.

# The closed loops of tap type t: a list of {piece holes area}, area being that of the
# piece's bounding box (an inner loop's is the smaller).
proc layout_check::loops {mag t} {
    variable tap_layers
    set rects {}
    foreach layer [dict get $tap_layers $t] {
        if {[dict exists $mag $layer]} { lappend rects {*}[dict get $mag $layer] }
    }
    set out {}
    foreach piece [geom::pieces $rects] {
        set holes [geom::holes $piece]
        lassign [geom::bbox $piece] a b c d
        lappend out [list $piece $holes [expr {($c - $a) * ($d - $b)}]]
    }
    return $out
}

# The ring of tap type t around every point and the ring inside it: among the pieces of its
# tap layers, the innermost with exactly one hole that holds them all. Returns
# {status detail piece}: ok (detail 0); holes (a piece holds them all in its holes, but has
# detail holes); short (closed pieces, the best holds detail of the points); open (no piece
# is closed; detail pieces in all); none (no tap of this type).
proc layout_check::find_ring {mag t points inner} {
    set pieces [layout_check::loops $mag $t]
    if {![llength $pieces]} { return {none 0 {}} }
    if {[llength $inner]} { lappend points [layout_check::strip_point [lindex $inner 0]] }
    set ok {}; set ok_area Inf
    set best {open 0 {}}; set best_in -1
    foreach lp $pieces {
        lassign $lp piece holes area
        if {![llength $holes]} continue
        set in_any 0; set in_one 0
        foreach h $holes {
            set in 0
            foreach p $points {
                if {[geom::inside $h {*}$p]} { incr in }
            }
            incr in_any $in
            set in_one [expr {max($in_one, $in)}]
        }
        if {$in_one == [llength $points] && [llength $holes] == 1} {
            if {$area < $ok_area} { set ok $piece; set ok_area $area }
        } elseif {$in_any == [llength $points]} {
            if {$best_in < [llength $points] || [lindex $best 0] ne "holes"} {
                set best [list holes [llength $holes] $piece]
                set best_in [llength $points]
            }
        } elseif {$in_any > $best_in} {
            set best [list short $in_any $piece]
            set best_in $in_any
        }
    }
    if {[llength $ok]} { return [list ok 0 $ok] }
    if {[lindex $best 0] eq "open"} { return [list open [llength $pieces] {}] }
    return $best
}

# Each gate's nearest closed tap loop, of either type, must suit it: ptap for NMOS, ntap for
# PMOS. Gates in no loop are left to the declared rings' reasons.
proc layout_check::tap_type_reasons {mag regions} {
    variable dev_name
    variable tap_name
    variable need_tap
    set loops {}
    foreach t {p n} {
        foreach lp [layout_check::loops $mag $t] {
            if {[llength [lindex $lp 1]]} { lappend loops [list $t {*}$lp] }
        }
    }
    set wrong [dict create]
    foreach r $regions {
        set p [layout_check::strip_point [lindex [dict get $r strips] 0]]
        set near ""; set near_area Inf
        foreach lp $loops {
            lassign $lp t piece holes area
            foreach h $holes {
                if {[geom::inside $h {*}$p] && $area < $near_area} { set near $t; set near_area $area }
            }
        }
        set type [dict get $r type]
        if {$near ne "" && $near ne [dict get $need_tap $type]} { dict incr wrong "$type $near" }
    }
    set reasons {}
    dict for {k n} $wrong {
        lassign $k type t
        lappend reasons "$n [dict get $dev_name $type] [expr {$n == 1 ? "gate sits" : "gates sit"}]\
            in [expr {$t eq "n" ? "an" : "a"}] [dict get $tap_name $t] ring\
            ([dict get $dev_name $type] needs [dict get $tap_name [dict get $need_tap $type]])"
    }
    return $reasons
}

proc layout_check::ring_reasons {mag rings regions {mims {}}} {
    variable tap_name
    set reasons {}
    set points [lmap r [concat $regions $mims] { layout_check::strip_point [lindex [dict get $r strips] 0] }]
    set what [expr {![llength $mims] ? "gate" : ![llength $regions] ? "MIM" : "gate and MIM"}]
    set inner {}
    set inner_name ""
    foreach t $rings {
        set name [dict get $tap_name $t]
        lassign [layout_check::find_ring $mag $t $points $inner] status detail piece
        set around [expr {$inner_name eq "" ? "" : " and the $inner_name guard ring"}]
        switch -- $status {
            ok {}
            none {
                lappend reasons "no $name guard ring: the cell holds no $name"
            }
            open {
                lappend reasons "the $name guard ring is not one closed loop\
                    ($detail [expr {$detail == 1 ? "piece" : "pieces"}] of $name, none closed)"
            }
            holes {
                lappend reasons "the $name guard ring is not one loop: it has $detail holes"
            }
            short {
                set all [expr {[llength $points] + ([llength $inner] ? 1 : 0)}]
                lappend reasons "the $name guard ring does not enclose every $what$around\
                    ($detail of $all inside)"
            }
        }
        set inner $piece
        set inner_name $name
        if {$status ne "ok"} { set inner {} ; set inner_name "" }
    }
    lappend reasons {*}[layout_check::tap_type_reasons $mag $regions]
    return $reasons
}

# ---------------------------------------------------------------------------------------
# Rows of gates. A row runs along the gates' length: across vertical gates (in x), up a
# column of horizontal ones (in y). Gates of one direction are taken in a frame where the
# row runs along x ("across" is x for vertical gates and y for horizontal ones). A gate
# joins a row when each of the two centres, its own and the row's first gate's, lies within
# the other's height; the row then breaks wherever the facing edges of neighbours are more
# than gap units apart. Returns a list of rows, each {dir {region numbers by position}}.

# A region's box in the row frame: {along1 height1 along2 height2}.
proc layout_check::frame_box {region} {
    lassign [dict get $region box] a b c d
    if {[dict get $region dir] eq "h"} { return [list $b $a $d $c] }
    return [list $a $b $c $d]
}

proc layout_check::rows {regions gap} {
    set rows {}
    foreach dir {v h} {
        set items {}
        for {set i 0} {$i < [llength $regions]} {incr i} {
            set r [lindex $regions $i]
            if {[dict get $r dir] ne $dir} continue
            lassign [layout_check::frame_box $r] a b c d
            lappend items [list $i $a $b $c $d [expr {$b + $d}]]
        }
        # by height centre (twice it, in whole units), then along
        set items [lsort -integer -index 1 $items]
        set items [lsort -integer -index 5 $items]   ;# lsort is stable
        set bands {}
        foreach it $items {
            lassign $it i a b c d m
            if {[llength $bands]} {
                lassign [lindex $bands end 0] - - fb - fd fm
                if {$fm >= 2 * $b && $fm <= 2 * $d && $m >= 2 * $fb && $m <= 2 * $fd} {
                    lset bands end [concat [lindex $bands end] [list $it]]
                    continue
                }
            }
            lappend bands [list $it]
        }
        foreach band $bands {
            set row {}
            set reach ""
            foreach it [lsort -integer -index 1 $band] {
                lassign $it i a b c d
                if {$reach ne "" && $a - $reach > $gap} {
                    lappend rows [list $dir $row]
                    set row {}
                    set reach ""
                }
                lappend row $i
                set reach [expr {$reach eq "" ? $c : max($reach, $c)}]
            }
            lappend rows [list $dir $row]
        }
    }
    return $rows
}

proc layout_check::is_dummy {region} {
    set g [dict get $region gate]
    set terms [dict get $region terms]
    if {![llength $terms]} { return 0 }
    foreach t $terms {
        if {$t ne $g} { return 0 }
    }
    return 1
}

# A gate's size and height in the row frame, in um: "L x W at h" for a vertical gate, its
# length along the row, its width across, and its lower edge across; and its area.
proc layout_check::gate_shape {region unit} {
    lassign [layout_check::frame_box $region] a b c d
    set f [list [layout_check::um [expr {$c - $a}] $unit] [layout_check::um [expr {$d - $b}] $unit] \
        [layout_check::um $b $unit]]
    return [list [format "%s x %s at %s" {*}$f] [dict get $region area]]
}

proc layout_check::dummy_reasons {regions dummies unit} {
    variable row_gap
    if {$dummies eq "none"} {
        if {[llength $regions]} { return [list "declared with no gate, but it holds [llength $regions]"] }
        return {}
    }
    if {![llength $regions]} { return [list "declared with dummies at the row ends, but it holds no gate"] }
    set gap [expr {round($row_gap / $unit)}]
    set rows [layout_check::rows $regions $gap]
    set reasons {}
    set k 0
    foreach dr $rows {
        lassign $dr dir row
        incr k
        set ends [expr {$dir eq "v" ? {left right} : {bottom top}}]
        set first [lindex $row 0]
        set last [lindex $row end]
        set units {}
        foreach i $row {
            if {![layout_check::is_dummy [lindex $regions $i]]} { lappend units $i }
        }
        set lo Inf; set hi -Inf
        foreach i $row {
            lassign [layout_check::frame_box [lindex $regions $i]] a b c d
            set lo [expr {min($lo, $b)}]; set hi [expr {max($hi, $d)}]
        }
        set across [expr {$dir eq "v" ? "y" : "x"}]
        set along [expr {$dir eq "v" ? "x" : "y"}]
        set where "row $k of [llength $rows] ($across [layout_check::um $lo $unit] to [layout_check::um $hi $unit] um)"
        foreach end $ends i [list $first $last] u [list [lindex $units 0] [lindex $units end]] side {0 2} {
            set r [lindex $regions $i]
            set pos [lindex [layout_check::frame_box $r] $side]
            if {![layout_check::is_dummy $r]} {
                lappend reasons "$where: the $end-end gate ($along [layout_check::um $pos $unit] um)\
                    is not a dummy (gate [dict get $r gate], source and drain [dict get $r terms])"
                continue
            }
            if {$u eq ""} continue
            lassign [layout_check::gate_shape $r $unit] dshape darea
            lassign [layout_check::gate_shape [lindex $regions $u] $unit] ushape uarea
            if {$dshape ne $ushape || $darea != $uarea} {
                set more [expr {$dshape eq $ushape ? ", of another area" : ""}]
                lappend reasons "$where: the $end-end dummy's gate ($dshape um$more) is not the shape\
                    of the nearest unit's ($ushape um)"
            }
        }
    }
    return $reasons
}

# ---------------------------------------------------------------------------------------
# Centroids, in exact whole numbers: a device's centroid is sx / (2 area), so two devices'
# centroids differ in x by (sx_A area_B - sx_B area_A) / (2 area_A area_B).
proc layout_check::chosen {region sel} {
    if {[dict get $region gate] ne [dict get $sel g]} { return 0 }
    if {[dict exists $sel d] && [dict get $sel d] ni [dict get $region terms]} { return 0 }
    return 1
}

# A net that carries no label: Magic names such a net with a '#'.
proc layout_check::unlabelled {net} {
    return [expr {[string first # $net] >= 0}]
}

# The indices of the regions a selector chooses.
proc layout_check::pick {regions sel} {
    set out {}
    if {![dict exists $sel via]} {
        set i 0
        foreach r $regions {
            if {[layout_check::chosen $r $sel]} { lappend out $i }
            incr i
        }
        return $out
    }
    # walk from the via net through sources and drains, across unlabelled nets only
    set todo [list [dict get $sel via]]
    set seen [dict create [dict get $sel via] 1]
    set taken [dict create]
    while {[llength $todo]} {
        set net [lindex $todo 0]
        set todo [lrange $todo 1 end]
        set i 0
        foreach r $regions {
            set terms [dict get $r terms]
            if {$net in $terms && ![dict exists $taken $i]} {
                dict set taken $i 1
                if {[dict get $r gate] eq [dict get $sel g]} { lappend out $i }
                foreach t $terms {
                    if {![dict exists $seen $t] && [layout_check::unlabelled $t]} {
                        dict set seen $t 1
                        lappend todo $t
                    }
                }
            }
            incr i
        }
    }
    return [lsort -integer $out]
}

proc layout_check::device_sum {regions sel} {
    set area 0; set sx 0; set sy 0; set n 0
    foreach i [layout_check::pick $regions $sel] {
        set r [lindex $regions $i]
        incr n
        incr area [dict get $r area]
        set sx [expr {$sx + [dict get $r sx]}]
        set sy [expr {$sy + [dict get $r sy]}]
    }
    return [list $n $area $sx $sy]
}

# kind gate: devices are chosen by gate; kind MIM: they are cap groups, whose missing and
# shared MIMs cap_reasons reports.
proc layout_check::centroid_reasons {regions devices pairs unit {kind gate}} {
    variable tolerance
    set tu [expr {$tolerance / $unit}]
    if {abs($tu - round($tu)) > 1e-6} {
        error "the grid step $tolerance um is no whole number of the layout's unit $unit um"
    }
    set tu [expr {round($tu)}]
    set reasons {}
    foreach pair $pairs {
        lassign $pair a b
        set sums {}
        foreach name $pair {
            set sel [dict get $devices $name]
            if {$kind eq "MIM"} { set sel [layout_check::as_gate $sel] }
            set s [layout_check::device_sum $regions $sel]
            if {[lindex $s 0] == 0 && $kind eq "gate"} {
                lappend reasons "device $name (gate [dict get $sel g][expr {[dict exists $sel d] ? ", drain [dict get $sel d]" : ""}][expr {[dict exists $sel via] ? ", via [dict get $sel via]" : ""}]) has no gate in the layout"
            }
            lappend sums $s
        }
        if {[lindex $sums 0 0] == 0 || [lindex $sums 1 0] == 0} continue
        set shared 0
        set sels [lmap name $pair { dict get $devices $name }]
        if {$kind eq "MIM"} { set sels [lmap sel $sels { layout_check::as_gate $sel }] }
        set sb [layout_check::pick $regions [lindex $sels 1]]
        foreach i [layout_check::pick $regions [lindex $sels 0]] {
            if {$i in $sb} { incr shared }
        }
        if {$shared && $kind eq "MIM"} continue
        if {$shared} {
            lappend reasons "pair $a $b: $shared [expr {$shared == 1 ? "gate is" : "gates are"}] both\
                devices' (their declarations choose the same gates)"
            continue
        }
        lassign [lindex $sums 0] - aa ax ay
        lassign [lindex $sums 1] - ba bx by
        set den [expr {2 * $aa * $ba}]
        set parts {}
        foreach {num less more} [list [expr {$ax * $ba - $bx * $aa}] {left of} {right of} \
                                      [expr {$ay * $ba - $by * $aa}] below above] {
            if {abs($num) > $tu * $den} {
                set dist [format %.3f [expr {abs(double($num)) / $den * $unit}]]
                lappend parts "$dist um [expr {$num < 0 ? $less : $more}]"
            }
        }
        if {[llength $parts]} {
            lappend reasons "pair $a $b: the $kind-area centroid of $a lies [join $parts { and }] $b's\
                (limit $tolerance um)"
        }
    }
    return $reasons
}

# ---------------------------------------------------------------------------------------
# One cell: its declaration, the .mag and .ext texts of its flat layout, and the size of
# Magic's lambda in um. Returns its reasons to fail, none when it passes. Raises an error
# when an input can't be read.
proc layout_check::check_cell {decl magtext exttext lambda} {
    variable other_gates
    set ext [ext::read $exttext]
    set unit [dict get $ext unit]
    if {$unit eq ""} { error "the extraction has no scale line" }
    set mag [layout_check::to_unit [layout_check::read_mag $magtext] $lambda $unit]
    set reasons {}
    foreach layer $other_gates {
        if {[dict exists $mag $layer]} {
            lappend reasons "it holds gates of $layer, a device that the library does not draw"
        }
    }
    set regions [layout_check::gates $mag $ext]
    set mims {}
    set caps {}
    if {[dict exists $decl -caps]} {
        set caps [dict get $decl -caps]
        set mims [layout_check::mims $mag $ext]
    }
    lappend reasons {*}[layout_check::ring_reasons $mag [dict get $decl -rings] $regions $mims]
    lappend reasons {*}[layout_check::dummy_reasons $regions [dict get $decl -dummies] $unit]
    set pairs {}; set cap_pairs {}
    foreach pair [dict get $decl -centroid] {
        if {[dict exists $caps [lindex $pair 0]]} { lappend cap_pairs $pair } else { lappend pairs $pair }
    }
    lappend reasons {*}[layout_check::centroid_reasons $regions [dict get $decl -devices] $pairs $unit]
    if {[dict exists $decl -caps]} {
        lappend reasons {*}[layout_check::cap_reasons $mims $caps [dict get $decl -capring] $unit]
        lappend reasons {*}[layout_check::centroid_reasons $mims $caps $cap_pairs $unit MIM]
    }
    return $reasons
}

proc layout_check::line {cell reasons} {
    if {![llength $reasons]} { return "PASS $cell" }
    return "FAIL $cell: [join $reasons {; }]"
}

# ---------------------------------------------------------------------------------------
# Inside Magic: read, save and extract each cell, then judge it.

proc layout_check::slurp {file} {
    set f [open $file]
    set t [read $f]
    close $f
    return $t
}

proc layout_check::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

# Clears every cell Magic holds, parents before children (a child still placed can't go),
# so that the next file's cells are read anew. At most 100 rounds: one a level of
# hierarchy.
proc layout_check::purge {} {
    load layout_check_scratch -silent
    for {set round 0} {$round < 100} {incr round} {
        set left [lsearch -all -inline -not -regexp [cellname list allcells] \
            {^(layout_check_scratch|\(UNNAMED\))$}]
        if {![llength $left]} { return }
        foreach c [cellname list top] {
            if {$c ni {layout_check_scratch (UNNAMED)}} { cellname delete $c -noprompt }
        }
    }
    error "Magic still holds cells after 100 rounds of clearing: $left"
}

# The elements of a list that are not in another.
proc layout_check::without {items drop} {
    set out {}
    foreach i $items {
        if {$i ni $drop} { lappend out $i }
    }
    return $out
}

proc layout_check::gds_read {cell file} {
    if {[catch {gds read $file} msg]} { error "not a layout: Magic can't read $file ($msg)" }
    if {[cellname list exists $cell] eq "0"} {
        error "not a layout of $cell: Magic read no cell $cell from $file"
    }
}

# Reads CELL from file flat, saves it as work/CELL.mag and extracts work/CELL.ext; returns
# the size of Magic's lambda in um (`tech lambda` gives lambda as a ratio of internal units,
# `cif scale out` the internal unit in um). A first read lists the file's cells; where CELL
# places others, a second read flattens every one of them into it on input (gds flatglob),
# so that Magic reads the layers of the whole, as the kit's layer rules need: a PMOS whose
# n-well is drawn by the ring around it reads as a PMOS only so. Raises an error that names
# what went wrong.
proc layout_check::read_flat {cell file work} {
    if {![file readable $file]} { error "can't read $file" }
    layout_check::purge
    gds flatglob none
    layout_check::gds_read $cell $file
    set mine {(UNNAMED) layout_check_scratch}
    set tops [layout_check::without [cellname list top] $mine]
    if {$cell ni $tops} { error "$cell is placed by another cell of $file" }
    set tops [layout_check::without $tops [list $cell]]
    if {[llength $tops]} {
        error "$file holds other top cells than $cell: [join [lsort $tops] {, }]"
    }
    set others [layout_check::without [cellname list allcells] [concat $mine [list $cell]]]
    if {[llength $others]} {
        layout_check::purge
        foreach c $others { gds flatglob [string map {* \\* ? \\? [ \\[ ] \\] \\ \\\\} $c] }
        layout_check::gds_read $cell $file
        gds flatglob none
    }
    load $cell
    select top cell
    set left [cellname list childinst $cell]
    if {[llength $left]} {
        error "Magic did not read $cell flat: it still places [join $left {, }]"
    }
    lassign [tech lambda] num den
    set lambda [expr {round([cif scale out] * $den / $num * 1e6) / 1e6}]
    file mkdir $work
    set old [pwd]
    cd $work
    file delete -force $cell.mag $cell.ext
    if {[catch {
        save $cell
        extract do local
        extract no resistance
        extract all
    } msg]} {
        cd $old
        error "Magic could not save or extract $cell: $msg"
    }
    cd $old
    if {![file exists [file join $work $cell.mag]]} { error "Magic wrote no $cell.mag" }
    if {![file exists [file join $work $cell.ext]]} {
        set m [layout_check::read_mag [layout_check::slurp [file join $work $cell.mag]]]
        if {![llength [layout_check::without [dict keys [dict get $m layers]] checkpaint]]} {
            error "the cell is empty: it holds no layout"
        }
        error "Magic wrote no $cell.ext"
    }
    return $lambda
}

proc layout_check::main {} {
    set gdsdir [layout_check::setting LAYOUT_CHECK_GDS build/gds]
    set file [layout_check::setting LAYOUT_CHECK_STRUCTURE layout/structure.tcl]
    set work [file normalize [layout_check::setting LAYOUT_CHECK_DIR build/layout_check]]
    if {[catch {layout_check::declarations $file} decls]} {
        puts "FAIL declarations: $decls"
        puts "0 passed, 1 failed"
        return 1
    }
    drc off
    crashbackups stop
    set built {}
    foreach f [glob -nocomplain -directory $gdsdir *.gds] { lappend built [file rootname [file tail $f]] }
    set passed 0; set failed 0
    foreach cell [lsort -unique [concat [dict keys $decls] $built]] {
        if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
            set reasons [list "its name is not letters, digits and _ only, which the check reads"]
        } elseif {$cell ni [dict keys $decls]} {
            set reasons [list "built ($gdsdir/$cell.gds) but not declared in $file"]
        } elseif {$cell ni $built} {
            set reasons [list "declared in $file but not built (no $gdsdir/$cell.gds)"]
        } elseif {[catch {
            set lambda [layout_check::read_flat $cell [file join $gdsdir $cell.gds] $work]
            set mag [layout_check::slurp [file join $work $cell.mag]]
            set ext [layout_check::slurp [file join $work $cell.ext]]
            set reasons [layout_check::check_cell [dict get $decls $cell] $mag $ext $lambda]
        } msg]} {
            set reasons [list "can't be checked: $msg"]
        }
        puts [layout_check::line $cell $reasons]
        if {[llength $reasons]} { incr failed } else { incr passed }
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0}]
}

if {[llength [info commands gds]] && [llength [info commands cellname]]} {
    if {[catch {layout_check::main} code]} {
        puts "FAIL layout check: $code"
        puts "0 passed, 1 failed"
        exit 1
    }
    if {$code} { exit 1 }
    quit -noprompt
}
