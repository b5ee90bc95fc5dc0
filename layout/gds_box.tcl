# The bounding box of a cell in a GDS file, as the file holds it (plain Tcl, no Magic).
# Magic's box of a drawn cell stops at the outer ring's tap diffusion, but the written file's
# implant reaches 0.03 um past it, so the box is read from the stream itself. Boundaries,
# boxes, text points and references (reflected, turned by quarter turns, arrayed) count; a
# path, a node, a magnification or another angle is refused rather than guessed.

namespace eval gdsbox {
    variable names {
        0x00 HEADER 0x01 BGNLIB 0x02 LIBNAME 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR 0x06 STRNAME
        0x07 ENDSTR 0x08 BOUNDARY 0x09 PATH 0x0a SREF 0x0b AREF 0x0c TEXT 0x10 XY 0x11 ENDEL
        0x12 SNAME 0x13 COLROW 0x15 NODE 0x1a STRANS 0x1b MAG 0x1c ANGLE 0x2d BOX
    }
}

# An 8-byte GDS real: sign, excess-64 exponent of 16, 56-bit fraction.
proc gdsbox::real8 {bytes} {
    binary scan $bytes Wu word
    set head [expr {$word >> 56}]
    set fraction [expr {$word & 0xffffffffffffff}]
    set value [expr {$fraction / double(1 << 56) * pow(16, ($head & 0x7f) - 64)}]
    if {$head & 0x80} { set value [expr {-$value}] }
    return $value
}

# The file's structures: a dict of name -> {own box, references}, each reference a dict
# (kind, sname, xy, strans, angle, mag, colrow), and the database unit in um.
proc gdsbox::read {file} {
    variable names
    foreach {code kind} $names { set kinds([expr {$code}]) $kind }
    if {[catch {open $file rb} f]} { return -code error "can't read $file" }
    set data [::read $f]
    close $f
    set size [string length $data]
    set pos 0
    set structs [dict create]
    set dbu ""
    set name ""
    set kind ""
    set ended 0
    while {$pos + 4 <= $size} {
        binary scan $data @${pos}Sucucu length type datatype
        if {$length < 4 || $length % 2 || $pos + $length > $size} {
            return -code error "$file is garbled at byte $pos (a record of length $length)"
        }
        set start [expr {$pos + 4}]
        set count [expr {$length - 4}]
        incr pos $length
        set record [expr {[info exists kinds($type)] ? $kinds($type) : "other"}]
        switch -- $record {
            XY {
                binary scan $data @${start}I[expr {$count / 4}] xy
                if {$kind eq "SREF" || $kind eq "AREF"} {
                    dict set element xy $xy
                } elseif {$kind ne ""} {
                    foreach {x y} $xy {
                        if {$x < $x0} { set x0 $x }
                        if {$x > $x1} { set x1 $x }
                        if {$y < $y0} { set y0 $y }
                        if {$y > $y1} { set y1 $y }
                    }
                    set placed 1
                }
            }
            ENDEL {
                if {$kind eq "SREF" || $kind eq "AREF"} {
                    if {![dict exists $element xy] || ![dict exists $element sname]} {
                        return -code error "$file: a reference in $name has no XY or no name"
                    }
                    lappend refs $element
                } elseif {!$placed} {
                    return -code error "$file: an element of $name has no XY"
                }
                set kind ""
            }
            BOUNDARY - BOX - TEXT - SREF - AREF {
                if {$name eq ""} { return -code error "$file holds an element outside a structure" }
                set kind $record
                set placed 0
                set element [dict create kind $record strans 0 angle 0 mag 1]
            }
            SNAME {
                binary scan $data @${start}a$count text
                dict set element sname [string trimright $text \0]
            }
            STRANS {
                binary scan $data @${start}Su bits
                dict set element strans $bits
            }
            ANGLE - MAG {
                binary scan $data @${start}a$count bytes
                dict set element [string tolower $record] [real8 $bytes]
            }
            COLROW {
                binary scan $data @${start}SS cols rows
                dict set element colrow [list $cols $rows]
            }
            PATH - NODE {
                return -code error "$file: structure $name holds a $record, whose box is not taken"
            }
            STRNAME {
                binary scan $data @${start}a$count text
                set name [string trimright $text \0]
                set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
                set refs {}
            }
            ENDSTR {
                set own [expr {$x0 <= $x1 ? [list $x0 $y0 $x1 $y1] : {}}]
                dict set structs $name [list $own $refs]
                set name ""
            }
            UNITS {
                if {$count != 16} { return -code error "$file has a garbled UNITS record" }
                binary scan $data @[expr {$start + 8}]a8 bytes
                set dbu [expr {[real8 $bytes] * 1e6}]
            }
            ENDLIB { set ended 1; break }
        }
    }
    if {!$ended} { return -code error "$file ends before its ENDLIB (truncated or not GDS)" }
    if {$dbu eq "" || $dbu <= 0} { return -code error "$file gives no database unit" }
    return [list $structs $dbu]
}

