#!/usr/bin/env tclsh
# The schematic-level proof of the block netlists: runs their benches through benches/run.tcl
# at the specification's corners (headers from benches/corner.tcl), outside signoff, and prints
# each figure beside the hand analysis's (design/sizes.tcl) with their ratio.
#   tclsh benches/prove.tcl PART... ?-jobs N?
# Parts: ota, filter, qmm (see the README's proof section). A line a figure:
#   PROVE part corner code figure sim hand ratio bound PASS|FAIL
# Exits 1 when a run fails or a ratio lies outside its bound.

namespace eval prove {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable jobs 2
    variable fails 0
}
source [file join $prove::root benches corner.tcl]

# sim / hand, and whether it lies within a factor bound of 1; errors on what is not a
# positive number.
proc prove::ratio {sim hand bound} {
    foreach {n v} [list sim $sim hand $hand bound $bound] {
        if {![string is double -strict $v]} { error "prove: $n is not a number: '$v'" }
    }
    if {$hand == 0 || $bound < 1} { error "prove: hand $hand or bound $bound can't make a ratio" }
    set r [expr {double($sim) / $hand}]
    return [list $r [expr {$r > 0 && $r <= $bound && $r >= 1.0 / $bound ? "PASS" : "FAIL"}]]
}

proc prove::line {part corner code fig sim hand bound} {
    variable fails
    lassign [prove::ratio $sim $hand $bound] r v
    if {$v ne "PASS"} { incr fails }
    set l [format "PROVE %-7s %-18s %4s %-16s %11.4g %11.4g %7.3f %5.3g %s" $part $corner $code $fig $sim $hand $r $bound $v]
    puts $l
    return $v
}

# One bench run as signoff would make it: header of the corner, netlist, own folder. Returns a
# command line and its environment for prove::runall.
proc prove::job {tag bench corner netlist args} {
    variable root
    set dir [file join $root build prove $tag]
    file mkdir $dir
    set c [corner::get $corner]
    set h [file join $dir header.spice]
    set f [open $h w]; puts -nonewline $f [corner::header $c]; close $f
    set e [corner::env $c]
    dict set e SIGNOFF_HEADER $h
    dict set e SIGNOFF_NETLIST [file normalize $netlist]
    dict set e SIGNOFF_DIR $dir
    return [list $tag $e [list tclsh [file join $root benches run.tcl] $bench {*}$args]]
}

# Runs jobs, at most prove::jobs at once; a dict tag -> {status figures output}.
proc prove::runall {jobs} {
    variable jobs_n
    variable res [dict create]
    variable pending [dict create]
    set queue $jobs
    set running 0
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $prove::jobs} {
            lassign [lindex $queue 0] tag e cmd
            set queue [lrange $queue 1 end]
            # restore key by key: an unset of the whole env array unties it from the
            # process's environment, and every later job would inherit the first one's
            set keep [dict create]
            dict for {k v} $e {
                if {[info exists ::env($k)]} { dict set keep $k $::env($k) }
                set ::env($k) $v
            }
            set ch [open "|$cmd 2>@1" r]
            dict for {k v} $e {
                if {[dict exists $keep $k]} { set ::env($k) [dict get $keep $k] } else { unset ::env($k) }
            }
            fconfigure $ch -blocking 0
            dict set pending $ch [list $tag ""]
            fileevent $ch readable [list prove::collect $ch]
            incr running
        }
        vwait prove::done
        incr running -1
    }
    return $res
}
proc prove::collect {ch} {
    variable pending; variable res
    lassign [dict get $pending $ch] tag text
    append text [read $ch]
    if {![eof $ch]} { dict set pending $ch [list $tag $text]; return }
    fconfigure $ch -blocking 1
    set st [catch {close $ch}]
    dict unset pending $ch
    set figs [dict create]
    foreach l [split $text \n] { if {[regexp {^(\w+) = (\S+)$} $l -> k v]} { dict set figs $k $v } }
    dict set res $tag [list $st $figs $text]
    set ::prove::done 1
}

proc prove::sizes {} {
    variable root
    source [file join $root design sizes.tcl]
    return $sizes
}

# A figure of a run, or a failed line when the run failed or lacks it.
proc prove::fig {res tag name} {
    variable fails
    if {![dict exists $res $tag]} { incr fails; puts "PROVE $tag: not run"; return "" }
    lassign [dict get $res $tag] st figs out
    if {$st || ![dict exists $figs $name]} {
        incr fails
        puts "PROVE $tag: no figure $name ([expr {$st ? "the run failed" : "not printed"}]): [string trim [lindex [split [string trim $out] \n] end]]"
        return ""
    }
    return [dict get $figs $name]
}
