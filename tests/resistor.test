# The reference resistor res_ref: the EXTBlock that its GDS carries, signoff's extracted
# netlist, and its resistance at tt against the hand calculation.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root design sizes.tcl]
source [file join $::root layout gds_box.tcl]

set ::rdir [file join $::testdir resistor]
file delete -force $::rdir
file mkdir $::rdir
set ::gds [file join $::root build gds res_ref.gds]

# The boundaries of a GDS file by structure, as {layer datatype x1 y1 x2 y2} in um, and its
# references as {sname dx dy}. Reflected, turned or arrayed references are refused.
proc gds_shapes {file} {
    set f [open $file rb]; set data [read $f]; close $f
    set pos 0
    set size [string length $data]
    set shapes [dict create]
    set refs [dict create]
    set name ""; set kind ""; set dbu 0.001
    while {$pos + 4 <= $size} {
        binary scan $data @${pos}Sucu length type
        if {$length < 4} { error "$file is garbled at byte $pos" }
        set start [expr {$pos + 4}]
        set count [expr {$length - 4}]
        incr pos $length
        switch -- [format %02x $type] {
            03 { set dbu [expr {[gdsbox::real8 [string range $data [expr {$start + 8}] [expr {$start + 15}]]] * 1e6}] }
            06 { set name [string trimright [string range $data $start [expr {$start + $count - 1}]] \0]
                 dict set shapes $name {}; dict set refs $name {} }
            08 { set kind boundary; set layer ""; set dtype "" }
            0a { set kind sref }
            0b - 1b - 1c { error "$file: a turned, scaled or arrayed reference is not read" }
            1a { binary scan $data @${start}Su flags
                 if {$flags} { error "$file: a reflected reference is not read" } }
            0d { binary scan $data @${start}Su layer }
            0e { binary scan $data @${start}Su dtype }
            12 { set sname [string trimright [string range $data $start [expr {$start + $count - 1}]] \0] }
            10 {
                binary scan $data @${start}I[expr {$count / 4}] xy
                if {$kind eq "sref"} {
                    dict lappend refs $name [list $sname [expr {[lindex $xy 0] * $dbu}] [expr {[lindex $xy 1] * $dbu}]]
                } elseif {$kind eq "boundary"} {
                    set xs {}; set ys {}
                    foreach {x y} $xy { lappend xs $x; lappend ys $y }
                    dict lappend shapes $name [list $layer $dtype \
                        [expr {[tcl::mathfunc::min {*}$xs] * $dbu}] [expr {[tcl::mathfunc::min {*}$ys] * $dbu}] \
                        [expr {[tcl::mathfunc::max {*}$xs] * $dbu}] [expr {[tcl::mathfunc::max {*}$ys] * $dbu}]]
                }
            }
            11 { set kind "" }
        }
    }
    return [list $shapes $refs]
}

# Every rectangle of layer/datatype in cell, flat.
proc flat_rects {shapes refs cell layer dtype {dx 0} {dy 0}} {
    set out {}
    foreach s [dict get $shapes $cell] {
        lassign $s l d x1 y1 x2 y2
        if {$l == $layer && $d == $dtype} {
            lappend out [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    foreach r [dict get $refs $cell] {
        lassign $r child rx ry
        lappend out {*}[flat_rects $shapes $refs $child $layer $dtype [expr {$dx + $rx}] [expr {$dy + $ry}]]
    }
    return $out
}

test extblock "every rppd body (PolyRes, 128/0) in res_ref's GDS lies 0.18 um or more inside an EXTBlock (111/0)" -body {
    lassign [gds_shapes $::gds] shapes refs
    set bodies [flat_rects $shapes $refs res_ref 128 0]
    set blocks [flat_rects $shapes $refs res_ref 111 0]
    set bare 0
    foreach b $bodies {
        lassign $b x1 y1 x2 y2
        set in 0
        foreach k $blocks {
            lassign $k u1 v1 u2 v2
            if {$x1 - $u1 >= 0.18 - 1e-6 && $y1 - $v1 >= 0.18 - 1e-6 && $u2 - $x2 >= 0.18 - 1e-6 && $v2 - $y2 >= 0.18 - 1e-6} { set in 1 }
        }
        if {!$in} { incr bare }
    }
    list [llength $bodies] $bare
} -result {82 0}

# signoff's extracted netlist (seconds): build/extracted/res_ref.spice
set ::extracted [file join $::root build extracted res_ref.spice]
set ::ext_status [catch {exec sh -c "cd [list $::root] && signoff extract signoff/biquad.toml res_ref 2>&1"} ::ext_out]

test extracted "signoff extracts res_ref" -body {
    list $::ext_status [file exists $::extracted]
} -result {0 1}

# The rppd lines of a netlist: {pins w l}.
proc rppd_lines {file} {
    set out {}
    foreach line [split [slurp $file] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $w 0]] && [lindex $w 4] eq "rppd"} {
            set p [dict create]
            foreach kv [lrange $w 5 end] { lassign [split $kv =] k v; dict set p $k $v }
            lappend out [list [lrange $w 1 3] [dict get $p w] [dict get $p l]]
        }
    }
    return $out
}

