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
    # each run's folder is workdir/TAG
    variable workdir [file join $root build prove]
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
    variable root; variable workdir
    set dir [file join $workdir $tag]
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
            set keep {}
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
    variable told
    lassign [dict get $res $tag] st figs out
    if {$st} {
        incr fails
        if {![info exists told($tag)]} {
            set told($tag) 1
            puts "PROVE $tag: the run failed: [string trim [lindex [split [string trim $out] \n] end]]"
        }
        return ""
    }
    if {![dict exists $figs $name]} {
        incr fails
        puts "PROVE $tag: no figure $name"
        return ""
    }
    return [dict get $figs $name]
}

# The OTAs: gm of each at codes 0, 7 and 15 at tt and the hand analysis's ff 70 C and ss 0 C
# corners, with the bench's whole VDD current (bias, DAC and the four OTAs, outputs at vcm).
proc prove::part_ota {} {
    variable root
    set sz [prove::sizes]
    set net [file join $root cells biquad.spice]
    # the ota bench's own circuit powered up at each code, since Newton from code 7's nodeset does
    # not reach codes 0 and 15
    foreach code {0 7 15} {
        set cs {tt ff_fastrc_70c ss_slowrc_0c}
        if {[catch {nodeset::ensure ota $net $cs $code} msg]} { variable fails; incr fails; puts "PROVE ota: $msg" }
    }
    set jobs {}
    foreach cn {tt ff_fastrc_70c ss_slowrc_0c} {
        foreach code {0 7 15} { lappend jobs [prove::job ota-$cn-$code ota $cn $net -code $code] }
    }
    set res [prove::runall $jobs]
    foreach cn {tt ff_fastrc_70c ss_slowrc_0c} {
        foreach code {0 7 15} {
            set tag ota-$cn-$code
            set p [dict get $sz predicted $cn.code$code]
            foreach k {1 2 3 4} {
                set g [prove::fig $res $tag gm${k}_ns]
                if {$g ne ""} { prove::line ota $cn $code gm$k $g [expr {[dict get $p gm_ota$k] * 1e9}] 1.5 }
            }
            set i [prove::fig $res $tag i_vdd_na]
            if {$i ne ""} { prove::line ota $cn $code i_vdd_na $i [expr {[dict get $p i_vdd] * 1e9}] 1.5 }
            foreach k {1 2 3 4} {
                set a [prove::fig $res $tag i${k}_na]; set t [prove::fig $res $tag tail${k}_na]
                if {$a ne "" && $t ne ""} { puts [format "SUPPLY  %-18s %4s ota%d  own %8.3f nA  tail %8.3f nA" $cn $code $k $a $t] }
            }
        }
    }
}

