# Helpers of the hand analysis's tests: runs of design/size.tcl and damaged copies of its fit.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root design size.tcl]

set ::fit [file join $::root design techfit.csv]

# a fresh folder under build/tests for one test file
proc hand_dir {name} {
    set d [file join $::testdir $name]
    file delete -force $d
    file mkdir $d
    return $d
}
# design/size.tcl run with arguments from the project's root: {exit_status output}
proc size_run {args} {
    set st [catch {exec sh -c "cd [list $::root] && tclsh design/size.tcl [join $args { }] 2>&1"} out opts]
    set code 0
    if {$st} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    return [list $code $out]
}
# a copy of the committed fit in dir, each line passed through a command prefix
proc fit_copy {dir name cmd} {
    set out [file join $dir $name]
    set f [open $::fit]; set lines [split [string trimright [read $f] \n] \n]; close $f
    set o {}
    foreach l $lines { lappend o [{*}$cmd $l] }
    set f [open $out w]; puts $f [join $o \n]; close $f
    return $out
}
proc committed_sizes {} {
    source [file join $::root design sizes.tcl]
    return $sizes
}
proc committed_units {} { return [dict get [committed_sizes] design cap_unit units_per_integrator] }
# the analysis set up at the committed design: its gain slices and array size
proc size_committed {} {
    set s [committed_sizes]
    set size::ch [size::choices]
    dict set size::ch slices [dict get $s design slices]
    size::size_for [dict get $s design cap_unit units_per_integrator]
}
