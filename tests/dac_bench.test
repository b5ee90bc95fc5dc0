# The dac bench and part dac of the proof: the bias and the DAC at tt and ff 70 C against the
# hand analysis; the linearity figures, the part's bounds and run.tcl's parser on crafted
# inputs; the bench's own control script on ideal stubs of the bias and the DAC.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root benches run.tcl]
source [file join $::root benches prove.tcl]
source [file join $::root benches prove_dac.tcl]

set ::sizes [prove::sizes]
set ::cases [file join $::root tests cases dac]
set ::dac_figs [dict get $bench::benches dac figures]
set ::n0 [dict get $::sizes design n0]

# the verdicts of one figure in a corner's checks
proc verdicts {part corner fig} {
    set v {}
    foreach c [dict get $part $corner checks] { if {[lindex $c 0] eq $fig} { lappend v [lindex $c 2] } }
    return $v
}

# --- the part on the block netlists: two runs in parallel, one thread each -----------------
set prove::jobs 2
set ::part [prove::part_dac]

foreach corner {tt ff_fastrc_70c} {
    test dac-$corner-codes "$corner: every code's line current within 10% of I_u (N0 + code)" -body {
        set v [verdicts $::part $corner line_na]
        list [llength $v] [lsort -unique $v]
    } -result {16 PASS}
    test dac-$corner-monotonic "$corner: the line current rises at each of the 15 steps" -body {
        verdicts $::part $corner monotonic
    } -result PASS
    test dac-$corner-span "$corner: span within 1% of (N0 + 15) / N0 = 4.75" -body {
        verdicts $::part $corner span
    } -result PASS
    test dac-$corner-step "$corner: the worst step within 10% of the mean step" -body {
        verdicts $::part $corner worst_step
    } -result PASS
    test dac-$corner-points "$corner: 17 operating points solved, one session" -body {
        verdicts $::part $corner points
    } -result PASS
}
test dac-leak-ff70 "ff 70 C, code 0: the line's current above the N0 units' own within a factor of 2 of the hand's off-switch leakage" -body {
    verdicts $::part ff_fastrc_70c i_leak_pa
} -result PASS

# --- the linearity figures --------------------------------------------------------------
# currents of code 0 to 15 from their steps (a list of 15), starting at n0
proc from_steps {steps} {
    set c [list [expr {double($::n0)}]]
    foreach s $steps { lappend c [expr {[lindex $c end] + $s}] }
    return $c
}
proc unit_steps {args} {
    set s [lrepeat 15 1.0]
    foreach {k v} $args { lset s [expr {$k - 1}] $v }
    return $s
}
proc lin {cur} {
    set d [prove::dac_linearity $cur]
    return [list [dict get $d monotonic] [format %.4f [dict get $d span]] [format %.4f [dict get $d worst_step]] \
        [dict get $d worst_step_code] [format %.4f [dict get $d inl_units]] [dict get $d inl_code]]
}

