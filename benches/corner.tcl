#!/usr/bin/env tclsh
# The specification's corners as ngspice headers, written as signoff writes them for its own
# runs (models of the kit's corner libraries, .temp, .param vdd and the corner's params), for
# the benches' runs outside signoff: the schematic-level proof and the zero-state check.
#   tclsh benches/corner.tcl NAME FILE     writes the header of corner NAME to FILE
#   tclsh benches/corner.tcl               lists the corners

namespace eval corner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable table ""
}

# The [[corner]] tables of a limits file: a list of dicts name process temp vdd res cap
# params (a dict). Errors start "corner:".
proc corner::read {file} {
    if {![file readable $file]} { error "corner: can't read $file" }
    set f [open $file]; set text [::read $f]; close $f
    set out {}
    set cur ""
    set n 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$cur ne ""} {
                foreach k {name process temp vdd} {
                    if {![dict exists $cur $k]} { error "corner: $file: a corner without $k (before line $n)" }
                }
                lappend out $cur
            }
            set cur [expr {$line eq "\[\[corner\]\]" ? [dict create res typ cap typ params {}] : ""}]
            continue
        }
        if {$cur eq ""} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key val]} { error "corner: $file line $n: not key = value: $line" }
        switch -- $key {
            name - process - res - cap {
                if {![regexp {^"([A-Za-z0-9_]+)"$} $val -> v]} { error "corner: $file line $n: $key is not a quoted word" }
                dict set cur $key $v
            }
            temp - vdd {
                if {![string is double -strict $val]} { error "corner: $file line $n: $key is not a number" }
                dict set cur $key $val
            }
            params {
                if {![regexp {^\{(.*)\}$} $val -> body]} { error "corner: $file line $n: params is not an inline table" }
                set p {}
                foreach kv [split $body ,] {
                    if {![regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $kv -> k v] || ![string is double -strict $v]} {
                        error "corner: $file line $n: a param that is not name = number: '$kv'"
                    }
                    dict set p $k $v
                }
                dict set cur params $p
            }
        }
    }
    if {![llength $out]} { error "corner: $file holds no corner" }
    return $out
}

proc corner::all {} {
    variable table; variable root
    if {$table eq ""} { set table [corner::read [file join $root signoff biquad.limits.toml]] }
    return $table
}
proc corner::names {} { return [lmap c [corner::all] { dict get $c name }] }
proc corner::get {name} {
    foreach c [corner::all] { if {[dict get $c name] eq $name} { return $c } }
    error "corner: no corner '$name' in the specification"
}

# The header text of corner c (a dict from corner::read).
proc corner::header {c} {
    set m [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set p [dict get $c process]
    set t "* [dict get $c name] (written by benches/corner.tcl from the specification's corners)\n"
    append t ".lib $m/cornerMOSlv.lib mos_$p\n.lib $m/cornerMOShv.lib mos_$p\n"
    append t ".lib $m/cornerRES.lib res_[dict get $c res]\n.lib $m/cornerCAP.lib cap_[dict get $c cap]\n"
    append t ".temp [dict get $c temp]\n.param vdd=[dict get $c vdd]\n"
    dict for {k v} [dict get $c params] { append t ".param $k=$v\n" }
    return $t
}

# The environment that signoff gives a command bench at corner c, as a dict.
proc corner::env {c} {
    set e [dict create SIGNOFF_CORNER [dict get $c name] SIGNOFF_PROCESS [dict get $c process] \
        SIGNOFF_VDD [dict get $c vdd] SIGNOFF_TEMP [dict get $c temp] SIGNOFF_SEED 1]
    dict for {k v} [dict get $c params] { dict set e SIGNOFF_[string toupper $k] $v }
    return $e
}

proc corner::main {argv} {
    if {[llength $argv] == 0} { puts [join [corner::names] \n]; return }
    if {[llength $argv] != 2} { puts stderr "usage: tclsh benches/corner.tcl ?NAME FILE?"; exit 1 }
    lassign $argv name file
    if {[catch {corner::header [corner::get $name]} t]} { puts stderr $t; exit 1 }
    set f [open $file w]; puts -nonewline $f $t; close $f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    corner::main $argv
}
