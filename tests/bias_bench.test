# The bias's benches and their proof: the reference at the eleven corners, the start-up at
# three, the zero-current state at two, and the measurements' own cases.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root benches run.tcl]
source [file join $::root benches prove.tcl]
source [file join $::root benches prove_bias.tcl]
source [file join $::root benches zero_state.tcl]
source [file join $::root design sizes.tcl]

set ::work [file join $::testdir bias_bench]
file mkdir $::work
set ::cases [file join $::root tests cases bias_bench]

# Runs a command from a folder with extra environment (a dict); {exit-status output seconds}.
proc run_in {dir envs args} {
    set keep [dict create]
    dict for {k v} $envs {
        if {[info exists ::env($k)]} { dict set keep $k $::env($k) }
        set ::env($k) $v
    }
    set old [pwd]
    cd $dir
    set t0 [clock milliseconds]
    set st [catch {exec {*}$args 2>@1} out]
    set sec [expr {([clock milliseconds] - $t0) / 1000.0}]
    cd $old
    dict for {k v} $envs {
        if {[dict exists $keep $k]} { set ::env($k) [dict get $keep $k] } else { unset ::env($k) }
    }
    return [list $st $out $sec]
}
proc figures {out} {
    set d [dict create]
    foreach line [split $out \n] { if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set d $k $v } }
    return $d
}
# PROVE lines of a part's output: a dict "corner figure" -> {sim hand ratio bound verdict}
proc prove_lines {out part} {
    set d [dict create]
    foreach line [split $out \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] ne "PROVE" || [lindex $w 1] ne $part || [llength $w] != 10} continue
        dict set d "[lindex $w 2] [lindex $w 4]" [lrange $w 5 9]
    }
    return $d
}

# --- the choice of a worst corner, the startup row's limit, a limit line ---------------------
test worst-both-orders "the ratio farthest from 1 in log is the worst, in either order" -body {
    list [prove::worst {a 1.10 b 0.85}] [prove::worst {b 0.85 a 1.10}] [prove::worst {a 1.2 b 0.8}] [prove::worst {b 0.8 a 1.2}]
} -result {b b b b}
test worst-garbled "a ratio that is not a positive number fails" -body {
    list [catch {prove::worst {a 1.1 b x}}] [catch {prove::worst {a 1.1 b 0}}] [catch {prove::worst {}}]
} -result {1 1 1}
test spec-max-startup "the startup row's max is read from the specification" -body {
    prove::spec_max startup
} -result 500.0
set ::limits_bad [file join $::work limits_bad.toml]
set f [open $::limits_bad w]; puts $f "\[\[spec\]\]\nname = \"startup\"\nmax = five\n"; close $f
test spec-max-garbled "a missing row, a garbled max and a missing file fail" -body {
    list [catch {prove::spec_max nosuch}] [catch {prove::spec_max startup $::limits_bad}] \
        [catch {prove::spec_max startup [file join $::work none.toml]}]
} -result {1 1 1}
test limit-just-past "a figure at the max passes, one just past it fails" -body {
    set prove::fails 0
    set a [prove::limit start tt 7 settle_ms 500.0 500.0]
    set b [prove::limit start tt 7 settle_ms 500.01 500.0]
    list $a $b $prove::fails [catch {prove::limit start tt 7 settle_ms abc 500}]
} -result {PASS FAIL 1 1} -output {*} -match glob
set prove::fails 0

# --- the settle time, on stand-ins whose VDD current is a known waveform ----------------------
# The stand-ins' op current is 100 nA (plus pA through 1 Tohm resistors). Inside: the current
# jumps from 0 to 109.9 nA over 20 ms to 20.001 ms, so it enters the band at its lower edge,
# 90.0 nA, at 20.000819 ms, 19.000819 ms after the ramp's end.
proc start_case {name} {
    return [run_in $::root [dict create SIGNOFF_HEADER [file join $::root tests cases bench tt.sp] \
        SIGNOFF_NETLIST [file join $::cases $name.spice] SIGNOFF_VCM 0.55 SIGNOFF_DIR [file join $::work $name]] \
        tclsh [file join $::root benches run.tcl] start_bias -code 7]
}
test settle-inside "a current that ends 9.9% over the op's settles where it crosses the band's edge" -body {
    lassign [start_case settle_inside] st out
    set s [dict get [figures $out] settle_ms]
    list $st [expr {abs($s - 19.000819) < 1e-4}]
} -result {0 1}
test settle-outside "a current that ends 10.1% over the op's never settles: no settle_ms, the run fails" -body {
    lassign [start_case settle_outside] st out
    list $st [string match "*figure settle_ms is missing*" $out]
} -result {1 1}
test settle-late "a current that reaches the band only after half the run fails" -body {
    lassign [start_case settle_late] st out
    list $st [string match "*figure settle_ms is missing*" $out]
} -result {1 1}
test settle-ramp "a current in the band before the ramp's end settles at 0 ms" -body {
    lassign [start_case settle_ramp] st out
    list $st [dict get [figures $out] settle_ms]
} -result {0 0}

