# The project's tests: runs each tests/*.test (tcltest) in its own tclsh, side by side, and
# sums them. Its rules are in the README's test section.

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

# The files side by side, one a core, but those that call signoff one after another in a lane
# of their own, since signoff's runs share its folders under build/. A dict file -> output.
proc run_files {files serial jobs} {
    set lanes {}
    set lane [lmap f $files { expr {[file tail $f] in $serial ? $f : [continue]} }]
    if {[llength $lane]} { lappend lanes $lane }
    foreach f $files { if {[file tail $f] ni $serial} { lappend lanes [list $f] } }
    set ::outputs [dict create]
    set ::running 0
    while {[llength $lanes] || $::running} {
        while {[llength $lanes] && $::running < $jobs} {
            start_lane [lindex $lanes 0]
            set lanes [lrange $lanes 1 end]
        }
        if {$::running} { vwait ::lane_done }
    }
    return $::outputs
}
proc start_lane {lane} {
    if {![llength $lane]} return
    set f [lindex $lane 0]
    set ch [open |[list tclsh $f 2>@1] r]
    fconfigure $ch -blocking 0
    fileevent $ch readable [list collect $ch $f [lrange $lane 1 end] ""]
    incr ::running
}
proc collect {ch f rest text} {
    append text [read $ch]
    if {![eof $ch]} { fileevent $ch readable [list collect $ch $f $rest $text]; return }
    fconfigure $ch -blocking 1
    catch {close $ch}
    dict set ::outputs $f $text
    puts "ALL: [file tail $f] done"
    incr ::running -1
    start_lane $rest
    set ::lane_done 1
}

set misses [read_misses [file join $here misses]]
set passed 0; set failed 0; set missed 0
set failures {}
# the tests that run signoff (extraction, sim)
set serial {calibrate.test cap_figures.test resistor.test stack.test varactor.test}
set jobs [expr {[info exists ::env(TEST_JOBS)] ? $::env(TEST_JOBS) : [exec sh -c "env -u OMP_NUM_THREADS nproc"]}]
set files [lsort [glob -directory $here *.test]]
set outputs [run_files $files $serial $jobs]
foreach file $files {
    set name [file tail $file]
    set out [dict get $outputs $file]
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
