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

cleanupTests
