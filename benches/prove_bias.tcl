# The bias's parts of the schematic-level proof: the reference at every corner, its start-up.

namespace eval prove {
    variable bias_code 7
    variable start_corners {tt ff_fastrc_70c ss_slowrc_0c}
    # the start bench's share of the transient points, a corner
    variable start_points 2000
}

proc prove::block_netlist {} {
    variable root
    return [file join $root cells biquad.spice]
}

# The corner whose ratio lies farthest from 1 (in log), from a dict corner -> ratio.
proc prove::worst {ratios} {
    set worst ""; set far -1
    dict for {c r} $ratios {
        if {![string is double -strict $r] || $r <= 0} { error "prove: ratio of $c is not a positive number: '$r'" }
        set d [expr {abs(log($r))}]
        if {$d > $far} { set far $d; set worst $c }
    }
    if {$worst eq ""} { error "prove: no ratio to pick a worst from" }
    return $worst
}

# The max of a row of the specification (signoff/biquad.limits.toml).
proc prove::spec_max {row {file ""}} {
    variable root
    if {$file eq ""} { set file [file join $root signoff biquad.limits.toml] }
    if {![file readable $file]} { error "prove: can't read $file" }
    set f [open $file]; set text [read $f]; close $f
    set in 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} { set in 0; continue }
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> n]} { set in [expr {$n eq $row}]; continue }
        if {$in && [regexp {^max\s*=\s*(\S+)} $line -> v]} {
            if {![string is double -strict $v]} { error "prove: the max of row $row is not a number: '$v'" }
            return $v
        }
    }
    error "prove: no max of row $row in $file"
}

# A limit check: sim against a max, printed in the place of a ratio's line.
proc prove::limit {part corner code fig sim max} {
    variable fails
    foreach {n v} [list sim $sim max $max] {
        if {![string is double -strict $v]} { error "prove: $n is not a number: '$v'" }
    }
    set v [expr {$sim <= $max ? "PASS" : "FAIL"}]
    if {$v ne "PASS"} { incr fails }
    puts [format "PROVE %-7s %-18s %4s %-16s %11.4g %11s %7s %5s %s" $part $corner $code $fig $sim - - <=$max $v]
    return $v
}

# The VDD current of the bias bench by hand, in A: both branches of the reference, every DAC
# unit (into the line or straight to VDD) and the line's mirror outputs (the four tails and
# COMB, held at vcm), which carry the line's current times their columns over the line's. The
# start-up's column is left out: its diode string passes far less than a unit, so su sits
# near 0 V.
proc prove::bias_vdd_hand {s corner code} {
    set iref [dict get $s reference $corner i_ref_a]
    set iu [dict get $s predicted $corner.code$code i_u]
    set n0 [dict get $s design n0]
    set units [expr {$n0 + (1 << [dict get $s design bits]) - 1}]
    set out 0
    foreach ota {ota1 ota2 ota3 ota4} { incr out [dict get $s devices $ota tail par] }
    incr out [dict get $s devices bias combiner_source par]
    set line [dict get $s devices bias line_diode par]
    return [expr {2 * $iref + $units * $iu + double($out) / $line * $iu * ($n0 + $code)}]
}

# The reference current at every corner at code 7: against n UT ln K / R within 1.25 (the
# formula leaves out the PMOS pair's finite inversion and the NMOS mirror's error, which the
# hand analysis puts at 4% to 8%; a K of 4 or 16 instead of 8 moves it by 0.67 or 1.33,
# and half the resistor by 2), and against the hand analysis's solution; XPK's current, the
# line current i_u (N0 + 7) and the VDD current against the hand analysis's, each within 1.1.
proc prove::part_bias {} {
    variable bias_code
    set s [prove::sizes]
    set n0 [dict get $s design n0]
    set code $bias_code
    set jobs {}
    foreach c [corner::names] { lappend jobs [prove::job bias_$c bias $c [prove::block_netlist] -code $code] }
    set res [prove::runall $jobs]
    set ratios [dict create]
    foreach c [corner::names] {
        set ref [dict get $s reference $c]
        set pred [dict get $s predicted $c.code$code]
        set iref [prove::fig $res bias_$c i_ref_na]
        if {$iref ne ""} {
            set formula [expr {[dict get $ref i_nutlnk_a] * 1e9}]
            prove::line bias $c $code i_ref_formula $iref $formula 1.25
            prove::line bias $c $code i_ref $iref [expr {[dict get $ref i_ref_a] * 1e9}] 1.1
            dict set ratios $c [expr {$iref / $formula}]
        }
        set irefk [prove::fig $res bias_$c i_refk_na]
        if {$irefk ne ""} { prove::line bias $c $code i_refk $irefk [expr {[dict get $ref i_ref_a] * 1e9}] 1.1 }
        set iline [prove::fig $res bias_$c i_line_na]
        if {$iline ne ""} {
            prove::line bias $c $code i_line $iline [expr {[dict get $pred i_u] * ($n0 + $code) * 1e9}] 1.1
        }
        set ivdd [prove::fig $res bias_$c i_vdd_na]
        if {$ivdd ne ""} { prove::line bias $c $code i_vdd $ivdd [expr {[prove::bias_vdd_hand $s $c $code] * 1e9}] 1.1 }
    }
    if {[dict size $ratios]} {
        set w [prove::worst $ratios]
        puts [format "PROVE bias worst i_ref_formula at %s (ratio %.3f)" $w [dict get $ratios $w]]
    }
    return $res
}

# The start-up at three corners: settle_ms against the startup row's max (no hand figure),
# and the op's reference current against the hand analysis's, so that an op found in the
# zero-current state can't pass.
proc prove::part_start {} {
    variable bias_code; variable start_corners; variable start_points
    set s [prove::sizes]
    set code $bias_code
    set max [prove::spec_max startup]
    set jobs {}
    foreach c $start_corners { lappend jobs [prove::job start_$c start_bias $c [prove::block_netlist] -code $code] }
    set res [prove::runall $jobs]
    foreach c $start_corners {
        set iref [prove::fig $res start_$c i_ref_op_na]
        if {$iref ne ""} {
            prove::line start $c $code i_ref_op $iref [expr {[dict get $s reference $c i_ref_a] * 1e9}] 1.1
        }
        set settle [prove::fig $res start_$c settle_ms]
        if {$settle ne ""} { prove::limit start $c $code settle_ms $settle $max }
        set points [prove::fig $res start_$c points]
        if {$points ne ""} { prove::limit start $c $code points $points $start_points }
    }
    return $res
}