# A box {x0 y0 x1 y1} in database units through a reference's reflection and quarter turn.
proc gdsbox::turn {box strans angle} {
    lassign $box x0 y0 x1 y1
    set quarter [expr {round($angle / 90.0)}]
    set r {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        if {$strans & 0x8000} { set y [expr {-$y}] }
        switch -- [expr {$quarter % 4}] {
            0 { lappend r $x $y }
            1 { lappend r [expr {-$y}] $x }
            2 { lappend r [expr {-$x}] [expr {-$y}] }
            3 { lappend r $y [expr {-$x}] }
        }
    }
    lassign $r ax ay bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc gdsbox::grow {box x0 y0 x1 y1} {
    if {![llength $box]} { return [list $x0 $y0 $x1 $y1] }
    lassign $box a b c d
    return [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
}

# The box of structure name, in database units; {} when it holds nothing.
proc gdsbox::struct_box {structs name {seen {}}} {
    variable memo
    if {[info exists memo($name)]} { return $memo($name) }
    if {$name in $seen} { return -code error "structure $name contains itself" }
    if {![dict exists $structs $name]} { return -code error "no structure named $name" }
    lassign [dict get $structs $name] box refs
    foreach e $refs {
        set xy [dict get $e xy]
        set strans [dict get $e strans]
        set angle [dict get $e angle]
        if {$strans & 0x0006} { return -code error "a reference in $name has an absolute angle or magnification" }
        if {abs([dict get $e mag] - 1.0) > 1e-12} { return -code error "a reference in $name is magnified" }
        if {abs($angle / 90.0 - round($angle / 90.0)) > 1e-9} {
            return -code error "a reference in $name is turned by $angle degrees"
        }
        set inner [struct_box $structs [dict get $e sname] [concat $seen [list $name]]]
        if {![llength $inner]} continue
        lassign [turn $inner $strans $angle] x0 y0 x1 y1

        # an array's extremes are at its four corner instances
        if {[dict get $e kind] eq "SREF"} {
            set offsets [list [lrange $xy 0 1]]
        } else {
            if {![dict exists $e colrow] || [llength $xy] != 6} { return -code error "an array in $name is garbled" }
            lassign [dict get $e colrow] cols rows
            lassign $xy ox oy cx cy rx ry
            set dx [expr {$cx - $ox}]; set dy [expr {$cy - $oy}]
            set ex [expr {$rx - $ox}]; set ey [expr {$ry - $oy}]
            if {$cols < 1 || $rows < 1 || $dx % $cols || $dy % $cols || $ex % $rows || $ey % $rows} {
                return -code error "an array in $name is garbled"
            }
            set offsets {}
            foreach i [list 0 [expr {$cols - 1}]] {
                foreach j [list 0 [expr {$rows - 1}]] {
                    lappend offsets [list [expr {$ox + $i * $dx / $cols + $j * $ex / $rows}] \
                                          [expr {$oy + $i * $dy / $cols + $j * $ey / $rows}]]
                }
            }
        }
        foreach o $offsets {
            lassign $o px py
            set box [grow $box [expr {$x0 + $px}] [expr {$y0 + $py}] [expr {$x1 + $px}] [expr {$y1 + $py}]]
        }
    }
    set memo($name) $box
    return $box
}

# A decimal with trailing zeros dropped.
proc gdsbox::decimal {value places} {
    set s [format %.${places}f $value]
    if {[string first . $s] >= 0} { set s [string trimright [string trimright $s 0] .] }
    return $s
}

# {width height area} of cell in file, in um and um2.
proc gdsbox::size {file cell} {
    variable memo
    array unset memo
    lassign [read $file] structs dbu
    set box [struct_box $structs $cell]
    array unset memo
    if {![llength $box]} { return -code error "structure $cell in $file holds no geometry" }
    lassign $box x0 y0 x1 y1
    set places [expr {max(0, int(ceil(-log10($dbu) - 1e-9)))}]
    set width [expr {($x1 - $x0) * $dbu}]
    set height [expr {($y1 - $y0) * $dbu}]
    return [list [decimal $width $places] [decimal $height $places] \
                 [decimal [expr {($x1 - $x0) * ($y1 - $y0) * $dbu * $dbu}] [expr {2 * $places}]]]
}
