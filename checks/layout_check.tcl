# layout_check.tcl: the structure of each built cell that extraction can't see (guard
# rings, dummies, centroid symmetry), checked against its declaration in
# layout/structure.tcl. Run by Magic from the project's root (`make check-layout`):
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc checks/layout_check.tcl
#
# Environment, each optional: LAYOUT_CHECK_GDS (the folder of built cells, default
# build/gds), LAYOUT_CHECK_STRUCTURE (the declarations, default layout/structure.tcl),
# LAYOUT_CHECK_DIR (its work folder, default build/layout_check).
#
# Each cell CELL.gds of the folder is read flat, saved as CELL.mag (its geometry) and
# extracted to CELL.ext (its devices and nets). A cell fails when:
#   - a declared guard ring is not one closed loop of its tap type (ptap or ntap) that
#     encloses every gate of the cell (and the ring declared inside it), or the innermost
#     ring's tap type does not suit the cell's devices (ptap around NMOS, ntap around PMOS);
#   - at either end of a row of gates, the outermost gate is not a dummy's (a device whose
#     gate, source and drain are one net), or not of the size of the unit nearest it;
#   - the gate-area centroids of a declared pair of devices differ by more than one grid
#     step (5 nm) in x or in y.
# It prints `PASS cell` or `FAIL cell: reason; reason ...` a cell, in name order, and a last
# line `N passed, N failed`. It exits 1 on any failed cell: one it can't read or that is not
# a layout of its name, a built cell that is not declared, a declared cell that was not
# built, and a declaration file it can't take.
#
# The procedures above the last section are plain Tcl (tests run them in tclsh on inputs
# the project writes); the last section runs only inside Magic.

set _here [file dirname [file normalize [info script]]]
source [file join $_here geom.tcl]
source [file join $_here ext.tcl]

namespace eval layout_check {
    variable tap_layers  {p {ptapdiff ptapdiffcont} n {ntapdiff ntapdiffcont}}
    variable tap_name    {p ptap n ntap}
    variable gate_layers {nmos n pmos p}
    # gates of the kit's other devices, which this library does not draw
    variable other_gates {hvnmos hvpmos hvnmosesd hvpmosesd varactor pvaractor}
    variable dev_name    {n NMOS p PMOS}
    variable tolerance   0.005   ;# um: one step of the manufacturing grid
    variable decls       {}
}

# ---------------------------------------------------------------------------------------
# Declarations. layout/structure.tcl calls structure::declare once a cell:
#
#   structure::declare CELL -rings {n p} -dummies ends|none \
#       ?-devices {A {g GA d DA} B {g GB d DB}}? ?-centroid {{A B} ...}?
#
# -rings    the guard rings from the inside out, each p (ptap) or n (ntap);
# -dummies  ends: every row of gates has a dummy at each end; none: the cell has no gate;
# -devices  named devices, each chosen by its gate net (g) and, where given, a net of its
#           source or drain (d);
# -centroid pairs of named devices whose gate-area centroids must coincide.

namespace eval structure {}