test lin-ideal "equal steps: monotonic, span (N0 + 15) / N0, worst step 1, no deviation" -body {
    lin [from_steps [unit_steps]]
} -result {1 4.7500 1.0000 1 0.0000 0}
test lin-step-just-falls "the step to code 8 just falls: not monotonic" -body {
    lindex [lin [from_steps [unit_steps 8 -1e-6]]] 0
} -result 0
test lin-step-just-rises "the step to code 8 just rises: monotonic" -body {
    lindex [lin [from_steps [unit_steps 8 1e-6]]] 0
} -result 1
test lin-step-flat "a flat step is not a rise" -body {
    lindex [lin [from_steps [unit_steps 8 0.0]]] 0
} -result 0
test lin-worst-low-first "a low step at code 3 beside a smaller high one at code 10: code 3" -body {
    lrange [lin [from_steps [unit_steps 3 0.95 10 1.03]]] 2 3
} -result {0.9513 3}
test lin-worst-low-last "the same steps the other way round: code 10" -body {
    lrange [lin [from_steps [unit_steps 3 1.03 10 0.95]]] 2 3
} -result {0.9513 10}
test lin-worst-high-first "a high step at code 3 beside a smaller low one at code 10: code 3" -body {
    lrange [lin [from_steps [unit_steps 3 1.05 10 0.97]]] 2 3
} -result {1.0486 3}
test lin-worst-high-last "the same steps the other way round: code 10" -body {
    lrange [lin [from_steps [unit_steps 3 0.97 10 1.05]]] 2 3
} -result {1.0486 10}
test lin-worst-tie "two steps as far from the mean: the first" -body {
    lrange [lin [from_steps [unit_steps 4 1.25 12 0.75]]] 2 3
} -result {1.2500 4}
test lin-inl-above-first "the line bows up more at code 5 than down at code 12: +, code 5" -body {
    set c [from_steps [unit_steps]]
    lset c 5 [expr {[lindex $c 5] + 0.3}]
    lset c 12 [expr {[lindex $c 12] - 0.2}]
    lrange [lin $c] 4 5
} -result {0.3000 5}
test lin-inl-below-first "down more at code 5 than up at code 12: -, code 5" -body {
    set c [from_steps [unit_steps]]
    lset c 5 [expr {[lindex $c 5] - 0.3}]
    lset c 12 [expr {[lindex $c 12] + 0.2}]
    lrange [lin $c] 4 5
} -result {-0.3000 5}
test lin-inl-above-last "up more at code 12 than down at code 5: +, code 12" -body {
    set c [from_steps [unit_steps]]
    lset c 5 [expr {[lindex $c 5] - 0.2}]
    lset c 12 [expr {[lindex $c 12] + 0.3}]
    lrange [lin $c] 4 5
} -result {0.3000 12}
foreach {name cur pattern} {
    empty      {}                 "*no currents*"
    two        {4 5}              "*only 2 currents*"
    word       {4 5 abc 7}        "*not a number: 'abc'*"
    nan        {4 5 NaN 7}        "*not a number: 'NaN'*"
    zero       {4 0 6 7}          "*not positive*"
    falling    {7 6 5 4}          "*not above the first's*"
} {
    test lin-bad-$name "currents $name: an error" -body {
        list [catch {prove::dac_linearity $cur} msg] [string match $pattern $msg]
    } -result {1 1}
}

# --- the part's bounds, on crafted runs ---------------------------------------------------
set ::iu [dict get $::sizes predicted tt.code7 i_u]
# a run's figures: code k at f times the hand's, but span s and one step of ratio r to the
# mean at code rk when given
proc craft {{f 1.0} {s ""} {r ""} {rk 5} {leak 20} {mono ""} {points 17}} {
    set hand0 [expr {$::iu * $::n0 * 1e9 * $f}]
    if {$s eq ""} { set s [expr {($::n0 + 15) / double($::n0)}] }
    set steps [lrepeat 15 1.0]
    if {$r ne ""} { lset steps [expr {$rk - 1}] [expr {14.0 * $r / (15 - $r)}] }
    set total 0.0
    foreach x $steps { set total [expr {$total + $x}] }
    set unit [expr {$hand0 * ($s - 1) / $total}]
    set cur [list $hand0]
    foreach x $steps { lappend cur [expr {[lindex $cur end] + $unit * $x}] }
    set figs [dict create]
    for {set k 0} {$k < 16} {incr k} { dict set figs i_c${k}_na [lindex $cur $k] }
    if {$mono eq ""} { set mono [dict get [prove::dac_linearity $cur] monotonic] }
    dict set figs monotonic $mono
    dict set figs span [expr {[lindex $cur end] / $hand0}]
    dict set figs i_leak_pa $leak
    dict set figs points $points
    return [dict create dac_tt [list 0 $figs ""]]
}
proc check {res {leak ""}} {
    set prove::fails 0
    set r [prove::dac_check $res tt $::sizes $leak]
    return [dict get $r checks]
}
proc of {checks fig} { lmap c $checks { if {[lindex $c 0] ne $fig} continue; lindex $c 2 } }

