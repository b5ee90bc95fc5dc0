# The division stack's bench (benches/stack.sp, cell stack_n, OTA2's side): design review
# T1's run. The division ratio I(OUT) / I(IN) of the schematic and of signoff's extracted
# netlist at tt, ff 70 C and ss 0 C, at codes 0 and 15, each against the hand analysis's
# prediction (design/sizes.tcl, stack_bench) within 10%; and at ff 70 C the stack's output
# current at code 0 against its devices' Vgs = 0 current, the simulated leak against the
# hand analysis's within a factor of 2. Prints a line a run for the review table.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root design sizes.tcl]

set ::cases [file join $::root tests cases bench]
set ::sdir [file join $::testdir stack]
file mkdir $::sdir

# signoff's extracted netlist of stack_n (seconds): build/extracted/stack_n.spice
set ::extracted [file join $::root build extracted stack_n.spice]
set ::ext_status [catch {exec sh -c "cd [list $::root] && signoff extract signoff/biquad.toml stack_n 2>&1"} ::ext_out]

test stack-extracted "signoff extracts stack_n" -body {
    list $::ext_status [file exists $::extracted]
} -result {0 1}

proc run_stack {netlist corner iin vout dir} {
    set keep {}
    foreach {k v} [list SIGNOFF_HEADER [file join $::cases $corner.sp] SIGNOFF_NETLIST $netlist \
                       SIGNOFF_DIR [file join $::sdir $dir]] {
        if {[info exists ::env($k)]} { dict set keep $k $::env($k) }
        set ::env($k) $v
    }
    set st [catch {exec tclsh [file join $::root benches run.tcl] stack -set iin=$iin -set vout=$vout 2>@1} out]
    foreach k {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} { unset ::env($k) }
    dict for {k v} $keep { set ::env($k) $v }
    set f [dict create]
    foreach line [split $out \n] { if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set f $k $v } }
    return [list $st $f $out]
}

set ::nets [list schematic [file join $::root cells stack_n.spice] extracted $::extracted]
foreach cn {tt ff70 ss0} {
    foreach code {0 15} {
        set p [dict get $sizes stack_bench $cn.code$code]
        foreach {which net} $::nets {
            test stack-ratio-$which-$cn-code$code "stack_n ($which) at $cn, code $code: the ratio within 10% of the hand analysis's" -body {
                lassign [run_stack $net $cn [dict get $p iin] [dict get $p vout] $which-$cn-$code] st f out
                if {$st} { return "run failed: $out" }
                set r [dict get $f ratio]
                set pr [dict get $p ratio]
                puts [format "STACK %-10s %-5s code %2d  iin %.4g A  ratio %.5f  predicted %.5f  (%+.1f%%)" \
                    $which $cn $code [dict get $p iin] $r $pr [expr {100 * ($r / $pr - 1)}]]
                expr {abs($r / $pr - 1) <= 0.10}
            } -result 1
        }
    }
}

# At ff 70 C, code 0: the chain's Vgs = 0 current (every gate at 0 V, the drain at vcm)
# against the hand analysis's, within a factor of 2 either way, and the output's current
# over it.
set ::lk [dict get $sizes stack_bench leak_ff70]
foreach {which net} $::nets {
    test stack-leak-$which "stack_n ($which) at ff 70 C: the Vgs = 0 current within a factor 2 of the hand analysis's" -body {
        set p [dict get $sizes stack_bench ff70.code0]
        lassign [run_stack $net ff70 [dict get $p iin] [dict get $p vout] $which-leak] st f out
        if {$st} { return "run failed: $out" }
        set leak [expr {[dict get $f i_leak_pa] * 1e-12}]
        set hand [dict get $::lk i0]
        puts [format "STACK %-10s ff70  code  0  output %.4g A  Vgs=0 current %.4g A (hand %.4g A)  output/leak %.1f (hand %.1f)" \
            $which [expr {[dict get $f i_out_na] * 1e-9}] $leak $hand [dict get $f out_over_leak] \
            [expr {[dict get $::lk iout_code0] / $hand}]]
        expr {$leak / $hand <= 2.0 && $hand / $leak <= 2.0}
    } -result 1
}

cleanupTests