# The sizes' squares in the sizes' segments, each on the 5 nm grid, as the tiler's header
# gives it.
set ::segments [dict get $sizes resistor segments]
set ::seg_l [expr {round([dict get $sizes resistor squares] * [dict get $sizes resistor w] / $::segments / 0.005) * 0.005}]

test extracted-segments "the sizes' segments of their W and length, and two dummies with every pin on VSS" -body {
    set act 0; set dum 0; set odd {}
    foreach d [rppd_lines $::extracted] {
        lassign $d pins w l
        if {$w ne "0.5u" || abs([string trimright $l u] - $::seg_l) > 1e-4} { lappend odd $d }
        if {$pins eq {VSS VSS VSS}} { incr dum } else { incr act }
    }
    list [expr {$act == $::segments}] $dum $odd
} -result {1 2 {}}

# R between PLUS and MINUS at tt, 27 C (ngspice .op, 1 V across, VSS at 0).
proc resistance {netlist tag} {
    set dir [file join $::rdir $tag]
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set f [open [file join $dir op.sp] w]
    puts $f "* res_ref at tt\n.lib cornerRES.lib res_typ\n.include [file normalize $netlist]"
    puts $f "X1 plus 0 0 res_ref\nV1 plus 0 1\n.control\nset num_threads=1\nop\nlet r = -1/i(V1)\necho RESISTANCE \$&r\n.endc\n.end"
    close $f
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    catch {exec sh -c "cd [list $dir] && ngspice -b op.sp 2>&1"} out
    if {![regexp -line {^RESISTANCE ([0-9.eE+-]+)$} $out -> r]} { return -code error "ngspice: [string range $out end-300 end]" }
    return $r
}

# By hand: the sizes' squares times the sheet resistance at tt (the fit's rppd typ rsh,
# 260 ohm/sq), plus two heads a segment. The kit's rppd takes W 6 nm wider in its subcircuit
# and its r3_cmc model widens it by xw = 6 nm again, so the squares count at W / (W + 12 nm);
# each head is rzspec / W = 35e-6 ohm m / 0.5 um = 70 ohm.
proc fit_rsh {} {
    foreach line [split [slurp [file join $::root design techfit.csv]] \n] {
        if {[string match "rppd,typ,any,rsh,*" $line]} { return [lindex [split $line ,] 4] }
    }
    error "design/techfit.csv has no rppd typ rsh"
}
set ::w [dict get $sizes resistor w]
set ::plain [expr {[dict get $sizes resistor squares] * [fit_rsh]}]
set ::heads [expr {2 * $::segments * 35e-6 / ($::w * 1e-6)}]
set ::hand [expr {$::plain * $::w / ($::w + 0.012) + $::heads}]

foreach {which net} [list extracted $::extracted schematic [file join $::root cells res_ref.spice]] {
    test resistance-$which "res_ref ($which) at tt within 0.5% of the hand calculation" -body {
        set r [resistance $net $which]
        set ::r_sim($which) $r
        puts [format "RESISTOR %-10s R %.4g ohm  hand %.4g ohm (%+.2f%%)  squares x rsh + heads %.4g ohm (%+.2f%%)" \
            $which $r $::hand [expr {100 * ($r / $::hand - 1)}] [expr {$::plain + $::heads}] \
            [expr {100 * ($r / ($::plain + $::heads) - 1)}]]
        expr {abs($r / $::hand - 1) <= 0.005}
    } -result 1
}

test resistance-sizes "the hand analysis's R at tt within 0.5% of the extracted res_ref's" -body {
    if {![info exists ::r_sim(extracted)]} { return "no simulated R" }
    set r [dict get $sizes resistor r_tt_ohm]
    list [expr {abs($r / $::r_sim(extracted) - 1) <= 0.005}] [format %+.2f%% [expr {100 * ($r / $::r_sim(extracted) - 1)}]]
} -match glob -result {1 *}

cleanupTests
