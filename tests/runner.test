# tests/all.tcl on planted folders of test files: its sums, listed misses, and failures.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc runner {case} {
    set code [catch {exec tclsh [file join $::root tests all.tcl] \
        [file join $::root tests cases runner $case] 2>@1} out]
    set lines [lsearch -all -inline -not [split [string trim $out] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

test runner-clean "two passing tests" -body { runner clean } -result {0 {2 passed, 0 failed}}
test runner-misses "a listed miss counts apart, an unlisted failure fails" \
    -body { runner misses } -result {1 {1 passed, 1 failed}}
test runner-stale "a listed miss that passes fails the run" \
    -body { runner stale } -result {1 {2 passed, 1 failed}}
test runner-crash "a file without its summary fails" \
    -body { runner crash } -result {1 {0 passed, 1 failed}}
test runner-skip "a skipped test fails" \
    -body { runner skip } -result {1 {1 passed, 1 failed}}
test runner-lane "files of the signoff lane run one after another, the others beside them, all summed" \
    -body { runner lane } -result {0 {3 passed, 0 failed}}
test runner-order "each file's output is printed in file order, whatever order they end in" -body {
    catch {exec tclsh [file join $::root tests all.tcl] [file join $::root tests cases runner lane] 2>@1} out
    set order [lmap l [split $out \n] { expr {[regexp {^(\S+)\.test:\s+Total} $l -> n] ? $n : [continue]} }]
    set order
} -result {a stack varactor}

cleanupTests
