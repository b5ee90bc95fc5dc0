#!/usr/bin/env tclsh
# The one bench driver: fills in a template benches/BENCH.sp, runs ngspice on one thread and
# prints the bench's figures. Its fields and failures are in the README's bench section.

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # each bench: its figures, in order, and its parameters with their defaults ("" = none)
    variable benches {
        cp    {figures {i_up_na i_dn_na mismatch_pct} params {vout 0.6 ibias {}}}
        stack {figures {i_in_na i_out_na ratio i_leak_pa out_over_leak} params {iin {} vout 0.55}}
        varactor {figures {c_low_ff c_midlow_ff c_vcm_ff c_midhigh_ff c_high_ff ig_low_pa ig_high_pa c_inv_ff c_acc_ff}
                  params {vcm {} dv_low {} dv_high {}}}
        ota   {figures {gm1_ns gm2_ns gm3_ns gm4_ns i1_na i2_na i3_na i4_na tail1_na tail2_na tail3_na tail4_na i_vdd_na}
               params {vcm {}}}
        filter {figures {i_vdd_na v_lp v_bp lp_gain_1hz_db lp_fc_hz lp_q f90_hz bp_f0_hz bp_gain_db points}
                params {vcm {} vctrl {} c_lp {} c_bp {} i_lp {}}}
        dac   {figures {i_c0_na i_c1_na i_c2_na i_c3_na i_c4_na i_c5_na i_c6_na i_c7_na i_c8_na i_c9_na i_c10_na
                        i_c11_na i_c12_na i_c13_na i_c14_na i_c15_na monotonic span i_leak_pa points}
               params {vcm {}}}
        bias  {figures {i_ref_na i_refk_na v_pg v_su v_line i_line_na i_vdd_na} params {vcm {}}}
        start {figures {points i_vdd_op_na i_ref_op_na v_pg_end settle_ms} params {vcm {}}}
        zero  {figures {points ratio_low i_ref_na} params {vcm {} i_low {}}}
    }
}

proc bench::fail {msg} {
    puts stderr "run.tcl: $msg"
    exit 1
}

# The default of a parameter that the design fixes: the charge pump's bias current is the
# hand analysis's loop current at tt (design/sizes.tcl, block chargepump), the varactor's
# vctrl range about vcm is the hand analysis's (design vctrl_range), and the filter's load on
# lp and bp is the largest that the hand analysis states (design largest_load).
proc bench::design_default {bench name} {
    variable root
    set keys [dict create cp.ibias {chargepump i_cp_a tt} varactor.dv_low {design vctrl_range lo_from_vcm} \
        varactor.dv_high {design vctrl_range hi_from_vcm} filter.c_lp {design largest_load lp_f} \
        filter.c_bp {design largest_load bp_f} filter.i_lp {design largest_load lp_dc_a}]
    if {![dict exists $keys $bench.$name]} { return "" }
    set key [dict get $keys $bench.$name]
    set f [file join $root design sizes.tcl]
    if {[catch {source $f} msg] || ![info exists sizes]} { bench::fail "can't read $f for $name" }
    if {![dict exists $sizes {*}$key]} { bench::fail "$f gives no [join $key]" }
    return [dict get $sizes {*}$key]
}

# The fields of a template: every {name} of lower-case letters, digits and _.
proc bench::fields {text} {
    return [lsort -unique [lmap m [regexp -all -inline {\{[a-z][a-z0-9_]*\}} $text] { string range $m 1 end-1 }]]
}

# Parses ngspice's output: a dict figure -> value. Errors name what is wrong.
proc bench::parse {out figures} {
    set got [dict create]
    foreach line [split $out \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|.*\merror:)} $line] && ![string match "FIG *" $line]} {
            error "ngspice: $line"
        }
        if {[regexp -nocase {source stepping failed|iteration limit reached|simulation\(s\) aborted} $line]} {
            error "ngspice found no operating point: $line"
        }
        if {![string match "FIG *" $line]} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 3} { error "a garbled figure line: '$line'" }
        lassign $w - name value
        if {$name ni $figures} { error "a figure the bench does not name: '$line'" }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "figure $name is not a number: '$value'"
        }
        if {[dict exists $got $name]} { error "figure $name is printed twice" }
        dict set got $name $value
    }
    foreach f $figures {
        if {![dict exists $got $f]} { error "figure $f is missing from ngspice's output" }
    }
    return $got
}