# --- the driver's parse with these benches' figures -----------------------------------------
set ::start_figs [dict get $bench::benches start_bias figures]
set ::zero_figs [dict get $bench::benches zero figures]
test parse-start-missing "start output without settle_ms fails" -body {
    list [catch {bench::parse "FIG points 441\nFIG i_vdd_op_na 95.9\nFIG i_ref_op_na 20.6\nFIG v_pg_end 0.948\n" $::start_figs} msg] \
        [string match "*settle_ms is missing*" $msg]
} -result {1 1}
test parse-start-garbled "start output with a garbled settle_ms fails" -body {
    list [catch {bench::parse "FIG points 441\nFIG i_vdd_op_na 95.9\nFIG i_ref_op_na 20.6\nFIG v_pg_end 0.948\nFIG settle_ms 1.2.3\n" $::start_figs}] \
        [catch {bench::parse "FIG points 441\nFIG i_vdd_op_na 95.9\nFIG i_ref_op_na 20.6\nFIG v_pg_end 0.948\nFIG settle_ms\n" $::start_figs}]
} -result {1 1}
test parse-zero-error "zero output with an ngspice error line fails" -body {
    list [catch {bench::parse "Error: The operating point could not be simulated successfully.\nFIG points 79\nFIG ratio_low 7.5\nFIG i_ref_na 20.2\n" $::zero_figs} msg] \
        [string match "ngspice: Error*" $msg]
} -result {1 1}
test fig-failed-run "a failed run's figure is counted as a fail, not read" -body {
    set prove::fails 0
    set v [prove::fig [dict create bias_tt [list 1 {i_ref_na 20} "run.tcl: ngspice exited 1"]] bias_tt i_ref_na]
    set w [prove::fig [dict create bias_tt [list 0 {} ""]] bias_tt i_ref_na]
    set r [list $v $w $prove::fails]
    set prove::fails 0
    set r
} -result {{} {} 2} -output {*} -match glob

# --- the zero-state judge and the loop's cut -----------------------------------------------
# hand i_ref 20 nA: the zero-current state is a rest under 2 nA; the working point within 1.25
set ::hand 20e-9
foreach {name iref verdict} {
    zero-under   1.98   zero
    zero-over    2.02   bad
    work-high-in 24.98  working
    work-high-out 25.02 bad
    work-low-in  16.02  working
    work-low-out 15.98  bad
} {
    test judge-$name "a rest at $iref nA against 20 nA is $verdict" -body {
        lindex [zero_state::judge tt [dict create ratio_low 5 i_ref_na $iref] $::hand] 0
    } -result $verdict
}
test judge-says "the zero verdict names the corner and the current, in the words signoff looks for" -body {
    set m [lindex [zero_state::judge ss_slowrc_0c [dict create ratio_low 0.04 i_ref_na 0.0073] $::hand] 1]
    list [string match "zero-current state at ss_slowrc_0c*0.0073 nA*" $m]
} -result 1
test judge-working-words "the working verdict does not carry the words of the zero verdict" -body {
    string match "*zero-current state*" [lindex [zero_state::judge tt [dict create ratio_low 7.5 i_ref_na 20.2] $::hand] 1]
} -result 0
test judge-missing "a missing or garbled figure, or no hand figure, is bad" -body {
    list [lindex [zero_state::judge tt [dict create i_ref_na 20] $::hand] 0] \
        [lindex [zero_state::judge tt [dict create ratio_low x i_ref_na 20] $::hand] 0] \
        [lindex [zero_state::judge tt [dict create ratio_low 5 i_ref_na 20] {}] 0]
} -result {bad bad bad}
test cut-design "the cut takes the mirror's output off pg onto pgo and makes both ports" -body {
    set t [zero_state::cut [slurp [file join $::root cells biquad.spice]]]
    list [regexp -line {^\.subckt bias LINE .* VDD VSS pg pgo$} $t] [regexp -line {^Xmn nd pgo su } $t] [regexp -line {^Xmn nd pg su } $t]
} -result {1 1 0}
test cut-refusals "no bias, no mirror line or two bias subcircuits are refused" -body {
    set t [slurp [file join $::root cells biquad.spice]]
    list [catch {zero_state::cut "* nothing\n"}] \
        [catch {zero_state::cut [regsub -line {^Xmn nd pg su } $t {Xmn nd pgx su }]}] \
        [catch {zero_state::cut "$t\n.subckt bias A\n.ends\n"}]
} -result {1 1 1}