# The filter at tt, code 7 against the hand analysis: VDD current, lp_fc, lp_q, the LP gain at
# 1 Hz, and bp's peak: its frequency against the natural frequency sqrt(gm2 gm3 / (C1 C2)) / 2 pi
# and its gain against gm1 / gm4, from the hand analysis's gm and C. The hand analysis's fc and
# Q are of the unloaded filter; the bench loads lp and bp, so C1 and C2 take their loads here:
# f0 and fc scale by sqrt(C1 C2 / C1' C2'), Q by sqrt(C1' C2 / C1 C2').
proc prove::part_filter {} {
    variable root
    set sz [prove::sizes]
    set res [prove::runall [list [prove::job filter-tt-7 filter tt [file join $root cells biquad.spice] -code 7]]]
    prove::filter_lines filter $res filter-tt-7 [dict get $sz predicted tt.code7] [dict get $sz design c_integrator_f] \
        [dict get $sz design largest_load]
}
proc prove::filter_lines {part res tag p c load} {
    set pi 3.14159265358979
    set c1 [expr {$c + [dict get $load bp_f]}]; set c2 [expr {$c + [dict get $load lp_f]}]
    set kf [expr {$c / sqrt($c1 * $c2)}]
    set hand [dict create i_vdd_na [expr {[dict get $p i_vdd] * 1e9}] lp_fc_hz [expr {[dict get $p fc_hz] * $kf}] \
        lp_q [expr {[dict get $p q] * sqrt($c1 / $c2)}] \
        lp_gain_1hz [expr {pow(10, [dict get $p gain_db] / 20.0)}] \
        bp_f0_hz [expr {sqrt([dict get $p gm_ota2] * [dict get $p gm_ota3] / ($c1 * $c2)) / (2 * $pi)}] \
        bp_gain [expr {[dict get $p gm_ota1] / [dict get $p gm_ota4]}]]
    foreach {fig name bound} {i_vdd_na i_vdd_na 1.5 lp_fc_hz lp_fc_hz 1.25 lp_q lp_q 1.25 lp_gain_1hz_db lp_gain_1hz 1.25
                              bp_f0_hz bp_f0_hz 1.25 bp_gain_db bp_gain 1.25} {
        set v [prove::fig $res $tag $fig]
        if {$v eq ""} continue
        if {[string match *_db $fig]} { set v [expr {pow(10, $v / 20.0)}] }
        prove::line $part tt 7 $name $v [dict get $hand $name] $bound
    }
    foreach fig {v_lp v_bp f90_hz points} {
        set v [prove::fig $res $tag $fig]
        if {$v ne ""} { puts [format "FILTER  %-7s %-16s %g" $part $fig $v] }
    }
}

