#!/usr/bin/env tclsh
# The one bench driver: fills in a template benches/BENCH.sp, runs ngspice on one thread and
# prints the bench's figures. Its fields and failures are in the README's bench section.

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # each bench: the figures its deck prints, in order, and its parameters with their defaults
    # ("" = none); a bench with a nodeset circuit starts its op from that circuit's nodeset
    # (benches/nodeset.tcl) and gets the figures that run.tcl adds (bench::derived)
    variable benches {
        cp    {figures {i_up_na i_dn_na mismatch_pct} params {vout 0.6 ibias {}}}
        stack {figures {i_in_na i_out_na ratio i_leak_pa out_over_leak} params {iin {} vout 0.55}}
        varactor {figures {c_low_ff c_midlow_ff c_vcm_ff c_midhigh_ff c_high_ff ig_low_pa ig_high_pa c_inv_ff c_acc_ff}
                  params {vcm {} dv_low {} dv_high {}}}
        ota   {figures {gm1_ns gm2_ns gm3_ns gm4_ns i1_na i2_na i3_na i4_na tail1_na tail2_na tail3_na tail4_na i_vdd_na}
               params {vcm {}} nodeset ota}
        filter {figures {i_vdd_na v_lp v_bp lp_gain_1hz_db lp_fc_hz lp_q f90_hz bp_f0_hz bp_gain_db points}
                params {vcm {} vctrl {} c_lp {} c_bp {} i_lp {}} nodeset filter}
        op    {figures {i_core_ua offset_mv v_lp v_bp v_line v_t1 v_t2 v_t3 v_t4 v_rs headroom_tail_v headroom_pair_v}
               params {vcm {} vctrl {} c_lp {} c_bp {} i_lp {}} nodeset filter}
        steady {figures {i_core_ua offset_mv v_lp v_bp v_line v_t1 v_t2 v_t3 v_t4 v_rs headroom_tail_v headroom_pair_v
                         tran_points tran_end_ms}
               params {vcm {} vctrl {} c_lp {} c_bp {} i_lp {}} nodeset filter}
        start {figures {points settle_ms i_vdd_end_na i_vdd_op_na v_rs_end lp_end_mv bp_end_mv}
               params {vcm {} vctrl {} c_lp {} c_bp {} i_lp {} reltol 1e-4} nodeset filter companion start_op}
        powerup {figures {window_points i_vdd_na lp_mv bp_mv} params {vcm {} vctrl {} c_lp {} c_bp {} i_lp {} tstop {} tstart {}}}
        powerup_ota {figures {window_points i_vdd_na} params {vcm {} tstop {} tstart {}}}
        dac   {figures {i_c0_na i_c1_na i_c2_na i_c3_na i_c4_na i_c5_na i_c6_na i_c7_na i_c8_na i_c9_na i_c10_na
                        i_c11_na i_c12_na i_c13_na i_c14_na i_c15_na monotonic span i_leak_pa points}
               params {vcm {}}}
        bias  {figures {i_ref_na i_refk_na v_pg v_su v_line i_line_na i_vdd_na} params {vcm {}}}
        start_bias {figures {points i_vdd_op_na i_ref_op_na v_pg_end settle_ms} params {vcm {}}}
        zero  {figures {points ratio_low i_ref_na} params {vcm {} i_low {}}}
    }
    # the op is steady when a transient from it moves no node more than steady_mv and the VDD
    # current no more than steady_pct
    variable steady_mv 0.1
    variable steady_pct 0.1
    # the start bench's end state: the VDD and reference currents within end_ratio of the hand
    # analysis's at the corner and code, lp and bp within end_mv of vcm
    variable end_ratio 1.25
    variable end_mv 50.0
}

proc bench::fail {msg} {
    puts stderr "run.tcl: $msg"
    exit 1
}

