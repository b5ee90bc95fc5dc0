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
        trim  {figures {} params {vcm {} vctrl {} c_lp {} c_bp {} i_lp {}} nodeset filter
               percode {companion trim_code codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} chain 4 starts {7}} text {script}}
        ac    {figures {} params {vcm {} vctrl {} c_lp {} c_bp {} i_lp {}} nodeset filter}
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
        if {[regexp -nocase {timestep too small|simulation aborted} $line]} { error "ngspice's transient stopped: $line" }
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

# bench::ngspice on the same deck in each of dirs, an ngspice a folder: a list of {status
# output options}, in the order of dirs. The sessions run side by side while the machine has a
# core free of ngspice runs (its own and others'), otherwise one after another; either way each
# session is the same, so the figures are too. When one session says it starts ngspice's
# transient op, the others are stopped and those not started are not run. cores: the machine's
# (nproc) unless given.
proc bench::ngspice_side {dirs deck {cores ""}} {
    variable side
    set side [dict create]
    set ::bench::side_stop 0
    if {$cores eq ""} { set cores [exec sh -c "env -u OMP_NUM_THREADS nproc"] }
    set queue $dirs
    set k 0
    while 1 {
        set running [llength [lmap {n s} $side { expr {[dict exists $s st] ? [continue] : $n} }]]
        while {[llength $queue] && !$::bench::side_stop && (!$running || [bench::ngspice_count] < $cores)} {
            bench::side_start [incr k] [lindex $queue 0] $deck
            set queue [lrange $queue 1 end]
            incr running
        }
        if {!$running} break
        set id [after 2000 {set ::bench::side_event tick}]
        vwait ::bench::side_event
        after cancel $id
    }
    set res {}
    foreach d $dirs {
        set r [list 1 "" [dict create -errorcode STOPPED]]
        dict for {n s} $side {
            if {[dict get $s dir] ne $d} continue
            set opts [dict get $s opts]
            if {[dict get $s stopped]} { dict set opts -errorcode STOPPED }
            set r [list [dict get $s st] [dict get $s out] $opts]
        }
        lappend res $r
    }
    return $res
}
proc bench::side_start {n dir deck} {
    variable side
    set old [pwd]
    cd $dir
    set ch [open "|ngspice -b $deck 2>@1" r]
    cd $old
    fconfigure $ch -blocking 0
    dict set side $n [dict create dir $dir ch $ch out "" stopped 0]
    fileevent $ch readable [list bench::side_read $n]
}
# The ngspice runs on the machine now, any user's (procfs: /proc unless given). A process that
# ends while it is read is not counted.
proc bench::ngspice_count {{procfs /proc}} {
    set n 0
    foreach f [glob -nocomplain -directory $procfs -type d \[0-9\]*] {
        if {[catch {open [file join $f comm]} ch]} continue
        if {![catch {read $ch} name] && [string trim $name] eq "ngspice"} { incr n }
        catch {close $ch}
    }
    return $n
}
proc bench::side_read {n} {
    variable side
    set ch [dict get $side $n ch]
    while {[gets $ch line] >= 0} {
        dict with side $n { append out $line \n }
        if {[string match -nocase "*transient op started*" $line]} {
            set ::bench::side_stop 1
            dict for {m s} $side {
                if {[dict exists $s st]} continue
                if {$m != $n} { dict set side $m stopped 1 }
                catch {exec kill {*}[pid [dict get $s ch]]}
            }
            break
        }
    }
    if {[eof $ch] || [regexp -nocase {transient op started} [dict get $side $n out]]} {
        fconfigure $ch -blocking 1
        set st [catch {close $ch} msg opts]
        dict set side $n st $st
        dict set side $n opts $opts
    }
    set ::bench::side_event 1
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

# The hand analysis's figures of the start bench's end state at a corner and code. The hand
# analysis gives the VDD current at codes 0, 7 and 15; between them it is taken on the straight
# line, as the DAC's units add to the line (at tt 4.149 nA a code from 0 to 7, 4.138 from 7 to 15).
proc bench::hand_end {corner code} {
    variable root
    source [file join $root design sizes.tcl]
    if {![string is integer -strict $code] || $code < 0 || $code > 15} { error "no code $code (0 to 15)" }
    set ends [expr {$code in {0 7 15} ? $code : $code < 7 ? {0 7} : {7 15}}]
    foreach c $ends {
        if {![dict exists $sizes predicted $corner.code$c i_vdd]} { error "design/sizes.tcl gives no predicted $corner.code$c i_vdd" }
    }
    foreach k [list "reference $corner i_ref_a" "reference $corner r_ohm"] {
        if {![dict exists $sizes {*}$k]} { error "design/sizes.tcl gives no [join $k]" }
    }
    lassign $ends lo hi
    set i [dict get $sizes predicted $corner.code$lo i_vdd]
    if {$hi ne ""} {
        set b [dict get $sizes predicted $corner.code$hi i_vdd]
        set i [expr {$i + ($b - $i) * ($code - $lo) / double($hi - $lo)}]
    }
    return [dict create i_vdd_na [expr {$i * 1e9}] \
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
        ac {
            set rows [bench::acdata [file join $dir ac.dat] {lpm lpp bpm bpp}]
            set more [dict merge $more [bench::lp_bp $rows]]
            dict set more code $code
            dict set more ac_points [llength $rows]
            dict set more points [expr {[dict get $more op_iterations] + [llength $rows]}]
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

# The trim's walk through the codes, as chains that run side by side: each a flat list {code
# from ...} in its session's order. A code belongs to its nearest start (the lower on a tie).
# From each start the codes under it walk down and those over it walk up, in chains of at most
# size codes; in each chain a code starts from the op of the code before it. The start heads its
# first chain down from its power-up's nodeset (from ""); every other chain starts from the
# start's power-up nodeset with its own head's levels (from pS).
proc bench::chains {starts codes size} {
    if {![string is integer -strict $size] || $size < 1} { error "the walk's chains take at least 1 code, not '$size'" }
    set starts [lsort -integer -unique $starts]
    foreach s $starts { if {$s ni $codes} { error "the walk's start $s is not one of its codes" } }
    foreach s $starts { set owner($s) $s }
    foreach c $codes {
        if {[info exists owner($c)]} continue
        set below ""; set above ""
        foreach s $starts { if {$s < $c} { set below $s } elseif {$above eq ""} { set above $s } }
        if {$below eq ""} { set owner($c) $above } elseif {$above eq "" || $c - $below <= $above - $c} { set owner($c) $below } else { set owner($c) $above }
    }
    set out {}
    foreach s $starts {
        set down [concat $s [lsort -integer -decreasing [lmap c $codes { expr {$owner($c) == $s && $c < $s ? $c : [continue]} }]]]
        set up [lsort -integer -increasing [lmap c $codes { expr {$owner($c) == $s && $c > $s ? $c : [continue]} }]]
        foreach seq [list $down $up] {
            for {set i 0} {$i < [llength $seq]} {incr i $size} {
                set chain {}
                set prev ""
                foreach c [lrange $seq $i [expr {$i + $size - 1}]] {
                    if {$prev ne ""} { lappend chain $c $prev } elseif {$c == $s} { lappend chain $c "" } else { lappend chain $c p$s }
                    set prev $c
                }
                lappend out $chain
            }
        }
    }
    return $out
}


# An ac response written by wrdata (frequency first, then the named columns): a list of rows
# {f c1 c2 ...}. Errors on a missing or garbled file, fewer than 3 rows or a falling frequency.
proc bench::acdata {file cols} {
    if {![file readable $file]} { error "no ac response $file" }
    lassign [nodeset::wrdata $file frequency] names rows
    if {$names ne $cols} { error "$file has columns 'frequency $names', not 'frequency $cols'" }
    set n 1
    set prev ""
    foreach r $rows {
        incr n
        if {$prev ne "" && [lindex $r 0] <= $prev} { error "$file line $n: the frequency does not rise" }
        set prev [lindex $r 0]
    }
    if {[llength $rows] < 3} { error "$file holds [llength $rows] rows, fewer than 3" }
    return $rows
}

# Where the response's magnitude (column 1 of rows {f mag ...}) first falls to ref/sqrt(2),
# ref its magnitude at the first row, interpolated in dB over log f: the -3 dB frequency.
proc bench::fc3db {rows} {
    set ref [lindex $rows 0 1]
    if {!($ref > 0)} { error "the response at [lindex $rows 0 0] Hz is [lindex $rows 0 1], no level to fall from" }
    set target [expr {20 * log10($ref) - 10 * log10(2)}]
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] fa ma
        lassign [lindex $rows $k] fb mb
        if {!($mb > 0)} { error "the response at $fb Hz is $mb" }
        set da [expr {20 * log10($ma)}]; set db [expr {20 * log10($mb)}]
        if {$da > $target && $db <= $target} {
            set x [expr {($target - $da) / ($db - $da)}]
            return [expr {exp(log($fa) + $x * (log($fb) - log($fa)))}]
        }
    }
    error [format "the response never falls 3 dB under its level at %g Hz between %g and %g Hz" [lindex $rows 0 0] [lindex $rows 0 0] [lindex $rows end 0]]
}

# The phase (radians, column pcol) unwrapped from the first row on, in degrees.
proc bench::unwrap {rows pcol} {
    set out {}
    set pi 3.14159265358979
    set prev ""; set add 0.0
    foreach r $rows {
        set p [lindex $r $pcol]
        if {$prev ne ""} {
            while {$p + $add - $prev > $pi} { set add [expr {$add - 2 * $pi}] }
            while {$p + $add - $prev < -$pi} { set add [expr {$add + 2 * $pi}] }
        }
        set prev [expr {$p + $add}]
        lappend out [expr {$prev * 180 / $pi}]
    }
    return $out
}

# Where the unwrapped phase (degrees, a list beside rows) first falls through target, and the
# magnitude (column mcol) there, each interpolated over log f: {f mag}.
proc bench::phase_cross {rows phases target mcol} {
    for {set k 1} {$k < [llength $rows]} {incr k} {
        set pa [lindex $phases [expr {$k - 1}]]; set pb [lindex $phases $k]
        if {$pa > $target && $pb <= $target} {
            set x [expr {($target - $pa) / ($pb - $pa)}]
            lassign [lindex $rows [expr {$k - 1}]] fa
            lassign [lindex $rows $k] fb
            set ma [lindex $rows [expr {$k - 1}] $mcol]; set mb [lindex $rows $k $mcol]
            set f [expr {exp(log($fa) + $x * (log($fb) - log($fa)))}]
            set m [expr {pow(10, (20 * log10($ma) + $x * (20 * log10($mb) - 20 * log10($ma))) / 20.0)}]
            return [list $f $m]
        }
    }
    error [format "the phase never falls through %g deg between %g and %g Hz" $target [lindex $rows 0 0] [lindex $rows end 0]]
}

# The lp and bp figures of a response {f lpm lpp bpm bpp}: the LP gain at the first row
# (1 Hz); lp_fc at -3 dB under it; f90 where the LP phase has fallen 90 deg from its DC value
# (the multiple of 180 deg nearest the first row's), and lp_q = |H(f90)| / |H(1 Hz)|, since a
# second-order low-pass has |H(w0)| = Q H0 and its phase -90 deg there; bp_f0 where the BP
# phase falls through the multiple of 180 deg under the first row's (its peak), and bp's gain
# there.
proc bench::lp_bp {rows} {
    set g1 [lindex $rows 0 1]
    set fc [bench::fc3db $rows]
    set lph [bench::unwrap $rows 2]
    set dc [expr {180.0 * round([lindex $lph 0] / 180.0)}]
    lassign [bench::phase_cross $rows $lph [expr {$dc - 90}] 1] f90 m90
    set bph [bench::unwrap $rows 4]
    lassign [bench::phase_cross $rows $bph [expr {180.0 * floor([lindex $bph 0] / 180.0)}] 3] fb mb
    return [dict create lp_gain_1hz_db [format %.6g [expr {20 * log10($g1)}]] lp_fc_hz [format %.6g $fc] \
        lp_q [format %.6g [expr {$m90 / $g1}]] f90_hz [format %.6g $f90] bp_f0_hz [format %.6g $fb] \
        bp_gain_db [format %.6g [expr {20 * log10($mb)}]]]
}

# A least-squares fit of H0 w0^2 / (s^2 + s w0 / Q + w0^2) to a response {f mag phase(rad) ...}:
# 1/H = c - a w^2 + j b w with c = 1/H0, a = 1/(H0 w0^2), b = 1/(H0 w0 Q), so c and a come
# from the real parts and b from the imaginary ones. {h0 f0_hz q}.
proc bench::fit2 {rows} {
    set pi 3.14159265358979
    set s11 0.0; set s12 0.0; set s22 0.0; set r1 0.0; set r2 0.0; set bw 0.0; set ww 0.0
    # an inverting response is fitted as its negative
    set flip [expr {cos([lindex $rows 0 2]) < 0 ? $pi : 0.0}]
    foreach r $rows {
        lassign $r f m p
        set p [expr {$p + $flip}]
        set w [expr {2 * $pi * $f}]
        set re [expr {cos(-$p) / $m}]; set im [expr {sin(-$p) / $m}]
        set x [expr {-$w * $w}]
        set s11 [expr {$s11 + 1}]; set s12 [expr {$s12 + $x}]; set s22 [expr {$s22 + $x * $x}]
        set r1 [expr {$r1 + $re}]; set r2 [expr {$r2 + $re * $x}]
        set bw [expr {$bw + $im * $w}]; set ww [expr {$ww + $w * $w}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {$det == 0 || $ww == 0} { error "the fit has too few distinct frequencies" }
    set c [expr {($r1 * $s22 - $r2 * $s12) / $det}]
    set a [expr {($s11 * $r2 - $s12 * $r1) / $det}]
    set b [expr {$bw / $ww}]
    if {!($a > 0 && $c > 0 && $b > 0)} { error "the response fits no second-order low-pass (a $a, b $b, c $c)" }
    set w0 [expr {sqrt($c / $a)}]
    return [list [expr {1.0 / $c}] [expr {$w0 / (2 * $pi)}] [expr {$c / ($b * $w0)}]]
}

# The trim bench's figures from the per-code responses and op listings (codes in the session's
# order, each circuit's own 'Total iterations'): fc at each code, monotonic (1 when fc rises at every step up), the least step's
# ratio and its upper code, span (fc at the highest code over the lowest), and the points (op
# iterations and ac frequencies). Each code's op listing must name exactly its nodeset's nodes.
proc bench::derived_codes {name dir out pnodes codes} {
    set totals [lmap {- n} [regexp -all -line -inline {^Total iterations = (\d+)\s*$} $out] { set n }]
    if {[llength $totals] != [llength $codes]} { error "ngspice printed [llength $totals] 'Total iterations' lines for [llength $codes] codes" }
    set more [dict create]
    set fcs {}
    set iters 0; set acpts 0; set most 0
    # each code's circuit counts its own iterations
    foreach c $codes it $totals {
        set iters [expr {$iters + $it}]
        if {$it > $most} { set most $it }
        if {[catch {nodeset::op_nodes [file join $dir op_c$c.nodes]} op]} { error "code $c: $op" }
        lassign [nodeset::compare [dict get $pnodes $c] $op] missing extra
        set m [nodeset::mismatch $missing $extra]
        if {$m ne ""} { error "code $c: the nodeset $m" }
        if {[catch {bench::acdata [file join $dir ac_c$c.dat] {lpm lpp bpm bpp}} rows]} { error "code $c: $rows" }
        incr acpts [llength $rows]
        if {[catch {bench::fc3db $rows} fc]} { error "code $c: lp's $fc" }
        set fcat($c) $fc
    }
    set codes [lsort -integer $codes]
    foreach c $codes {
        dict set more fc_c$c [format %.6g $fcat($c)]
        lappend fcs $fcat($c)
    }
    set mono 1
    set worst ""
    for {set k 1} {$k < [llength $fcs]} {incr k} {
        set r [expr {[lindex $fcs $k] / [lindex $fcs [expr {$k - 1}]]}]
        if {$worst eq "" || $r < $worst} { set worst $r; set wk $k }
        if {!([lindex $fcs $k] > [lindex $fcs [expr {$k - 1}]])} { set mono 0 }
    }
    dict set more monotonic $mono
    dict set more least_step [format %.6g $worst]
    dict set more least_step_code [lindex $codes $wk]
    dict set more span [format %.6g [expr {[lindex $fcs end] / [lindex $fcs 0]}]]
    dict set more op_iterations $iters
    dict set more most_op_iterations $most
    dict set more ac_points $acpts
    dict set more points [expr {$iters + $acpts}]
    return $more
}

# The cal bench's search within one mismatch sample: fc rises with the code, so a bisection
# finds the lowest code whose fc is at least the target (4 runs over 16 codes), then the better
# of it and the code under it, nearest the target in log (the lower on a tie). fcof is a
# command prefix that gives fc at a code. {code fc runs}, runs the codes it ran in order.
proc bench::search {fcof target {lo 0} {hi 15}} {
    set seen [dict create]
    set runs {}
    set a $lo; set b [expr {$hi + 1}]
    while {$b - $a > 0} {
        set m [expr {($a + $b) / 2}]
        if {$m > $hi} break
        if {![dict exists $seen $m]} { dict set seen $m [{*}$fcof $m]; lappend runs $m }
        if {[dict get $seen $m] >= $target} { set b $m } else { set a [expr {$m + 1}] }
    }
    # a: the lowest code at or over the target (hi + 1 when none is)
    set cands [lmap c [list [expr {$a - 1}] $a] { expr {$c >= $lo && $c <= $hi ? $c : [continue]} }]
    set best ""; set bd ""
    foreach c $cands {
        if {![dict exists $seen $c]} { dict set seen $c [{*}$fcof $c]; lappend runs $c }
        set d [expr {abs(log([dict get $seen $c] / double($target)))}]
        if {$bd eq "" || $d < $bd} { set bd $d; set best $c }
    }
    return [list $best [dict get $seen $best] $runs]
}

# The calibration rule by steps from a start code: fc rises with the code, so step one code at a
# time toward the target until fc passes it or the codes end, then take the nearer of the last
# two in log (the lower on a tie). fcof gives fc at a code (each step from its neighbour's op).
# {code fc runs}, runs the codes it ran in order; at most hi - lo + 1 runs.
proc bench::step_search {fcof target start {lo 0} {hi 15}} {
    if {![string is integer -strict $start] || $start < $lo || $start > $hi} { error "the start code '$start' is not $lo to $hi" }
    set runs {}
    set seen [dict create]
    set c $start
    set dir 0
    while {$c >= $lo && $c <= $hi} {
        set f [{*}$fcof $c]
        if {![string is double -strict $f] || !($f > 0)} { error "fc at code $c is $f" }
        lappend runs $c
        dict set seen $c $f
        if {!$dir} {
            set dir [expr {$f < $target ? 1 : -1}]
        } elseif {($dir > 0 && $f >= $target) || ($dir < 0 && $f < $target)} {
            break
        }
        incr c $dir
    }
    set best ""; set bd ""
    foreach k [lsort -integer [lrange $runs end-1 end]] {
        set f [dict get $seen $k]
        set d [expr {abs(log($f / double($target)))}]
        if {$bd eq "" || $d < $bd} { set bd $d; set best $k }
    }
    return [list $best [dict get $seen $best] $runs]
}

# One run of a bench as a child of this one, in a folder of its own under dir: its figures.
proc bench::child {dir sub args} {
    variable root
    set keep [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) [file join $dir $sub]
    set st [catch {exec tclsh [file join $root benches run.tcl] {*}$args 2>@1} out]
    set ::env(SIGNOFF_DIR) $keep
    if {$st} { error "$sub: [string trim $out]" }
    set figs [dict create]
    foreach l [split $out \n] { if {[regexp {^(\w+) = (\S+)$} $l -> k v]} { dict set figs $k $v } }
    return $figs
}

# The cal bench: within one mismatch sample (the header's seed), the search over the codes by
# the ac bench (each code from the nominal nodeset of the corner and code), then the steady
# bench at the code found. code, fc_hz, fits (1 when fc lies within the lp_fc row's limits),
# lp_q and lp_gain_1hz_db at that code, runs, points (the ac runs' and the steady run's),
# steady_mv, steady_pct.
proc bench::cal_main {argv} {
    variable root
    if {[llength $argv]} { bench::fail "bench cal takes no argument" }
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { bench::fail "\$$v is not set" }
    }
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? $::env(SIGNOFF_DIR) : [file join $root build bench cal]}]
    file mkdir $dir
    if {[info procs ::cal::window] eq ""} { source [file join $root benches calibrate.tcl] }
    if {[catch {cal::window [file join $root signoff biquad.limits.toml]} win]} { bench::fail $win }
    lassign $win lo hi
    set points 0
    proc ::bench::cal_fc {dir code} {
        upvar #0 ::bench::cal_points points
        set f [bench::child $dir ac_c$code ac -code $code]
        set points [expr {$points + [dict get $f points]}]
        dict set ::bench::cal_figs $code $f
        return [dict get $f lp_fc_hz]
    }
    set ::bench::cal_figs [dict create]
    set ::bench::cal_points 0
    if {[catch {bench::search [list ::bench::cal_fc $dir] $cal::target_hz} r]} { bench::fail "at $::env(SIGNOFF_CORNER): $r" }
    lassign $r code fc runs
    if {[catch {bench::child $dir steady steady -code $code} st]} { bench::fail "at $::env(SIGNOFF_CORNER), code $code: $st" }
    set points [expr {$::bench::cal_points + [dict get $st points]}]
    puts "code = $code"
    puts "fc_hz = [format %.6g $fc]"
    puts "fits = [expr {$fc >= $lo && $fc <= $hi ? 1 : 0}]"
    puts "lp_q = [dict get $::bench::cal_figs $code lp_q]"
    puts "lp_gain_1hz_db = [dict get $::bench::cal_figs $code lp_gain_1hz_db]"
    puts "runs = [llength $runs]"
    puts "points = $points"
    puts "steady_mv = [dict get $st steady_mv]"
    puts "steady_pct = [dict get $st steady_pct]"
}

# The vcm_end bench: the calibration rule at a condition off the corner's own vcm (signoff's
# row sets vcm and vctrl), then the ac and op benches at the code it picks. The walk starts at
# the corner's committed code from the condition's own power-up (make build writes its
# nodeset) and steps one code at a time, each code's ac from its neighbour's op. code, the ac
# bench's lp figures and the op bench's current and headroom at that code, fits (1 when fc lies
# within the lp_fc row's limits), runs, points.
proc bench::vcm_end_main {argv} {
    variable root
    if {[llength $argv]} { bench::fail "bench vcm_end takes no argument" }
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VCM SIGNOFF_VCTRL} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { bench::fail "\$$v is not set" }
    }
    set corner $::env(SIGNOFF_CORNER)
    set sets [list vcm=$::env(SIGNOFF_VCM) vctrl=$::env(SIGNOFF_VCTRL)]
    set where "at $corner ([join $sets {, }])"
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? $::env(SIGNOFF_DIR) : [file join $root build bench vcm_end]}]
    file mkdir $dir
    set vdd [expr {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne "" ? $::env(SIGNOFF_VDD) : 1.2}]
    if {[info procs ::cal::window] eq ""} { source [file join $root benches calibrate.tcl] }
    if {[catch {cal::window [file join $root signoff biquad.limits.toml]} win]} { bench::fail $win }
    lassign $win lo hi
    if {[catch {nodeset::cal_code [file join $root cal codes.csv] $corner} start]} { bench::fail $start }
    if {[catch {nodeset::path filter $::env(SIGNOFF_NETLIST) $corner $start $sets} nsfile] || ![file readable $nsfile]} {
        bench::fail "$where, code $start: no nodeset [expr {[info exists nsfile] ? $nsfile : ""}] (make build writes it: make nodesets-vcm)"
    }
    set ::bench::vcm_start [list $start $nsfile]
    set ::bench::vcm_figs [dict create]
    set ::bench::vcm_points 0
    proc ::bench::vcm_fc {dir vdd code} {
        lassign $::bench::vcm_start start nsfile
        if {$code != $start} {
            set from [expr {[dict exists $::bench::vcm_figs [expr {$code - 1}]] ? $code - 1 : $code + 1}]
            set nsfile [file join $dir ns_c$code.nodeset]
            set d [nodeset::compose [file join $dir ac_c$from op.nodes] $code $vdd]
            nodeset::write $nsfile $d "from the op of code $from with the levels of code $code; do not edit"
        }
        set f [bench::child $dir ac_c$code ac -code $code -nodeset $nsfile]
        set ::bench::vcm_points [expr {$::bench::vcm_points + [dict get $f points]}]
        dict set ::bench::vcm_figs $code $f
        return [dict get $f lp_fc_hz]
    }
    if {[catch {bench::step_search [list ::bench::vcm_fc $dir $vdd] $cal::target_hz $start} r]} { bench::fail "$where: $r" }
    lassign $r code fc runs
    set ac [dict get $::bench::vcm_figs $code]
    set op [nodeset::op_nodes [file join $dir ac_c$code op.nodes]]
    set d [dict create]
    dict for {k v} $op { if {[string first # $k] < 0} { dict set d $k $v } }
    set opns [file join $dir op_c$code.nodeset]
    nodeset::write $opns $d "from the ac bench's op at code $code; do not edit"
    if {[catch {bench::child $dir op op -code $code -nodeset $opns} o]} { bench::fail "$where, code $code: $o" }
    puts "code = $code"
    puts "lp_fc_hz = [format %.6g $fc]"
    puts "fits = [expr {$fc >= $lo && $fc <= $hi ? 1 : 0}]"
    foreach k {lp_gain_1hz_db lp_q} { puts "$k = [dict get $ac $k]" }
    foreach k {i_core_ua headroom_pair_v headroom_tail_v} { puts "$k = [dict get $o $k]" }
    puts "runs = [llength $runs]"
    puts "points = [expr {$::bench::vcm_points + [dict get $o points]}]"
}

proc bench::main {argv} {
    variable root
    variable benches
    set name [lindex $argv 0]
    if {$name eq "cal"} { bench::cal_main [lrange $argv 1 end]; return }
    if {$name eq "vcm_end"} { bench::vcm_end_main [lrange $argv 1 end]; return }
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
                if {$code ne "cal" && (![string is integer -strict $code] || $code < 0 || $code > 15)} {
                    bench::fail "-code takes 0 to 15 or cal (the corner's code in cal/codes.csv), not '$code'"
                }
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
    set percode [expr {[dict exists $spec percode] ? [dict get $spec percode] : ""}]
    if {$circuit ne ""} {
        if {![info exists ::env(SIGNOFF_CORNER)] || $::env(SIGNOFF_CORNER) eq ""} {
            bench::fail "bench $name starts from a corner's nodeset: \$SIGNOFF_CORNER is not set"
        }
        if {$code eq "cal"} {
            if {[catch {nodeset::cal_code [file join $root cal codes.csv] $::env(SIGNOFF_CORNER)} code]} { bench::fail $code }
        }
    }
    if {$circuit ne "" && $percode ne ""} {
        if {$code ne "" || $nscode ne "" || $nsgiven ne ""} { bench::fail "bench $name runs every code from its own nodeset: give no -code or -nodeset" }
        set where "at $::env(SIGNOFF_CORNER)"
        set pcodes [dict get $percode codes]
        if {[catch {bench::chains [dict get $percode starts] $pcodes [dict get $percode chain]} chains]} { bench::fail $chains }
        set vdd [expr {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne "" ? $::env(SIGNOFF_VDD) : 1.2}]
        set starts [dict create]
        foreach s [dict get $percode starts] {
            if {[catch {nodeset::path $circuit $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_CORNER) $s} f] || [catch {nodeset::read $f} ns]} {
                bench::fail "$where, code $s: [expr {[info exists ns] ? $ns : $f}] (make build writes the nodesets)"
            }
            dict set starts $s [list $f $ns]
        }
        set startnodes [lindex [dict get $starts [lindex [dict get $percode starts] 0]] 1]
        set pfiles [dict create]
        set scripts {}
        set heads {}
        set order {}
        foreach chain $chains {
            set script {}
            foreach {c from} $chain {
                lappend order $c
                if {$from eq ""} {
                    dict set pfiles $c [lindex [dict get $starts $c] 0]
                } else {
                    dict set pfiles $c ns_c$c.nodeset
                    if {[string index $from 0] ne "p"} {
                        lappend script "shell tclsh [file join $root benches nodeset.tcl] -compose op_c$from.nodes -code $c -vdd $vdd -out ns_c$c.nodeset"
                    }
                }
                lappend script "source [dict get $percode companion]_c$c.sp" "ac dec 30 1 80" "rusage totiter" \
                    "let lpm = mag(v(lp))" "let lpp = vp(lp)" "let bpm = mag(v(bp))" "let bpp = vp(bp)" \
                    "wrdata ac_c$c.dat lpm lpp bpm bpp" "setplot op1" "print all > op_c$c.nodes" "destroy all" "remcirc"
            }
            lappend scripts [join $script \n]
            lappend heads [lrange $chain 0 1]
        }
        set pnodes [dict create]
        foreach c $pcodes { dict set pnodes $c $startnodes }
        set pcodes $order
        # each chain's session gets its own script in place of this line
        dict set values script "* @chain@"
    } elseif {$circuit ne ""} {
        if {$code eq ""} { bench::fail "bench $name starts from the nodeset of a code: give -code N or -code cal" }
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
    if {$percode ne "" && $circuit ne ""} {
        set ctpl [file join $root benches [dict get $percode companion].sp]
        if {![file readable $ctpl]} { bench::fail "no template $ctpl" }
        set f [open $ctpl]; set ctext [read $f]; close $f
        set base $values
        set filled {}
        foreach c $pcodes {
            set v $base
            dict set v nodeset ".include [dict get $pfiles $c]"
            dict set v code $c
            for {set k 0} {$k < 4} {incr k} { dict set v b$k [expr {($c >> $k) & 1 ? [dict get $v vdd] : 0}] }
            lappend filled [list [dict get $percode companion]_c$c.sp $ctpl $ctext $v]
        }
        set per $filled
    } else {
        set per {}
    }
    set filled {}
    foreach {file t body} [concat $decks [join [lmap x $per { lrange $x 0 2 }]]] {
        set vals $values
        foreach x $per { if {[lindex $x 0] eq $file} { set vals [lindex $x 3] } }
        foreach fld [bench::fields $body] {
            if {![dict exists $vals $fld]} { bench::fail "field {$fld} of $t has no value (set it with -set $fld=VALUE)" }
            set texts [concat {header netlist nodeset} [expr {[dict exists $spec text] ? [dict get $spec text] : {}}]]
            if {$fld ni $texts && ![string is double -strict [dict get $vals $fld]]} {
                bench::fail "field {$fld} is not a number: '[dict get $vals $fld]'"
            }
        }
        set deck $body
        dict for {k v} $vals { set deck [string map [list "{$k}" $v] $deck] }
        lappend filled $file $deck
    }

    set dir [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? $::env(SIGNOFF_DIR) : [file join $root build bench $name]}]
    file mkdir $dir
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kit]} { bench::fail "no kit .spiceinit at $kit" }
    file copy -force $kit [file join $dir .spiceinit]
    if {[auto_execok ngspice] eq ""} { bench::fail "ngspice is not on PATH" }
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    foreach f [concat {op.nodes steady.dat state.dat ac.dat} [glob -nocomplain -tails -directory $dir ac_c*.dat op_c*.nodes ns_c*.nodeset]] { file delete [file join $dir $f] }
    if {$circuit ne "" && $percode ne ""} {
        # a folder and an ngspice session a chain, side by side; their responses and op
        # listings are gathered into dir
        set subs {}
        foreach chain $chains script $scripts head $heads {
            lassign $head hc from
            set sub [file join $dir walk_c$hc]
            file delete -force $sub
            file mkdir $sub
            file copy -force $kit [file join $sub .spiceinit]
            foreach {file deck} $filled {
                if {$file eq "$name.sp"} {
                    set deck [string map [list "* @chain@" $script] $deck]
                } elseif {![regexp {_c(\d+)\.sp$} $file -> fc] || $fc ni [dict keys $chain]} {
                    continue
                }
                set f [open [file join $sub $file] w]; puts -nonewline $f $deck; close $f
            }
            if {[string index $from 0] eq "p"} {
                set s [string range $from 1 end]
                lassign [dict get $starts $s] sf sn
                if {[catch {nodeset::compose_nodes $sn $hc $vdd $sf} d]} { bench::fail "$where, code $hc: $d" }
                nodeset::write [file join $sub ns_c$hc.nodeset] $d "from the power-up's nodeset of code $s ([file tail $sf]) with the levels of code $hc; do not edit"
            }
            lappend subs $sub
        }
        set out ""
        set rs [bench::ngspice_side $subs $name.sp]
        foreach sub $subs head $heads r $rs {
            set f [open [file join $sub $name.out] w]; puts -nonewline $f [lindex $r 1]; close $f
            if {[regexp -nocase {transient op started} [lindex $r 1]]} {
                bench::fail "$where, the chain from code [lindex $head 0]: ngspice found no operating point and started its transient op; the run was stopped (its output: [file join $sub $name.out])"
            }
        }
        foreach sub $subs head $heads r $rs {
            lassign $r st sout opts
            set w "$where, the chain from code [lindex $head 0]"
            if {$st} {
                set ec [dict get $opts -errorcode]
                if {[lindex $ec 0] eq "CHILDSTATUS"} { bench::fail "$w: ngspice exited [lindex $ec 2] (its output: [file join $sub $name.out])" }
                if {[lindex $ec 0] eq "STOPPED"} { bench::fail "$w: stopped, as another chain started ngspice's transient op (its output: [file join $sub $name.out])" }
                bench::fail "ngspice did not run: [lindex [split $sout \n] 0]"
            }
            append out $sout
            foreach f [glob -nocomplain -tails -directory $sub ac_c*.dat op_c*.nodes] { file rename -force [file join $sub $f] [file join $dir $f] }
        }
        set f [open [file join $dir $name.out] w]; puts -nonewline $f $out; close $f
    } else {
        foreach {file deck} $filled {
            set f [open [file join $dir $file] w]; puts -nonewline $f $deck; close $f
        }
        set old [pwd]
        cd $dir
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
    }
    set log [file join $dir $name.out]
    if {[catch {bench::parse $out [dict get $spec figures]} got]} { bench::fail "[string trim "$where: $got" ": "] (its output: $log)" }
    set figures [dict get $spec figures]
    if {$circuit ne "" && $percode ne ""} {
        if {[catch {bench::derived_codes $name $dir $out $pnodes $pcodes} more]} { bench::fail "$where: $more (its output: $log)" }
        set got [dict merge $got $more]
        lappend figures {*}[dict keys $more]
    } elseif {$circuit ne ""} {
        if {[catch {bench::derived $name $dir $out $nodes $got $code} more]} { bench::fail "$where: $more (its output: $log)" }
        set got [dict merge $got $more]
        lappend figures {*}[dict keys $more]
    }
    foreach fig $figures { puts "$fig = [dict get $got $fig]" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main $argv
}
