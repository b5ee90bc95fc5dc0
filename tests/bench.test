# The bench driver (benches/run.tcl) and the cp bench: the driver's failures (a missing
# $SIGNOFF_NETLIST or header, an ngspice error, a garbled, missing or repeated figure), and
# the cp bench's currents against the hand calculation (bias current times mirror ratio),
# once on the design's schematic and once on a copy whose up mirror has twice the output
# units, so that a factor of 2 or an up and down swapped would show.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root benches run.tcl]
source [file join $::root design sizes.tcl]

set ::cases [file join $::root tests cases bench]
set ::bdir [file join $::testdir bench]
file mkdir $::bdir

# Runs the driver with an environment (a dict; values "" unset) and arguments; returns
# {exit-status output}.
proc drive {envs args} {
    set keep {}
    foreach k {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VOUT} {
        if {[info exists ::env($k)]} { dict set keep $k $::env($k); unset ::env($k) }
    }
    dict for {k v} $envs { if {$v ne ""} { set ::env($k) $v } }
    set st [catch {exec tclsh [file join $::root benches run.tcl] {*}$args 2>@1} out]
    foreach k {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VOUT} { catch {unset ::env($k)} }
    dict for {k v} $keep { set ::env($k) $v }
    return [list $st $out]
}
proc env_for {netlist {corner tt} {dir cp}} {
    return [dict create SIGNOFF_HEADER [file join $::cases $corner.sp] SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR [file join $::bdir $dir]]
}
# figure -> value from the driver's output
proc figures {out} {
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

set ::schem [file join $::root cells chargepump.spice]

# --- failures of the driver, each with its reason ------------------------------------------
test run-no-netlist "an unset \$SIGNOFF_NETLIST fails, naming it" -body {
    lassign [drive [dict create SIGNOFF_HEADER [file join $::cases tt.sp] SIGNOFF_DIR [file join $::bdir x]] cp] st out
    list $st [string match "*SIGNOFF_NETLIST (the cell's netlist) is not set*" $out]
} -result {1 1}

test run-netlist-missing-file "a \$SIGNOFF_NETLIST that names no file fails" -body {
    lassign [drive [env_for [file join $::cases none.spice]] cp] st out
    list $st [string match "*SIGNOFF_NETLIST names no readable file*" $out]
} -result {1 1}

test run-no-header "an unset \$SIGNOFF_HEADER fails, naming it" -body {
    lassign [drive [dict create SIGNOFF_NETLIST $::schem SIGNOFF_DIR [file join $::bdir x]] cp] st out
    list $st [string match "*SIGNOFF_HEADER (the corner's header) is not set*" $out]
} -result {1 1}

test run-unknown-bench "an unknown bench fails" -body {
    lassign [drive [env_for $::schem] nosuch] st out
    list $st [string match "*unknown bench 'nosuch'*" $out]
} -result {1 1}

test run-bad-code "a code past 15 fails" -body {
    lassign [drive [env_for $::schem] cp -code 16] st out
    list $st [string match "*-code takes 0 to 15*" $out]
} -result {1 1}

test run-field-not-number "a field set to a word fails" -body {
    lassign [drive [env_for $::schem] cp -set vout=high] st out
    list $st [string match "*field {vout} is not a number*" $out]
} -result {1 1}

test run-ngspice-error "a netlist that ngspice can't take fails, and says ngspice" -body {
    lassign [drive [env_for [file join $::cases garbled_cell.spice] tt err] cp] st out
    list $st [regexp {run.tcl: ngspice} $out]
} -result {1 1}

# --- the parser of ngspice's output --------------------------------------------------------
set ::figs {i_up_na i_dn_na mismatch_pct}
test parse-ok "three figures, in any order, are read" -body {
    bench::parse "x\nFIG i_dn_na 2.0\nFIG i_up_na 1.5e0\nFIG mismatch_pct 28.57\n" $::figs
} -result {i_dn_na 2.0 i_up_na 1.5e0 mismatch_pct 28.57}
foreach {name text pattern} {
    missing  "FIG i_up_na 1\nFIG i_dn_na 1\n"                          {figure mismatch_pct is missing*}
    garbled  "FIG i_up_na\nFIG i_dn_na 1\nFIG mismatch_pct 0\n"        {a garbled figure line*}
    word     "FIG i_up_na one\nFIG i_dn_na 1\nFIG mismatch_pct 0\n"    {figure i_up_na is not a number*}
    nan      "FIG i_up_na nan\nFIG i_dn_na 1\nFIG mismatch_pct 0\n"    {figure i_up_na is not a number*}
    twice    "FIG i_up_na 1\nFIG i_up_na 1\nFIG i_dn_na 1\nFIG mismatch_pct 0\n" {figure i_up_na is printed twice}
    unknown  "FIG i_up 1\nFIG i_up_na 1\nFIG i_dn_na 1\nFIG mismatch_pct 0\n" {a figure the bench does not name*}
    error    "Error: unknown parameter\nFIG i_up_na 1\nFIG i_dn_na 1\nFIG mismatch_pct 0\n" {ngspice: Error: unknown parameter}
} {
    test parse-$name "output with a $name figure fails" -body {
        list [catch {bench::parse $text $::figs} msg] [string match $pattern $msg]
    } -result {1 1}
}

# --- the cp bench against the hand calculation ----------------------------------------------
# The hand calculation: the pump's bias current times the mirror ratios. Up: ibias through
# the NMOS row's 1:1 feed and the PMOS row's 1:1 (each k:k units, design/sizes.tcl), so
# i_up = ibias; down: the NMOS row's 1:1 output, i_dn = ibias. Within 10%: a factor of 2 or
# the two swapped (on the copy below) fails it.
set ::ibias [dict get $sizes chargepump i_cp_a tt]
proc near {sim hand tol} { expr {abs($sim / $hand - 1) <= $tol} }

set ::cp_tt {}
foreach v {0.4 0.6 0.8} {
    lassign [drive [dict merge [env_for $::schem tt cp_$v] [dict create SIGNOFF_VOUT $v]] cp] st out
    dict set ::cp_tt $v [list $st [figures $out]]
}
foreach v {0.4 0.6 0.8} {
    test cp-hand-$v "cp at tt, vout $v V, schematic: i_up and i_dn within 10% of ibias; mismatch from them" -body {
        lassign [dict get $::cp_tt $v] st f
        set up [expr {[dict get $f i_up_na] * 1e-9}]
        set dn [expr {[dict get $f i_dn_na] * 1e-9}]
        set mm [expr {100 * abs($up - $dn) / (($up + $dn) / 2)}]
        list $st [near $up $::ibias 0.1] [near $dn $::ibias 0.1] [expr {abs($mm - [dict get $f mismatch_pct]) < 0.01}]
    } -result {0 1 1 1}
}

# The copy: chargepump_mirror_p's output given twice its units (every device of OUT1's
# columns written twice under new names), so that the hand calculation gives
# i_up = 2 ibias, i_dn = ibias.
set text [slurp $::schem]
set out {}
set in_p 0
foreach line [split $text \n] {
    append out $line\n
    if {[string match ".subckt chargepump_mirror_p *" $line]} { set in_p 1 }
    if {$in_p && $line eq ".ends"} { set in_p 0 }
    if {$in_p && [regexp {^Xd1_(\S+) (.*)$} $line -> nm rest]} {
        # a second column: its own inner nodes, the same ends
        regsub -all {d1_c(\d+)_} $rest {d1_cx\1_} rest2
        append out "Xd1x_$nm $rest2\n"
    }
}
set ::twice [file join $::bdir chargepump_up_twice.spice]
set f [open $::twice w]; puts -nonewline $f $out; close $f

test cp-hand-twice-up "cp on the copy with twice the up units: i_up = 2 ibias, i_dn = ibias (10%)" -body {
    lassign [drive [dict merge [env_for $::twice tt cp_twice] [dict create SIGNOFF_VOUT 0.6]] cp] st out
    set f [figures $out]
    list $st [near [expr {[dict get $f i_up_na] * 1e-9}] [expr {2 * $::ibias}] 0.1] \
        [near [expr {[dict get $f i_dn_na] * 1e-9}] $::ibias 0.1]
} -result {0 1 1}

cleanupTests