proc bench::main {argv} {
    variable root
    variable benches
    set name [lindex $argv 0]
    if {$name eq ""} { bench::fail "usage: tclsh benches/run.tcl BENCH ?-code N? ?-set NAME=VALUE ...?" }
    if {![dict exists $benches $name]} { bench::fail "unknown bench '$name' (known: [join [dict keys $benches] {, }])" }
    set spec [dict get $benches $name]
    set values [dict create]
    set code ""
    for {set i 1} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -code {
                set code [lindex $argv [incr i]]
                if {![string is integer -strict $code] || $code < 0 || $code > 15} { bench::fail "-code takes 0 to 15, not '$code'" }
            }
            -set {
                set kv [lindex $argv [incr i]]
                if {![regexp {^([a-z][a-z0-9_]*)=(.+)$} $kv -> k v]} { bench::fail "-set takes NAME=VALUE, not '$kv'" }
                dict set values $k $v
            }
            default { bench::fail "unknown argument '$a'" }
        }
    }
    set tpl [file join $root benches $name.sp]
    if {![file readable $tpl]} { bench::fail "no template $tpl" }
    set f [open $tpl]; set text [read $f]; close $f

    foreach {var what} {SIGNOFF_HEADER "the corner's header" SIGNOFF_NETLIST "the cell's netlist"} {
        if {![info exists ::env($var)] || $::env($var) eq ""} { bench::fail "\$$var ($what) is not set" }
        if {![file readable $::env($var)]} { bench::fail "\$$var names no readable file: $::env($var)" }
    }
    dict set values header ".include [file normalize $::env(SIGNOFF_HEADER)]"
    dict set values netlist ".include [file normalize $::env(SIGNOFF_NETLIST)]"
    dict set values vdd [expr {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne "" ? $::env(SIGNOFF_VDD) : 1.2}]
    # the code's bits as static CMOS levels
    if {$code ne ""} {
        dict set values code $code
        for {set k 0} {$k < 4} {incr k} { dict set values b$k [expr {($code >> $k) & 1 ? [dict get $values vdd] : 0}] }
    }
    dict for {p def} [dict get $spec params] {
        if {[dict exists $values $p]} continue
        set ev SIGNOFF_[string toupper $p]
        if {[info exists ::env($ev)] && $::env($ev) ne ""} {
            dict set values $p $::env($ev)
        } elseif {$def ne ""} {
            dict set values $p $def
        } else {
            set d [bench::design_default $name $p]
            if {$d ne ""} { dict set values $p $d }
        }
    }
    foreach fld [bench::fields $text] {
        if {![dict exists $values $fld]} { bench::fail "field {$fld} of $tpl has no value (set it with -set $fld=VALUE)" }
        if {$fld ni {header netlist} && ![string is double -strict [dict get $values $fld]]} {
            bench::fail "field {$fld} is not a number: '[dict get $values $fld]'"
        }
    }
    set deck $text
    dict for {k v} $values { set deck [string map [list "{$k}" $v] $deck] }

    set dir [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? $::env(SIGNOFF_DIR) : [file join $root build bench $name]}]
    file mkdir $dir
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kit]} { bench::fail "no kit .spiceinit at $kit" }
    file copy -force $kit [file join $dir .spiceinit]
    set df [file join $dir $name.sp]
    set f [open $df w]; puts -nonewline $f $deck; close $f
    if {[auto_execok ngspice] eq ""} { bench::fail "ngspice is not on PATH" }
    set old [pwd]
    cd $dir
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    set st [catch {exec ngspice -b $name.sp 2>@1} out opts]
    cd $old
    set f [open [file join $dir $name.out] w]; puts -nonewline $f $out; close $f
    if {$st} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { bench::fail "ngspice exited [lindex $ec 2] (its output: [file join $dir $name.out])" }
        bench::fail "ngspice did not run: [lindex [split $out \n] 0]"
    }
    if {[catch {bench::parse $out [dict get $spec figures]} got]} { bench::fail "$got (its output: [file join $dir $name.out])" }
    foreach fig [dict get $spec figures] { puts "$fig = [dict get $got $fig]" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main $argv
}
