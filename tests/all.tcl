# The project's tests: runs each tests/*.test (tcltest) in its own tclsh and sums them.
#   tclsh tests/all.tcl [DIR]      (DIR: the folder of the .test files and misses; default tests/)
# tests/misses lists known misses, a row each: FILE TEST reason. A listed test is still run
# and printed, and does not fail the run while it fails; once it no longer fails, its row
# must go (the run fails until it does). A file that crashes, prints no tcltest summary or
# skips a test fails. Last line: `N passed, N failed` (listed misses are counted apart).

set here [file dirname [file normalize [info script]]]
if {[llength $argv]} { set here [file normalize [lindex $argv 0]] }

proc read_misses {file} {
    set m {}
    if {![file exists $file]} { return $m }
    set f [open $file]
    set n 0
    foreach line [split [read $f] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+\.test)\s+(\S+)\s+(\S.*)$} $line -> file test why]} {
            puts "ALL: tests/misses line $n is not FILE TEST reason: $line"
            exit 1
        }
        lappend m [list $file $test $why]
    }
    close $f
    return $m
}

set misses [read_misses [file join $here misses]]
set passed 0; set failed 0; set missed 0
set failures {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    catch {exec tclsh $file 2>@1} out
    puts $out
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $out -> t p s f]} {
        incr failed
        lappend failures "$name (printed no tcltest summary)"
        continue
    }
    incr passed $p
    if {$s > 0} {
        incr failed $s
        lappend failures "$name ($s skipped; nothing may be skipped)"
    }
    set names {}
    foreach {- n} [regexp -all -line -inline {^==== (\S+) FAILED$} $out] { lappend names $n }
    set listed {}
    foreach m $misses {
        lassign $m mf mt why
        if {$mf ne $name} continue
        lappend listed $mt
        if {$mt in $names} {
            incr missed
            puts "ALL: listed miss $mt: $why"
        } else {
            incr failed
            lappend failures "$mt (a listed miss that no longer fails: remove its row)"
        }
    }
    foreach n $names {
        if {$n ni $listed} { incr failed; lappend failures $n }
    }
}
if {[llength $failures]} { puts "ALL: failed: [join $failures {, }]" }
if {$missed} { puts "ALL: $missed listed misses (tests/misses)" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