# The filter's Q under the gm-ratio mismatch budget of the hand analysis: a copy of the
# netlist whose tails of OTA2 and OTA3 run high and OTA4's low.
# Each tail's gate is moved by n UT ln(1 + d) (n of the tail's unit from the technology fit),
# with d the 3-sigma point of the budget where Q is highest: d_k = 3 a_k s_k^2 / s_Q, with
# a = 1/2, 1/2, -1 the sensitivities of ln Q to ln gm2, gm3, gm4 and s the budget's sigmas.
proc prove::qmm_shifts {sz} {
    set m [dict get $sz q_mismatch tt.code7]
    set sq [dict get $m sigma_q]
    set d {}
    foreach {k a} {2 0.5 3 0.5 4 -1.0} {
        set s [dict get $m sigma_gm_ota$k]
        dict set d $k [expr {3 * $a * $s * $s / $sq}]
    }
    return $d
}
# The netlist's copy with the tail k's gates moved down by volts k (a dict k -> V).
proc prove::qmm_netlist {text volts} {
    set out ""
    set in 0
    set done {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt mirror_p_bias } $line]} { set in 1 }
        if {$in && [regexp {^Xd([234])_\S+ \S+ IN } $line -> k]} {
            set line [regsub {^(X\S+ \S+) IN } $line "\\1 IN$k "]
            dict set done $k 1
        }
        if {$in && $line eq ".ends"} {
            dict for {k v} $volts { append out [format "Vmm%s IN IN%s %.6g\n" $k $k $v] }
            set in 0
        }
        append out $line\n
    }
    if {[dict size $done] != 3} { error "prove: the netlist's mirror_p_bias has no tails of OTA2 to OTA4 to move" }
    return $out
}
proc prove::fit {fam corner temp q} {
    variable root
    set f [open [file join $root design techfit.csv]]; set t [read $f]; close $f
    foreach l [split $t \n] {
        if {[string match "$fam,$corner,$temp,$q,*" $l]} { return [lindex [split $l ,] 4] }
    }
    error "prove: design/techfit.csv has no $fam $corner $temp $q"
}
# Two passes: the gate steps from the fit's n, then each scaled by what it moved in the ota
# bench, so that the copy's gm lands on the budget's point.
proc prove::part_qmm {} {
    variable root
    variable fails
    set sz [prove::sizes]
    set sh [prove::qmm_shifts $sz]
    set nomnet [file join $root cells biquad.spice]
    if {[catch {nodeset::ensure ota $nomnet tt 7} msg]} { incr fails; puts "PROVE qmm: $msg"; return }
    set nut [expr {[prove::fit pl tt 27 n] * 8.617333e-5 * 300.15}]
    set volts {}
    dict for {k d} $sh { dict set volts $k [expr {$nut * log(1 + $d)}] }
    set f [open [file join $root cells biquad.spice]]; set t [read $f]; close $f
    file mkdir [file join $root build prove]
    set nom [prove::runall [list [prove::job qmm-ota-nom ota tt [file join $root cells biquad.spice] -code 7]]]
    foreach pass {1 2} {
        set net [file join $root build prove biquad_qmm$pass.spice]
        set f [open $net w]; puts -nonewline $f [prove::qmm_netlist $t $volts]; close $f
        # the copy's own power-up at its first pass; the second pass moves only its sources' values
        if {$pass == 1} {
            if {[catch {nodeset::ensure ota $net tt 7} nsota] || [catch {nodeset::ensure filter $net tt 7} nsfilter]} {
                incr fails; puts "PROVE qmm: [expr {[info exists nsfilter] ? $nsfilter : $nsota}]"; return
            }
        }
        set jobs [list [prove::job qmm-ota$pass ota tt $net -code 7 -nodeset [dict get $nsota tt]]]
        if {$pass == 2} { lappend jobs [prove::job qmm-filter filter tt $net -code 7 -nodeset [dict get $nsfilter tt]] }
        set res [dict merge $nom [prove::runall $jobs]]
        set moved {}
        foreach k {2 3 4} {
            set g [prove::fig $res qmm-ota$pass gm${k}_ns]; set g0 [prove::fig $res qmm-ota-nom gm${k}_ns]
            if {$g eq "" || $g0 eq ""} return
            set a [expr {$g / $g0 - 1}]
            set d [dict get $sh $k]
            puts [format "QMM pass %d gm%d moved %+.2f%% (the budget's point %+.2f%%) by %.3f mV" $pass $k [expr {100 * $a}] [expr {100 * $d}] [expr {1e3 * [dict get $volts $k]}]]
            if {$a == 0 || $a * $d < 0} { incr fails; puts "PROVE qmm: tail $k did not move in its sense"; return }
            dict set volts $k [expr {[dict get $volts $k] * log(1 + $d) / log(1 + $a)}]
        }
    }
    set q [prove::fig $res qmm-filter lp_q]
    if {$q eq ""} return
    set v [expr {$q >= 0.6 && $q <= 0.8 ? "PASS" : "FAIL"}]
    if {$v ne "PASS"} { incr fails }
    puts [format "PROVE qmm     %-18s %4s %-16s %11.4g %11s %7s %5s %s (limit 0.6 to 0.8)" tt 7 lp_q $q - - - $v]
}

proc prove::main {argv} {
    variable jobs; variable fails
    set parts {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-jobs"} {
            set jobs [lindex $argv [incr i]]
            if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "prove: -jobs takes a count"; exit 1 }
        } else { lappend parts $a }
    }
    if {![llength $parts]} { puts stderr "usage: tclsh benches/prove.tcl PART... ?-jobs N?"; exit 1 }
    foreach p $parts {
        if {[info procs ::prove::part_$p] eq ""} { puts stderr "prove: no part '$p'"; exit 1 }
    }
    foreach p $parts { ::prove::part_$p }
    puts "prove: [expr {$fails ? "$fails failed" : "all within their bounds"}]"
    exit [expr {$fails ? 1 : 0}]
}

if {[info procs ::nodeset::ensure] eq ""} { source [file join $prove::root benches nodeset.tcl] }

foreach part {bias dac} {
    set f [file join $prove::root benches prove_$part.tcl]
    if {[file exists $f]} { source $f }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    prove::main $argv
}
