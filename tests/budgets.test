# The budgets of the hand analysis: each with its limit and sense, a value just inside and
# one just past, the choice of a worst in both orders, and the gate current against the fit.
source [file join [file dirname [file normalize [info script]]] hand.tcl]

size::load_tech [size::read_techfit $::fit]
set ::sz [committed_sizes]
set ::res [size::analyse [dict get $::sz design cap_unit units_per_integrator] [dict get $::sz design slices ota1]]
# what main adds before the budgets
dict set ::res vctrl_dv 0.1
dict set ::res noise_worst {50.0 tt}
dict set ::res thd_db -50.0
dict set ::res area [size::area_parts]
set ::budgets [size::budgets $::res]

proc budget {name} {
    foreach b $::budgets { if {[lindex $b 0] eq $name} { return $b } }
    error "no budget $name"
}
# {inside past} for a budget at its own limit: 1 passes, 0 fails
proc edge {name} {
    lassign [budget $name] n v sense lim
    set d [expr {abs($lim) * 1e-6 + 1e-12}]
    set in  [expr {$sense eq "max" ? $lim - $d : $lim + $d}]
    set out [expr {$sense eq "max" ? $lim + $d : $lim - $d}]
    list [size::budget_ok [lreplace [budget $name] 1 1 $in]] [size::budget_ok [lreplace [budget $name] 1 1 $out]]
}

foreach {name sense lim} {
    i_vdd max 1.0e-6
    trim_span_tt min 4.3
    gate_current_share max 1.0
    mirror_error max 0.05
    area max 120000
    q_min min 0.6
    q_max max 0.8
    q_min_3sigma min 0.6
    q_max_3sigma max 0.8
    gain_min_db min 0.0
    gain_max_db max 10.0
    ic_pair_code15 max 0.05
    ic_ndiode_code0 min 0.3
    vgs_ndiode_ut_ff70 min 4.0
    ota1_branch max 20e-9
    noise max 100
    thd max -40
    fc_nonrising_steps max 0
    fc_window_miss_hz max 2.0
    headroom min 0.12
    startup_kick_share max 0.01
    cp_leak_share max 0.02
    thd_bench_min max 30
} {
    test budgets-$name-limit "budget $name: $sense $lim" -body {
        lrange [budget $name] 2 3
    } -result [list $sense $lim]
    test budgets-$name-edge "budget $name: just inside holds, just past fails" -body {
        edge $name
    } -result {1 0}
}

test budgets-every-corner "the budgets that sweep corners see all eleven of the specification" -body {
    expr {[dict keys [dict get $::res sweep]] eq [size::corner_names] && [llength [size::corner_names]] == 11}
} -result 1

test budgets-garbled "a budget value that is not a number fails" -body {
    size::budget_ok {x nan max 1.0 1 here}
} -result 0

test budgets-worst-max "the worst of a max budget is the largest, in both orders" -body {
    list [size::worst max {{1 a} {3 b} {2 c}}] [size::worst max {{2 c} {3 b} {1 a}}]
} -result {{3 b} {3 b}}

test budgets-worst-min "the worst of a min budget is the smallest, in both orders" -body {
    list [size::worst min {{1 a} {3 b} {2 c}}] [size::worst min {{2 c} {3 b} {1 a}}]
} -result {{1 a} {1 a}}

test budgets-thd-points "the thd bench's points: 0.25 s of settling and 4096 points at 5 kHz at 0.3 ms a step, 3,564" -body {
    size::thd_points
} -result 3564

test budgets-gate-table "the varactor's gate current at a fitted point: area and edge terms of the fit, the larger end" -body {
    set p [size::pt $::res ff_fastrc_70c 0]
    set g [size::gate_currents $p 0.3]
    set w [dict get $size::ch varactor w]
    set va [expr {$w * [dict get $size::ch varactor l]}]
    set hand {}
    foreach v {+0.30 -0.30} {
        lappend hand [expr {abs([size::tf jg_v$v pgate ff 70]) * $va + abs([size::tf jw_v$v pgate_edge ff 70]) * $w}]
    }
    expr {abs([dict get $g lp.varactor] / max([lindex $hand 0], [lindex $hand 1]) - 1) < 1e-9}
} -result 1

cleanupTests
