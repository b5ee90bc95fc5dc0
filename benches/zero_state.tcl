#!/usr/bin/env tclsh
# Whether the bias reference has a zero-current state at tt and ss_slowrc_0c. ngspice's Newton
# can't converge from nodesets on this netlist, and its source stepping starts from zero
# supply where nodesets do nothing, so the state is sought with the loop cut instead: the
# zero bench (benches/zero.sp) sweeps the current that the loop returns against the current
# it is given, on a copy of the netlist whose bias exposes its mirror's output. Usage in the
# README's bench section.

namespace eval zero_state {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_slowrc_0c}
    # A rest below this share of the hand analysis's reference current is the zero-current
    # state. The state sits at the leakage floor, which is near 1% of i_ref at tt (0.17 nA
    # with a leak planted on pg), so the line is drawn at 10%: ten times over that floor and
    # eight times under the working point's lower bound.
    variable low_share 0.1
    # the working point found by the cut loop against the hand analysis's reference current
    variable bound 1.25
}
source [file join $zero_state::root benches prove.tcl]

# The netlist text with the bias's NMOS mirror output taken off pg onto a port pgo, and pg
# made a port. Errors when the bias or its mirror line is not found exactly once.
proc zero_state::cut {text} {
    set lines [split $text \n]
    set head [lsearch -all -regexp $lines {^\.subckt bias }]
    if {[llength $head] != 1} { error "zero_state: the netlist holds [llength $head] .subckt bias, not one" }
    set head [lindex $head 0]
    set end [lsearch -start $head -regexp $lines {^\.ends}]
    if {$end < 0} { error "zero_state: the bias has no .ends" }
    set mirror [lsearch -all -regexp [lrange $lines $head $end] {^Xmn nd pg su }]
    if {[llength $mirror] != 1} { error "zero_state: the bias holds [llength $mirror] mirror lines 'Xmn nd pg su ...', not one" }
    set m [expr {$head + [lindex $mirror 0]}]
    lset lines $head "[lindex $lines $head] pg pgo"
    lset lines $m [regsub {^Xmn nd pg su } [lindex $lines $m] {Xmn nd pgo su }]
    return [join $lines \n]
}

# The verdict at one corner from the zero bench's figures (a dict) and the hand analysis's
# reference current in A: {zero|working|bad message}.
proc zero_state::judge {corner figs hand_a} {
    variable low_share; variable bound
    foreach k {ratio_low i_ref_na} {
        if {![dict exists $figs $k]} { return [list bad "$corner: the zero bench printed no $k"] }
        if {![string is double -strict [dict get $figs $k]]} { return [list bad "$corner: $k is not a number: '[dict get $figs $k]'"] }
    }
    if {![string is double -strict $hand_a] || $hand_a <= 0} { return [list bad "$corner: no hand figure for i_ref"] }
    set low [dict get $figs ratio_low]
    set iref [dict get $figs i_ref_na]
    set low_na [expr {$low_share * $hand_a * 1e9}]
    if {$iref <= $low_na} {
        return [list zero [format "zero-current state at %s: started from zero the loop rests at %.4g nA, under %.3g nA (%s of the hand analysis's i_ref, %.4g nA); its least return below that is %.3g" \
            $corner $iref $low_na $low_share [expr {$hand_a * 1e9}] $low]]
    }
    set r [expr {$iref / ($hand_a * 1e9)}]
    if {$r > $bound || $r < 1.0 / $bound} {
        return [list bad [format "%s: the loop rests at %.4g nA, %.3f times the hand analysis's i_ref (%.4g nA), outside 1/%s to %s" \
            $corner $iref $r [expr {$hand_a * 1e9}] $bound $bound]]
    }
    return [list working [format "%s: the loop returns at least %.3g times its current up to %.3g nA and first rests at %.4g nA (hand %.4g nA): it leaves the zero state" \
        $corner $low $low_na $iref [expr {$hand_a * 1e9}]]]
}

proc zero_state::main {argv} {
    variable root; variable corners; variable low_share
    set netlist [file join $root cells biquad.spice]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -netlist { set netlist [file normalize [lindex $argv [incr i]]] }
            default { puts stderr "usage: tclsh benches/zero_state.tcl ?-netlist FILE?"; exit 2 }
        }
    }
    set prove::jobs 2
    if {![file readable $netlist]} { puts "zero_state: can't read $netlist"; exit 1 }
    set f [open $netlist]; set text [read $f]; close $f
    if {[catch {zero_state::cut $text} cut]} { puts $cut; exit 1 }
    set dir [file join $root build zero_state]
    file mkdir $dir
    set cutfile [file join $dir cut.spice]
    set f [open $cutfile w]; puts -nonewline $f $cut; close $f

    set s [prove::sizes]
    set jobs {}
    foreach c $corners {
        set hand [dict get $s reference $c i_ref_a]
        lappend jobs [prove::job zero_$c zero $c $cutfile -code 7 -set i_low=[expr {$low_share * $hand}]]
    }
    set res [prove::runall $jobs]
    set status 0
    foreach c $corners {
        lassign [dict get $res zero_$c] st figs out
        if {$st} {
            puts "zero_state: $c: the run failed: [string trim [lindex [split [string trim $out] \n] end]]"
            set status 1
            continue
        }
        lassign [zero_state::judge $c $figs [dict get $s reference $c i_ref_a]] v msg
        puts "zero_state: $msg"
        if {$v ne "working"} { set status 1 }
    }
    exit $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    zero_state::main $argv
}