proc structure::declare {cell args} {
    set d [dict create -devices {} -centroid {}]
    if {[llength $args] % 2} { error "$cell: options come in pairs" }
    foreach {k v} $args {
        if {$k ni {-rings -dummies -devices -centroid}} {
            error "$cell: unknown option '$k' (known: -rings, -dummies, -devices, -centroid)"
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
            if {$k ni {g d}} { error "$cell: device $name: unknown key '$k' (g or d)" }
        }
    }
    foreach pair [dict get $d -centroid] {
        if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
            error "$cell: centroid pair '$pair' is not two devices"
        }
        foreach name $pair {
            if {![dict exists $devs $name]} { error "$cell: centroid pair '$pair' names an undeclared device $name" }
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
# sx sy (the sums of area times twice the strip centres), gate, terms.
proc layout_check::gates {mag ext} {
    variable gate_layers
    set regions {}
    foreach {layer type} $gate_layers {
        if {![dict exists $mag $layer]} continue
        foreach piece [geom::pieces [dict get $mag $layer]] {
            set area 0; set sx 0; set sy 0
            foreach s $piece {
                lassign $s a b c d
                set w [expr {($c - $a) * ($d - $b)}]
                incr area $w
                set sx [expr {$sx + $w * ($a + $c)}]
                set sy [expr {$sy + $w * ($b + $d)}]
            }
            lappend regions [dict create type $type strips $piece box [geom::bbox $piece] \
                area $area sx $sx sy $sy]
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
        set x [expr {[dict get $d x] + 0.5}]
        set y [expr {[dict get $d y] + 0.5}]
        set hit -1
        set key "[expr {[dict get $d x] / $size}] [expr {[dict get $d y] / $size}]"
        set near [expr {[dict exists $squares $key] ? [dict get $squares $key] : {}}]
        foreach i $near {
            if {[geom::inside [dict get [lindex $regions $i] strips] $x $y]} { set hit $i; break }
        }
        if {$hit < 0} {
            error "the extraction's device at ([dict get $d x], [dict get $d y]) lies on no gate of the layout"
        }
        if {[info exists gate($hit)]} {
            error "two devices of the extraction lie on the gate at ([dict get $d x], [dict get $d y])"
        }
        set gate($hit) [dict get $d gate]
        set terms($hit) [dict get $d terms]
    }
    set out {}
    set i 0
    foreach r $regions {
        if {![info exists gate($i)]} {
            lassign [dict get $r box] a b
            error "the gate at ($a, $b) has no device in the extraction"
        }
        dict set r gate $gate($i)
        dict set r terms $terms($i)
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
# Guard rings. For tap type t: the connected pieces of its tap layers; the ring is a piece
# with exactly one hole that holds a point of every gate and of the ring inside it.
# Returns {status detail piece}: status ok, holes (a piece encloses all but has several
# holes), short (closed pieces, none encloses all), open (no piece is closed), none (no
# tap of this type).
proc layout_check::find_ring {mag t points inner} {
    variable tap_layers
    set rects {}
    foreach layer [dict get $tap_layers $t] {
        if {[dict exists $mag $layer]} { lappend rects {*}[dict get $mag $layer] }
    }
    if {![llength $rects]} { return {none 0 {}} }
    set pieces [geom::pieces $rects]
    if {[llength $inner]} { lappend points [layout_check::strip_point [lindex $inner 0]] }
    set best {open 0 {}}
    set best_in -1
    foreach piece $pieces {
        set holes [geom::holes $piece]
        if {![llength $holes]} continue
        foreach h $holes {
            set in 0
            foreach p $points {
                if {[geom::inside $h {*}$p]} { incr in }
            }
            if {$in == [llength $points]} {
                if {[llength $holes] == 1} { return [list ok 0 $piece] }
                set best [list holes [llength $holes] $piece]
                set best_in [llength $points]
            } elseif {$in > $best_in} {
                set best [list short $in $piece]
                set best_in $in
            }
        }
    }
    if {[lindex $best 0] eq "open"} { return [list open [llength $pieces] {}] }
    return $best
}

proc layout_check::ring_reasons {mag rings regions} {
    variable tap_name
    variable dev_name
    set reasons {}
    set types [lsort -unique [lmap r $regions { dict get $r type }]]
    if {[llength $types] == 1} {
        set need [expr {$types eq "n" ? "p" : "n"}]
        set first [lindex $rings 0]
        if {$first ne $need} {
            lappend reasons "the innermost declared guard ring, [dict get $tap_name $first],\
                does not suit [dict get $dev_name $types] devices (they need [dict get $tap_name $need])"
        }
    }
    set points [lmap r $regions { layout_check::strip_point [lindex [dict get $r strips] 0] }]
    set inner {}
    set inner_name ""
    foreach t $rings {
        set name [dict get $tap_name $t]
        lassign [layout_check::find_ring $mag $t $points $inner] status detail piece
        set around [expr {$inner_name eq "" ? "" : " and the $inner_name guard ring"}]
        switch -- $status {
            ok {}
            none {
                set o [expr {$t eq "p" ? "n" : "p"}]
                set other [lindex [layout_check::find_ring $mag $o $points {}] 0]
                if {$other eq "ok" && [llength $points]} {
                    lappend reasons "no $name guard ring: the devices sit in an [dict get $tap_name $o] ring"
                } else {
                    lappend reasons "no $name guard ring: the cell holds no $name"
                }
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
                lappend reasons "the $name guard ring does not enclose every gate$around\
                    ($detail of $all inside)"
            }
        }
        set inner $piece
        set inner_name $name
        if {$status ne "ok"} { set inner {} ; set inner_name "" }
    }
    return $reasons
}

# ---------------------------------------------------------------------------------------
# Rows of gates: gates whose y ranges overlap, bottom row first; each a list of region
# numbers.
proc layout_check::rows {regions} {
    set order [lsort -integer -command [list layout_check::by_y $regions] \
        [layout_check::range [llength $regions]]]
    set rows {}
    set top ""
    foreach i $order {
        lassign [dict get [lindex $regions $i] box] a b c d
        if {$top eq "" || $b >= $top} {
            lappend rows [list $i]
            set top $d
        } else {
            lset rows end [concat [lindex $rows end] $i]
            set top [expr {max($top, $d)}]
        }
    }
    return $rows
}

proc layout_check::range {n} {
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r $i }
    return $r
}

proc layout_check::by_y {regions i j} {
    set a [lindex [dict get [lindex $regions $i] box] 1]
    set b [lindex [dict get [lindex $regions $j] box] 1]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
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

proc layout_check::dummy_reasons {regions dummies unit} {
    if {$dummies eq "none"} {
        if {[llength $regions]} { return [list "declared with no gate, but it holds [llength $regions]"] }
        return {}
    }
    if {![llength $regions]} { return [list "declared with dummies at the row ends, but it holds no gate"] }
    set rows [layout_check::rows $regions]
    set reasons {}
    set k 0
    foreach row $rows {
        incr k
        set left ""; set right ""
        foreach i $row {
            lassign [dict get [lindex $regions $i] box] a b c d
            if {$left eq "" || $a < $lx} { set left $i; set lx $a }
            if {$right eq "" || $c > $rx} { set right $i; set rx $c }
        }
        set y1 Inf; set y2 -Inf
        foreach i $row {
            lassign [dict get [lindex $regions $i] box] a b c d
            set y1 [expr {min($y1, $b)}]; set y2 [expr {max($y2, $d)}]
        }
        # the units nearest each end: the leftmost and the rightmost gate that is no dummy
        set inner_l ""; set inner_r ""
        foreach i $row {
            if {[layout_check::is_dummy [lindex $regions $i]]} continue
            lassign [dict get [lindex $regions $i] box] a b c d
            if {$inner_l eq "" || $a < $il} { set inner_l $i; set il $a }
            if {$inner_r eq "" || $c > $ir} { set inner_r $i; set ir $c }
        }
        set where "row $k of [llength $rows] (y [layout_check::um $y1 $unit] to [layout_check::um $y2 $unit] um)"
        foreach {end i x unit_i} [list left $left $lx $inner_l right $right $rx $inner_r] {
            set r [lindex $regions $i]
            if {![layout_check::is_dummy $r]} {
                lappend reasons "$where: the $end-end gate (x [layout_check::um $x $unit] um)\
                    is not a dummy (gate [dict get $r gate], source and drain [dict get $r terms])"
                continue
            }
            if {$unit_i eq ""} continue
            set dsize [layout_check::gate_size $r $unit]
            set usize [layout_check::gate_size [lindex $regions $unit_i] $unit]
            if {$dsize ne $usize} {
                lappend reasons "$where: the $end-end dummy's gate ($dsize um) is not the size of\
                    the nearest unit's ($usize um)"
            }
        }
    }
    return $reasons
}

# A gate's size as its bounding box, x by y in um (L by W for the vertical gates of the
# tilers).
proc layout_check::gate_size {region unit} {
    lassign [dict get $region box] a b c d
    return "[layout_check::um [expr {$c - $a}] $unit] x [layout_check::um [expr {$d - $b}] $unit]"
}

# ---------------------------------------------------------------------------------------
# Centroids, in exact whole numbers: a device's centroid is sx / (2 area), so two devices'
# centroids differ in x by (sx_A area_B - sx_B area_A) / (2 area_A area_B).
proc layout_check::device_sum {regions sel} {
    set area 0; set sx 0; set sy 0; set n 0
    foreach r $regions {
        if {[dict get $r gate] ne [dict get $sel g]} continue
        if {[dict exists $sel d] && [dict get $sel d] ni [dict get $r terms]} continue
        incr n
        incr area [dict get $r area]
        set sx [expr {$sx + [dict get $r sx]}]
        set sy [expr {$sy + [dict get $r sy]}]
    }
    return [list $n $area $sx $sy]
}

proc layout_check::centroid_reasons {regions devices pairs unit} {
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
            set s [layout_check::device_sum $regions $sel]
            if {[lindex $s 0] == 0} {
                lappend reasons "device $name (gate [dict get $sel g][expr {[dict exists $sel d] ? ", drain [dict get $sel d]" : ""}]) has no gate in the layout"
            }
            lappend sums $s
        }
        if {[lindex $sums 0 0] == 0 || [lindex $sums 1 0] == 0} continue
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
            lappend reasons "pair $a $b: the gate-area centroid of $a lies [join $parts { and }] $b's\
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
    lappend reasons {*}[layout_check::ring_reasons $mag [dict get $decl -rings] $regions]
    lappend reasons {*}[layout_check::dummy_reasons $regions [dict get $decl -dummies] $unit]
    lappend reasons {*}[layout_check::centroid_reasons $regions [dict get $decl -devices] \
        [dict get $decl -centroid] $unit]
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
    set others [lsearch -all -inline -not -exact \
        [lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)] layout_check_scratch]
    set others [lsearch -all -inline -not -exact $others $cell]
    if {[llength $others]} {
        layout_check::purge
        foreach c $others { gds flatglob [string map {* \\* ? \\? [ \\[ ] \\] \\ \\\\} $c] }
        layout_check::gds_read $cell $file
        gds flatglob none
    }
    load $cell
    select top cell
    if {[llength [cellname list childinst $cell]]} {
        error "Magic did not read $cell flat"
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
    foreach f [list $cell.mag $cell.ext] {
        if {![file exists [file join $work $f]]} { error "Magic wrote no $f" }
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
        if {$cell ni [dict keys $decls]} {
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
