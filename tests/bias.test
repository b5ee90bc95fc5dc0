# The bias and trim of the hand analysis: the reference's law, the calibration rule and the
# lowest fc it can leave.
source [file join [file dirname [file normalize [info script]]] hand.tcl]

size::load_tech [size::read_techfit $::fit]
size_committed

test bias-reference-law "the reference current is n UT ln K / R within 15% (tt, code 7)" -body {
    set p [size::eval_point tt 7]
    set hand [expr {[size::tf n ppair tt 27] * [size::ut 27] * log([dict get $size::ch ref k]) / [dict get $p r_ohm]}]
    set r [expr {[dict get $p i_ref] / $hand}]
    list [expr {$r > 0.85 && $r < 1.15}] [format %.3f $r]
} -match glob -result {1 *}

test bias-line-current "the line carries I_u (N0 + code) and the off switches' leakage" -body {
    set p [size::eval_point tt 7]
    set want [expr {[dict get $p i_u] * 11 + [dict get $p i_dac_switch_leak]}]
    expr {abs([dict get $p i_line] / $want - 1) < 1e-12}
} -result 1

proc pts {args} {
    set l {}
    set c 0
    foreach f $args { lappend l [dict create code $c fc $f]; incr c }
    return $l
}
test bias-cal-log "the code nearest 20 Hz in log, not in Hz: 18.9 and 21.1 are 1.1 Hz off each, 21.1 is nearer in log, in both orders" -body {
    list [size::cal_code [pts 17.0 18.9 21.1 23.0]] [size::cal_code [lreverse [pts 17.0 18.9 21.1 23.0]]]
} -result {2 2}

test bias-cal-edges "fc(0) just above and just under 400 / fc(1), where both codes are as far from 20 Hz in log" -body {
    set b [expr {400.0 / 21.05}]
    list [size::cal_code [pts [expr {$b * 1.0001}] 21.05]] [size::cal_code [pts [expr {$b / 1.0001}] 21.05]]
} -result {0 1}

test bias-calibrated-low "the lowest fc is 20 / sqrt(fc(hi) / fc(lo)) of the codes that bracket 20 Hz (hand calculation)" -body {
    set out {}
    foreach cn {tt ff_fastrc_70c ss_slowrc_0c} {
        lassign [size::bracket $cn] plo phi
        set want [expr {20.0 / sqrt([dict get $phi fc] / [dict get $plo fc])}]
        lassign [size::calibrated $cn] pc pl
        lappend out [expr {abs([dict get $pl fc] / $want - 1) < 2e-4}] \
            [expr {[dict get $pc code] in [list [dict get $plo code] [dict get $phi code]]}] \
            [expr {[dict get $phi code] - [dict get $plo code]}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1}

test bias-step-size "a step near the centre code is at most 10/9 (N0 = 4), within the mirrors' errors" -body {
    set p5 [size::eval_point tt 5]; set p6 [size::eval_point tt 6]
    expr {[dict get $p6 fc] / [dict get $p5 fc] < 10.0 / 9 * 1.02}
} -result 1

cleanupTests