# --- the parts at their corners (schematic) --------------------------------------------------
set ::runner [file join $::work part.tcl]
set f [open $::runner w]
puts $f "source [list [file join $::root benches prove.tcl]]"
puts $f "source [list [file join $::root benches prove_bias.tcl]]"
puts $f {set prove::jobs 2
prove::part_[lindex $argv 0]
exit [expr {$prove::fails > 0}]}
close $f

lassign [run_in $::root {} tclsh $::runner bias] ::bias_st ::bias_out ::bias_sec
puts "bias part: $::bias_sec s"
puts $::bias_out
set ::bias_lines [prove_lines $::bias_out bias]
foreach c [corner::names] {
    test bias-iref-$c "i_ref at $c within 1.25 of n UT ln K / R and within 1.1 of the hand analysis's" -body {
        list [lindex [dict get $::bias_lines "$c i_ref_formula"] 4] [lindex [dict get $::bias_lines "$c i_ref"] 4]
    } -result {PASS PASS}
    test bias-line-$c "the line, XPK and VDD currents at $c within 1.1 of the hand analysis's" -body {
        lmap k {i_line i_refk i_vdd} { lindex [dict get $::bias_lines "$c $k"] 4 }
    } -result {PASS PASS PASS}
}
test bias-worst "the part names its worst corner" -body {
    regexp {PROVE bias worst i_ref_formula at (\S+) } $::bias_out -> w
    expr {$w in [corner::names]}
} -result 1
test bias-part-exit "the bias part exits 0" -body { set ::bias_st } -result 0

lassign [run_in $::root {} tclsh $::runner start] ::start_st ::start_out ::start_sec
puts "start part: $::start_sec s"
puts $::start_out
set ::start_lines [prove_lines $::start_out start]
foreach c $prove::start_corners {
    test start-settles-$c "the start-up at $c settles within the startup row's 500 ms, its op at the working point" -body {
        lmap k {settle_ms i_ref_op points} { lindex [dict get $::start_lines "$c $k"] 4 }
    } -result {PASS PASS PASS}
}

# A second figure for the voltages: the op's pg against the transient's at 1 s, within 5 mV.
foreach c $prove::start_corners {
    test second-vpg-$c "pg of the bias bench's op and of the start bench's end agree at $c" -body {
        set v1 ""; set v2 ""
        regexp -line {^FIG v_pg (\S+)} [slurp [file join $::root build prove bias_$c bias.out]] -> v1
        regexp -line {^FIG v_pg_end (\S+)} [slurp [file join $::root build prove start_$c start_bias.out]] -> v2
        expr {abs($v1 - $v2) < 0.005}
    } -result 1
}
# The line's Vsg by hand at tt: the line diode and OTA2's tail are the same unit at the same
# current a column (i_u), so the line sits at vdd less the tail's Vgs in the hand analysis's
# prediction points; within 20 mV (a factor of 2 in the current moves it 20 mV).
test hand-vline-tt "v_line at tt within 20 mV of vdd less the tail unit's Vgs at i_u a column" -body {
    regexp -line {^FIG v_line (\S+)} [slurp [file join $::root build prove bias_tt bias.out]] -> v
    set hand [expr {1.2 - [dict get $sizes pred device_tail_ota2 vgs]}]
    expr {abs($v - $hand) < 0.02}
} -result 1
# su by hand: the six diodes in series can't pass a unit's current at 1.2 V, so the start-up's
# column pulls su to the rail and the kick is off.
foreach c [corner::names] {
    test hand-vsu-$c "su at $c under 50 mV, the kick off" -body {
        regexp -line {^FIG v_su (\S+)} [slurp [file join $::root build prove bias_$c bias.out]] -> v
        expr {$v < 0.05}
    } -result 1
}

