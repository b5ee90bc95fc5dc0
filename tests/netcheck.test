# cells/netcheck.tcl: every schematic runs in ngspice; broken ones fail with their reason.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root cells netcheck.tcl]

set cases [file join $::root tests cases netcheck]
set out [file join $::testdir netcheck]

foreach f [lsort [glob [file join $::root cells *.spice]]] {
    set cell [file rootname [file tail $f]]
    test netcheck-$cell "cells/$cell.spice runs an operating point" -body {
        lindex [netcheck::run $f $out] 1
    } -result ""
}

test netcheck-bad-model "an unknown model fails" -body {
    lindex [netcheck::run [file join $cases bad_model.spice] $out] 1
} -match glob -result {ngspice: Error: unknown subckt*sg13_lv_nmosx*}

test netcheck-other-name "a file without its cell's subcircuit fails" -body {
    lindex [netcheck::run [file join $cases other_name.spice] $out] 1
} -result "no .subckt other_name in the file"

test netcheck-garbled "a garbled parameter fails" -body {
    lindex [netcheck::run [file join $cases garbled.spice] $out] 1
} -match glob -result {ngspice: Syntax error*}

test netcheck-ideal "an ideal element in a schematic fails" -body {
    lindex [netcheck::run [file join $cases ideal.spice] $out] 1
} -result "an ideal element: Rload out VSS 1meg"

test netcheck-ideal-none "a schematic of kit devices and subcells holds no ideal element" -body {
    netcheck::ideal "* a comment\n.subckt a x y\nXr x y VSS rppd w=0.5u l=2u\n+ m=1\n.ends\n"
} -result ""

test netcheck-missing "a missing schematic fails" -body {
    lindex [netcheck::run [file join $cases none.spice] $out] 1
} -match glob -result "can't read *none.spice"

test netcheck-main-count "the summary counts a failure and returns false" -body {
    set r [netcheck::main [list [file join $::root cells pair_id_n.spice] [file join $cases none.spice]] $out]
    set r
} -output "PASS pair_id_n\nFAIL none: can't read [file join $cases none.spice]\n1 passed, 1 failed\n" -result 0

cleanupTests
