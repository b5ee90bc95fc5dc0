#!/usr/bin/env tclsh
# The integrators' caps from an extracted netlist of cap_int: each plate's MIM (the kit's
# area and edge terms, from design/techfit.csv) and wiring, and the match of C1 and C2.

namespace eval capfig {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ratio_limit 0.005
}

proc capfig::slurp {file} {
    if {![file readable $file]} { error "can't read $file" }
    set f [open $file]; set t [read $f]; close $f
    return $t
}

# A SPICE number with its scale letter: 20u, 1.5e-15, 7.9f, 2meg.
proc capfig::number {text} {
    set t [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*$} $t -> v s]} {
        error "'$text' is not a number"
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {$s ne ""} { set v [expr {$v * [dict get $scale $s]}] }
    return [expr {double($v)}]
}

# The MIM terms of design/techfit.csv at a corner: {carea F/um2 cjsw F/um}.
proc capfig::mim_terms {text corner} {
    set carea ""; set cjsw ""
    foreach line [split $text \n] {
        set f [split [string trim $line] ,]
        if {[lindex $f 0] ne "cmim"} continue
        lassign $f dev c t what value
        if {$what eq "carea" && $c eq $corner} { set carea [capfig::number $value] }
        if {$what eq "cjsw"} { set cjsw [capfig::number $value] }
    }
    if {$carea eq "" || $cjsw eq ""} { error "the fit holds no cmim carea at $corner and cjsw" }
    return [list $carea $cjsw]
}

# The netlist's cap_cmim devices and capacitors: a dict of {mim {NET F ...} wire {{A B} F ...}}.
# Every line must be read; one that is neither fails, naming it.
proc capfig::read_netlist {text carea cjsw} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else { lappend lines $line }
    }
    set mim [dict create]
    set wire [dict create]
    set n 0
    set subckt 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        set w [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $w 0]]
        if {$first eq ".subckt"} { incr subckt; continue }
        if {$first eq ".ends"} continue
        if {[string match x* $first] && [lsearch -exact $w cap_cmim] == 3} {
            lassign $w name top bottom
            set p [dict create m 1]
            foreach kv [lrange $w 4 end] {
                if {![regexp {^([a-zA-Z]+)=(\S+)$} $kv -> k v]} { error "line $n: '$kv' is no parameter: $line" }
                dict set p [string tolower $k] [capfig::number $v]
            }
            foreach k {w l} {
                if {![dict exists $p $k]} { error "line $n: the cap_cmim has no $k: $line" }
            }
            set wu [expr {[dict get $p w] * 1e6}]; set lu [expr {[dict get $p l] * 1e6}]
            set c [expr {[dict get $p m] * ($carea * $wu * $lu + $cjsw * 2 * ($wu + $lu))}]
            if {$bottom ne "VSS"} { error "line $n: a MIM's bottom plate is on $bottom, not VSS: $line" }
            if {![dict exists $mim $top]} { dict set mim $top 0.0 }
            dict set mim $top [expr {[dict get $mim $top] + $c}]
            continue
        }
        if {[string match c* $first] && [llength $w] == 4} {
            set pair [lsort [lrange $w 1 2]]
            set c [capfig::number [lindex $w 3]]
            if {![dict exists $wire $pair]} { dict set wire $pair 0.0 }
            dict set wire $pair [expr {[dict get $wire $pair] + $c}]
            continue
        }
        error "line $n is neither a cap_cmim nor a capacitor: $line"
    }
    if {$subckt != 1} { error "the netlist holds $subckt subcircuits, not one" }
    return [dict create mim $mim wire $wire]
}

# The figures: each plate's MIM, its wiring to VSS and to the other plate, its total (the
# other nodes held at AC ground), and the ratio of the totals.
proc capfig::figures {net} {
    variable ratio_limit
    set mim [dict get $net mim]
    set out [dict create]
    foreach p {C1 C2} {
        if {![dict exists $mim $p]} { error "no cap_cmim has its top plate on $p" }
        set vss 0.0; set other 0.0
        dict for {pair c} [dict get $net wire] {
            if {$p ni $pair} continue
            set o [lindex [lsearch -inline -all -not -exact $pair $p] 0]
            if {$o eq "VSS"} { set vss [expr {$vss + $c}] } else { set other [expr {$other + $c}] }
        }
        dict set out $p mim [dict get $mim $p]
        dict set out $p vss $vss
        dict set out $p coupling $other
        dict set out $p total [expr {[dict get $mim $p] + $vss + $other}]
    }
    set r [expr {[dict get $out C1 total] / [dict get $out C2 total]}]
    dict set out ratio $r
    dict set out match [expr {abs($r - 1.0) <= $ratio_limit ? "PASS" : "FAIL"}]
    return $out
}

proc capfig::report {f} {
    variable ratio_limit
    set lines {}
    foreach p {C1 C2} {
        lappend lines [format "%s = %.4f pF (MIM %.4f pF, wiring to VSS %.1f fF, to the other plate %.1f fF)" $p \
            [expr {[dict get $f $p total] * 1e12}] [expr {[dict get $f $p mim] * 1e12}] \
            [expr {[dict get $f $p vss] * 1e15}] [expr {[dict get $f $p coupling] * 1e15}]]
    }
    lappend lines [format "ratio C1/C2 = %.5f (within %.1f%% of 1: %s)" [dict get $f ratio] [expr {100 * $ratio_limit}] [dict get $f match]]
    return [join $lines \n]
}

proc capfig::main {argv} {
    variable root
    set fit [file join $root design techfit.csv]
    set corner typ
    set netlist ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -fit { set fit [lindex $argv [incr i]] }
            -corner { set corner [lindex $argv [incr i]] }
            default {
                if {$netlist ne ""} { error "one netlist only (also '$a')" }
                set netlist $a
            }
        }
    }
    if {$netlist eq ""} { error "usage: cap_figures.tcl NETLIST ?-fit FILE? ?-corner typ|wcs|bcs?" }
    if {$corner ni {typ wcs bcs}} { error "corner '$corner' is not typ, wcs or bcs" }
    lassign [capfig::mim_terms [capfig::slurp $fit] $corner] carea cjsw
    set f [capfig::figures [capfig::read_netlist [capfig::slurp $netlist] $carea $cjsw]]
    puts [capfig::report $f]
    return [expr {[dict get $f match] eq "PASS" ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {capfig::main $argv} code]} {
        puts stderr "cap_figures: $code"
        exit 2
    }
    exit $code
}