# --- the zero-current state ---------------------------------------------------------------------
lassign [run_in $::root {} tclsh [file join $::root benches zero_state.tcl]] ::zero_st ::zero_out ::zero_sec
puts "zero_state on the design: $::zero_sec s\n$::zero_out"
test zero-design "zero_state.tcl passes the design at tt and ss_slowrc_0c" -body {
    list $::zero_st [llength [regexp -all -inline {it leaves the zero state} $::zero_out]]
} -result {0 2}
# A second figure: where the cut loop rests against the bias bench's op, within 5%.
foreach c $zero_state::corners {
    test second-zero-rest-$c "the cut loop rests within 5% of the bias bench's i_ref at $c" -body {
        regexp -line {^FIG i_ref_na (\S+)} [slurp [file join $::root build prove zero_$c zero.out]] -> z
        regexp -line {^FIG i_ref_na (\S+)} [slurp [file join $::root build prove bias_$c bias.out]] -> b
        expr {abs($z / $b - 1) < 0.05}
    } -result 1
}
# The return by hand at tt: given i_in, XP1 and XPK in weak inversion at one Vsg less XPK's
# source drop give I_K = K i_in exp(-I_K R / (n UT)), and the 1:1 NMOS mirror returns I_K.
# The least return under 10% of i_ref is at the sweep's last point there, whose I_K is
# solved by bisection; within 1.25 (K halved or R doubled breaks it).
test hand-return-tt "the loop's least return under 10% of i_ref at tt against K i exp(-I_K R / n UT)" -body {
    regexp -line {^FIG ratio_low (\S+)} [slurp [file join $::root build prove zero_tt zero.out]] -> r
    set ref [dict get $sizes reference tt]
    set k [expr {double([dict get $sizes devices bias ref_pk par]) / [dict get $sizes devices bias ref_p1 par]}]
    set top [expr {$zero_state::low_share * [dict get $ref i_ref_a]}]
    set i [expr {1e-15 * 10 ** (floor(10 * log10($top / 1e-15) + 1e-9) / 10.0)}]
    set nut [expr {[dict get $ref n] * [dict get $ref ut_v]}]
    set lo 0.0; set hi [expr {$k * $i}]
    for {set n 0} {$n < 60} {incr n} {
        set m [expr {($lo + $hi) / 2}]
        if {$m < $k * $i * exp(-$m * [dict get $ref r_ohm] / $nut)} { set lo $m } else { set hi $m }
    }
    set hand [expr {$lo / $i}]
    puts "ratio_low $r, by hand [format %.3f $hand] at [format %.4g $i] A"
    expr {$r / $hand > 0.8 && $r / $hand < 1.25}
} -result 1 -output {*} -match glob

# A planted zero state: a 30 Mohm leak from VDD to pg holds XP1 off until the mirror returns
# more than the leak carries, so the loop rests at leakage level.
set t [slurp [file join $::root cells biquad.spice]]
set ::leak [file join $::work leak_biquad.spice]
set f [open $::leak w]; puts -nonewline $f [regsub -line {^XP1 pg pg VDD VDD } $t "Rleak pg VDD 30Meg\nXP1 pg pg VDD VDD "]; close $f
lassign [run_in $::root {} tclsh [file join $::root benches zero_state.tcl] -netlist $::leak] st out sec
puts "zero_state on the planted leak: $sec s\n$out"
test zero-planted-leak "zero_state.tcl fails a bias with a planted leak on pg, saying zero-current state" -body {
    list $st [string match "*zero-current state at *" $out]
} -result {1 1}

# The fault: the project copied into build/tests, the start-up's kick dropped from the
# generator by tests/faults/startup_removed.patch, the netlists remade there.
set ::copy [file join $::work patched]
file delete -force $::copy
file mkdir $::copy
foreach p {Makefile cells design benches signoff} { file copy [file join $::root $p] $::copy }
file mkdir [file join $::copy tests faults]
file copy [file join $::root tests faults startup_removed.patch] [file join $::copy tests faults]
foreach c {bias biquad} { file delete [file join $::copy cells $c.spice] }
lassign [run_in $::copy {} patch -p1 -i tests/faults/startup_removed.patch] pst pout
lassign [run_in $::copy {} make netlists] mst mout msec
lassign [run_in $::copy {} tclsh benches/zero_state.tcl] zst zout zsec
puts "patched copy: make netlists $msec s, zero_state $zsec s\n$zout"
test fault-applied "the patch applies and the remade bias has no kick" -body {
    list $pst $mst [regexp {XKICK} [slurp [file join $::copy cells bias.spice]]] [regexp {XKICK} [slurp [file join $::copy cells biquad.spice]]]
} -result {0 0 0 0}
test fault-caught "zero_state.tcl fails the copy without the start-up, saying zero-current state" -body {
    list $zst [string match "*zero-current state*" $zout]
} -result {1 1}

cleanupTests