# The default of a parameter that the design fixes: the charge pump's bias current is the
# hand analysis's loop current at tt (design/sizes.tcl, block chargepump), the varactor's
# vctrl range about vcm is the hand analysis's (design vctrl_range), and the filter benches' load
# on lp and bp is the largest that the hand analysis states (design largest_load).
proc bench::design_default {bench name} {
    variable root
    set keys [dict create cp.ibias {chargepump i_cp_a tt} varactor.dv_low {design vctrl_range lo_from_vcm} \
        varactor.dv_high {design vctrl_range hi_from_vcm}]
    foreach {p k} {c_lp lp_f c_bp bp_f i_lp lp_dc_a} { dict set keys $bench.$p [list design largest_load $k] }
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
        if {[regexp -nocase {source stepping failed|iteration limit reached|simulation\(s\) aborted|transient op started} $line]} {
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

source [file join $bench::root benches nodeset.tcl]

# ngspice -b on a deck in the current folder: {status output options} as catch gives them. The
# transient that ngspice runs when every other way to an operating point has failed can't be
# switched off and can run for hours on these chains, and its end is no operating point: the
# run is stopped when ngspice says it starts one (on stderr, so at once), and its output ends
# with that note, which bench::parse fails.
proc bench::ngspice {deck} {
    set ch [open "|ngspice -b $deck 2>@1" r]
    set out ""
    while {[gets $ch line] >= 0} {
        append out $line \n
        if {[string match -nocase "*transient op started*" $line]} {
            catch {exec kill {*}[pid $ch]}
            break
        }
    }
    set st [catch {close $ch} msg opts]
    return [list $st $out $opts]
}

# The op's Newton iterations from ngspice's 'rusage totiter' lines, which count every analysis
# of the session so far: the last less the one before it.
proc bench::op_iterations {out} {
    set totals [lmap {- n} [regexp -all -line -inline {^Total iterations = (\d+)\s*$} $out] { set n }]
    if {![llength $totals]} { error "ngspice printed no 'Total iterations' line after the op" }
    set last [lindex $totals end]
    set before [expr {[llength $totals] > 1 ? [lindex $totals end-1] : 0}]
    return [expr {$last - $before}]
}

# The op's steadiness: the largest move of a node over a transient from the op (data from
# wrdata, nodes from the op's listing) in mV, and of the VDD current in %, with the node
# that moved most: {mv pct node}.
proc bench::steady {names rows op} {
    set mv 0.0; set worst ""; set pct 0.0
    if {![dict exists $op vdd#branch]} { error "the op's listing has no VDD current (vdd#branch)" }
    set iop [dict get $op vdd#branch]
    if {$iop == 0} { error "the op's VDD current is 0" }
    set seen 0
    foreach row $rows {
        set i 0
        foreach n $names {
            incr i
            if {$n eq "vdd#branch"} {
                set p [expr {100.0 * abs([lindex $row $i] - $iop) / abs($iop)}]
                if {$p > $pct} { set pct $p }
                incr seen
                continue
            }
            if {[string first # $n] >= 0} continue
            if {![dict exists $op $n]} { error "the transient's node $n is not in the op's listing" }
            set d [expr {1e3 * abs([lindex $row $i] - [dict get $op $n])}]
            if {$d > $mv} { set mv $d; set worst $n }
        }
    }
    if {!$seen} { error "the transient holds no VDD current (vdd#branch)" }
    return [list $mv $pct $worst]
}

# The start bench's end state against the hand analysis: an error that names what lies outside.
# hand: i_vdd_na i_ref_na r_ohm; figs: the bench's figures.
proc bench::judge_start {figs hand vdd} {
    variable end_ratio; variable end_mv
    set bad {}
    set iref [expr {($vdd - [dict get $figs v_rs_end]) / [dict get $hand r_ohm] * 1e9}]
    foreach {what sim h} [list "the VDD current" [dict get $figs i_vdd_end_na] [dict get $hand i_vdd_na] \
                               "the reference current" $iref [dict get $hand i_ref_na]] {
        set r [expr {$h != 0 ? $sim / $h : 0}]
        if {!($r <= $end_ratio && $r >= 1.0 / $end_ratio)} {
            lappend bad [format "%s at the end %.4g nA is %.3f of the hand analysis's %.4g nA (bound %g)" $what $sim $r $h $end_ratio]
        }
    }
    foreach k {lp bp} {
        set v [dict get $figs ${k}_end_mv]
        if {!(abs($v) <= $end_mv)} { lappend bad [format "%s ends %.3g mV from vcm (bound %g mV)" $k $v $end_mv] }
    }
    if {[llength $bad]} { error "the power-up ends in no working point: [join $bad {; }]" }
    return [format %.6g $iref]
}

# The hand analysis's figures of the start bench's end state at a corner and code.
proc bench::hand_end {corner code} {
    variable root
    source [file join $root design sizes.tcl]
    foreach k [list "predicted $corner.code$code i_vdd" "reference $corner i_ref_a" "reference $corner r_ohm"] {
        if {![dict exists $sizes {*}$k]} { error "design/sizes.tcl gives no [join $k]" }
    }
    return [dict create i_vdd_na [expr {[dict get $sizes predicted $corner.code$code i_vdd] * 1e9}] \
        i_ref_na [expr {[dict get $sizes reference $corner i_ref_a] * 1e9}] r_ohm [dict get $sizes reference $corner r_ohm]]
}

# The figures run.tcl adds to a bench that starts from a nodeset, after checking that the
# nodeset named exactly the circuit's nodes: op_iterations, and the op bench's steadiness and
# points, the start bench's reference current. Errors fail the run.
proc bench::derived {name dir out nodes figs code} {
    variable steady_mv; variable steady_pct
    if {[regexp -line {Nodeset on non-existent node - ([^\s,]+)} $out -> bad]} {
        error "the nodeset names node $bad, which the circuit lacks"
    }
    set op [nodeset::op_nodes [file join $dir op.nodes]]
    lassign [nodeset::compare $nodes $op] missing extra
    set m [nodeset::mismatch $missing $extra]
    if {$m ne ""} { error "the nodeset $m" }
    set more [dict create op_iterations [bench::op_iterations $out]]
    switch -- $name {
        op {
            dict set more points [dict get $more op_iterations]
        }
        steady {
            if {[dict get $figs tran_end_ms] < 50.0 * (1 - 1e-9)} {
                error [format "the transient from the op came to %.4g ms of 50 in %d points, so the op is not proved steady" \
                    [dict get $figs tran_end_ms] [dict get $figs tran_points]]
            }
            lassign [nodeset::wrdata [file join $dir steady.dat]] names rows
            lassign [bench::steady $names $rows $op] mv pct node
            if {$mv > $steady_mv || $pct > $steady_pct} {
                error [format "the op is not steady: over 50 ms from it %s moves %.3g mV (bound %g) and the VDD current %.3g%% (bound %g%%)" \
                    $node $mv $steady_mv $pct $steady_pct]
            }
            dict set more steady_mv [format %.4g $mv]
            dict set more steady_pct [format %.4g $pct]
            dict set more points [expr {[dict get $more op_iterations] + [dict get $figs tran_points]}]
        }
        start {
            set vdd [expr {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne "" ? $::env(SIGNOFF_VDD) : 1.2}]
            dict set more i_ref_end_na [bench::judge_start $figs [bench::hand_end $::env(SIGNOFF_CORNER) $code] $vdd]
        }
    }
    return $more
}

proc bench::main {argv} {
    variable root
    variable benches
    set name [lindex $argv 0]
    if {$name eq ""} { bench::fail "usage: tclsh benches/run.tcl BENCH ?-code N? ?-nodeset-code N | -nodeset FILE? ?-template FILE? ?-set NAME=VALUE ...?" }
    if {![dict exists $benches $name]} { bench::fail "unknown bench '$name' (known: [join [dict keys $benches] {, }])" }
    set spec [dict get $benches $name]
    set values [dict create]
    set code ""
    set nscode ""
    set nsgiven ""
    set tplgiven ""
    for {set i 1} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -code {
                set code [lindex $argv [incr i]]
                if {![string is integer -strict $code] || $code < 0 || $code > 15} { bench::fail "-code takes 0 to 15, not '$code'" }
            }
            -nodeset-code {
                set nscode [lindex $argv [incr i]]
                if {![string is integer -strict $nscode] || $nscode < 0 || $nscode > 15} { bench::fail "-nodeset-code takes 0 to 15, not '$nscode'" }
            }
            -nodeset {
                set nsgiven [lindex $argv [incr i]]
            }
            -template {
                set tplgiven [lindex $argv [incr i]]
            }
            -set {
                set kv [lindex $argv [incr i]]
                if {![regexp {^([a-z][a-z0-9_]*)=(.+)$} $kv -> k v]} { bench::fail "-set takes NAME=VALUE, not '$kv'" }
                dict set values $k $v
            }
            default { bench::fail "unknown argument '$a'" }
        }
    }
    set tpl [expr {$tplgiven ne "" ? [file normalize $tplgiven] : [file join $root benches $name.sp]}]
    if {![file readable $tpl]} { bench::fail "no template $tpl" }
    set f [open $tpl]; set text [read $f]; close $f

    foreach {var what} {SIGNOFF_HEADER "the corner's header" SIGNOFF_NETLIST "the cell's netlist"} {
        if {![info exists ::env($var)] || $::env($var) eq ""} { bench::fail "\$$var ($what) is not set" }
        if {![file readable $::env($var)]} { bench::fail "\$$var names no readable file: $::env($var)" }
    }
    dict set values header ".include [file normalize $::env(SIGNOFF_HEADER)]"
    dict set values netlist ".include [file normalize $::env(SIGNOFF_NETLIST)]"
    set circuit [expr {[dict exists $spec nodeset] ? [dict get $spec nodeset] : ""}]
    set where ""
    if {$circuit ne ""} {
        if {$code eq ""} { bench::fail "bench $name starts from the nodeset of a code: give -code N" }
        if {![info exists ::env(SIGNOFF_CORNER)] || $::env(SIGNOFF_CORNER) eq ""} {
            bench::fail "bench $name starts from a corner's nodeset: \$SIGNOFF_CORNER is not set"
        }
        set where "at $::env(SIGNOFF_CORNER), code $code"
        if {$nscode eq ""} { set nscode $code }
        if {$nscode != $code} { append where " (from the nodeset of code $nscode)" }
        if {$nsgiven ne ""} {
            set nsfile [file normalize $nsgiven]
            if {[catch {nodeset::read $nsfile} nodes]} { bench::fail "$where: $nodes" }
        } elseif {[catch {nodeset::path $circuit $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_CORNER) $nscode} nsfile] ||
            [catch {nodeset::read $nsfile} nodes]} {
            bench::fail "$where: [expr {[info exists nodes] ? $nodes : $nsfile}] (make build writes the nodesets)"
        }
        dict set values nodeset ".include $nsfile"
    }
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
    # a companion is a second circuit that the deck loads with ngspice's source, from the same values
    set decks [list $name.sp $tpl $text]
    if {[dict exists $spec companion]} {
        set ctpl [file join $root benches [dict get $spec companion].sp]
        if {![file readable $ctpl]} { bench::fail "no template $ctpl" }
        set f [open $ctpl]; lappend decks [dict get $spec companion].sp $ctpl [read $f]; close $f
    }
    set filled {}
    foreach {file t body} $decks {
        foreach fld [bench::fields $body] {
            if {![dict exists $values $fld]} { bench::fail "field {$fld} of $t has no value (set it with -set $fld=VALUE)" }
            if {$fld ni {header netlist nodeset} && ![string is double -strict [dict get $values $fld]]} {
                bench::fail "field {$fld} is not a number: '[dict get $values $fld]'"
            }
        }
        set deck $body
        dict for {k v} $values { set deck [string map [list "{$k}" $v] $deck] }
        lappend filled $file $deck
    }

    set dir [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? $::env(SIGNOFF_DIR) : [file join $root build bench $name]}]
    file mkdir $dir
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kit]} { bench::fail "no kit .spiceinit at $kit" }
    file copy -force $kit [file join $dir .spiceinit]
    foreach {file deck} $filled {
        set f [open [file join $dir $file] w]; puts -nonewline $f $deck; close $f
    }
    if {[auto_execok ngspice] eq ""} { bench::fail "ngspice is not on PATH" }
    set old [pwd]
    cd $dir
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    foreach f {op.nodes steady.dat state.dat} { file delete [file join $dir $f] }
    lassign [bench::ngspice $name.sp] st out opts
    cd $old
    set f [open [file join $dir $name.out] w]; puts -nonewline $f $out; close $f
    if {[regexp -nocase {transient op started} $out]} {
        bench::fail "[string trim "$where: ngspice found no operating point and started its transient op; the run was stopped" ": "] (its output: [file join $dir $name.out])"
    }
    if {$st} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { bench::fail "[string trim "$where: ngspice exited [lindex $ec 2]" ": "] (its output: [file join $dir $name.out])" }
        bench::fail "ngspice did not run: [lindex [split $out \n] 0]"
    }
    set log [file join $dir $name.out]
    if {[catch {bench::parse $out [dict get $spec figures]} got]} { bench::fail "[string trim "$where: $got" ": "] (its output: $log)" }
    set figures [dict get $spec figures]
    if {$circuit ne ""} {
        if {[catch {bench::derived $name $dir $out $nodes $got $code} more]} { bench::fail "$where: $more (its output: $log)" }
        set got [dict merge $got $more]
        lappend figures {*}[dict keys $more]
    }
    foreach fig $figures { puts "$fig = [dict get $got $fig]" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main $argv
}