foreach {f want} {1.099 PASS 1.101 FAIL 0.9099 PASS 0.9083 FAIL} {
    test bound-line-$f "every code at $f times I_u (N0 + code): $want" -body {
        lsort -unique [of [check [craft $f]] line_na]
    } -result $want
}
foreach {s want} {4.7030 PASS 4.7025 FAIL 4.7974 PASS 4.7976 FAIL} {
    test bound-span-$s "span $s against 4.75 (1%): $want" -body {
        of [check [craft 1.0 $s]] span
    } -result $want
}
foreach {r want} {1.099 PASS 1.101 FAIL 0.9099 PASS 0.9083 FAIL} {
    test bound-step-$r "the step to code 5 at $r times the mean step: $want" -body {
        set c [check [craft 1.0 "" $r]]
        list [of $c worst_step] [lsearch -inline -index 0 $c worst_step]
    } -result [list $want [list worst_step 5 $want]]
}
foreach {lk want} {39.8 PASS 40.2 FAIL 10.05 PASS 9.95 FAIL} {
    test bound-leak-$lk "a leak of $lk pA against the hand's 20 pA (factor 2): $want" -body {
        of [check [craft 1.0 "" "" 5 $lk] 20e-12] i_leak_pa
    } -result $want
}
test bound-monotonic-zero "the deck's monotonic 0 fails, and disagrees with rising currents" -body {
    set c [check [craft 1.0 "" "" 5 20 0]]
    list [of $c monotonic] [of $c deck_figures] $prove::fails
} -result {FAIL FAIL 2}
test bound-points "16 points where 17 are due fails" -body {
    of [check [craft 1.0 "" "" 5 20 "" 16]] points
} -result FAIL
test check-run-failed "a failed run: every figure fails" -body {
    set res [dict create dac_tt [list 1 {} "run.tcl: ngspice exited 1"]]
    set c [check $res 20e-12]
    list [lsort -unique [lmap x $c { lindex $x 2 }]] [llength [of $c line_na]] [expr {$prove::fails >= 20}]
} -result {FAIL 16 1}
test check-figure-missing "a run without code 7's current: code 7 fails, no linearity" -body {
    set res [craft]
    lassign [dict get $res dac_tt] st f out
    dict unset f i_c7_na
    set c [check [dict create dac_tt [list 0 $f ""]]]
    list [lindex [of $c line_na] 7] [lsort -unique [lreplace [of $c line_na] 7 7]] [of $c worst_step]
} -result {FAIL PASS {}}

# --- run.tcl's parser with the dac bench's figures ------------------------------------------
proc output {args} {
    set t ""
    for {set k 0} {$k < 16} {incr k} { append t "FIG i_c${k}_na [expr {4 + $k}]\n" }
    append t "FIG monotonic 1\nFIG span 4.75\nFIG i_leak_pa 10\nFIG points 17\n"
    foreach {from to} $args { set t [string map [list $from $to] $t] }
    return $t
}
test parse-whole "a whole output: 20 figures" -body {
    dict size [bench::parse [output] $::dac_figs]
} -result 20
foreach {name from to pattern} {
    missing  "FIG i_c7_na 11\n"  ""                    "*figure i_c7_na is missing*"
    garbled  "FIG span 4.75"     "FIG span"            "*garbled figure line*"
    nan      "FIG span 4.75"     "FIG span nan"        "*not a number*"
    twice    "FIG points 17"     "FIG points 17\nFIG points 17" "*printed twice*"
    error    "FIG points 17"     "Error: no such vector vline#branch\nFIG points 17" "ngspice: Error*"
} {
    test parse-$name "an output with a $name figure fails" -body {
        list [catch {bench::parse [output $from $to] $::dac_figs} msg] [string match $pattern $msg]
    } -result {1 1}
}

# --- the bench's control script on ideal stubs ----------------------------------------------
set ::stubs [prove::runall [lmap k {rises falls no_op} { prove::dac_job tt [file join $::cases stub_$k.spice] dac_stub_$k }]]
proc stub {k} { dict get $::stubs dac_stub_$k }

test stub-step-just-rises "the step to code 8 rises by 1 pA: monotonic 1, 17 points, the 10 pA beside the units" -body {
    lassign [stub rises] st f
    list $st [dict get $f monotonic] [dict get $f points] [dict get $f i_leak_pa] [dict get $f i_c8_na] [dict get $f span]
} -result {0 1 17 10 11.011 4.49152}
test stub-step-just-falls "the step to code 8 falls by 1 pA: monotonic 0" -body {
    lassign [stub falls] st f
    list $st [dict get $f monotonic] [dict get $f i_c7_na] [dict get $f i_c8_na]
} -result {0 0 11.01 11.009}
test stub-no-op "a netlist whose op fails: the run fails, naming ngspice" -body {
    lassign [stub no_op] st f out
    list $st [string match "*ngspice found no operating point*" $out]
} -result {1 1}

cleanupTests
