#!/usr/bin/env tclsh
# The hand analysis of the biquad: sizes the block from its target fc, prints its tables and
# budgets at every corner of the specification, and writes design/sizes.tcl.

set size_dir [file dirname [file normalize [info script]]]
foreach part {device ota bias filter noise budgets area} { source [file join $size_dir $part.tcl] }

namespace eval size {
    variable limits_file [file join [file dirname $::size_dir] signoff biquad.limits.toml]
}

# corners

# The [[corner]] tables of the specification: a dict name -> {mos temp res cap vcm}.
# Errors start "corners:".
proc size::read_corners {file} {
    if {![file readable $file]} { error "corners: no file $file" }
    set f [open $file]; set text [read $f]; close $f
    set d [dict create]
    set cur ""
    set n 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$cur ne ""} {
                foreach k {name process temp} {
                    if {![dict exists $cur $k]} { error "corners: $file: a corner without $k (before line $n)" }
                }
                if {![dict exists $cur vcm]} { error "corners: $file: corner [dict get $cur name] has no vcm in its params" }
                set name [dict get $cur name]
                if {[dict exists $d $name]} { error "corners: $file: corner $name is given twice" }
                dict set d $name [dict create mos [dict get $cur process] temp [dict get $cur temp] \
                    res [dict get $cur res] cap [dict get $cur cap] vcm [dict get $cur vcm]]
            }
            set cur [expr {$line eq "\[\[corner\]\]" ? [dict create res typ cap typ] : ""}]
            continue
        }
        if {$cur eq ""} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key val]} { error "corners: $file line $n: not key = value: $line" }
        switch -- $key {
            name - process - res - cap {
                if {![regexp {^"([A-Za-z0-9_]+)"$} $val -> v]} { error "corners: $file line $n: $key is not a quoted word: $line" }
                if {$key eq "process" && $v ni {tt ss ff}} { error "corners: $file line $n: process $v is not tt, ss or ff" }
                if {$key in {res cap} && $v ni {typ wcs bcs}} { error "corners: $file line $n: $key $v is not typ, wcs or bcs" }
                dict set cur $key $v
            }
            temp {
                if {![string is double -strict $val]} { error "corners: $file line $n: temp is not a number: $line" }
                dict set cur temp $val
            }
            params {
                if {![regexp {\mvcm\s*=\s*([-+0-9.eE]+)} $val -> v] || ![string is double -strict $v]} {
                    error "corners: $file line $n: params without a number vcm: $line"
                }
                dict set cur vcm $v
            }
        }
    }
    if {![dict size $d]} { error "corners: $file holds no corner" }
    return $d
}
proc size::corners {} {
    variable corner_table
    variable limits_file
    if {![info exists corner_table]} { set corner_table [read_corners $limits_file] }
    return $corner_table
}
proc size::corner {cn} {
    set c [corners]
    if {![dict exists $c $cn]} { error "size: no corner $cn" }
    return [dict get $c $cn]
}
# the corners' names, or those of one MOS corner and temperature
proc size::corner_names {{mos ""} {temp ""}} {
    if {$mos eq ""} { return [dict keys [corners]] }
    set l {}
    dict for {n c} [corners] {
        if {[dict get $c mos] eq $mos && [dict get $c temp] == $temp} { lappend l $n }
    }
    return $l
}
# The stack bench's and the comparisons' corners: tt, and the fast corner at 70 C and the
# slow one at 0 C with the RC corner that draws the most current there.
proc size::bench_corners {} { return {tt tt ff70 ff_fastrc_70c ss0 ss_slowrc_0c} }

# the design

proc size::choices {} {
    return {
        fc_hz 20.0
        vdd 1.2
        vcm_range {0.5 0.6}
        code_centre 7
        n0 4
        bits 4
        slices {ota1 6 ota2 5 ota3 5 ota4 7}
        gain_slices {5 6}
        noise_target {stretch 50.0 binding 90.0}
        base 210
        ninf {w 2.0 l 0.13 s_diode 42 j_stack 6}
        pout {ser 4}
        tail {ser 4}
        line_mult 1
        pin  {fam pm par 4}
        pin1 {fam pmir par 1}
        comb {units 6 sink 10 inject 2 follow_par 2 cs_ser 21}
        ref  {k 8 i_ref 20e-9 w 4.0 l 1.0 nd_ser 8 nd_casc 2}
        dac  {inv_n_ser 4}
        res  {w 0.5 pitch 1.0 head 2.0 segments 80}
        startup {pdiodes 6 pser 1 kick_ser 20}
        cp {units 2 vout_min 0.4 vout_max 0.8}
        cap  {side 20.0 gap 2.0 units_drawn 40}
        varactor {w 1.0 l 20.0}
        gate_margin 1.2
        sim {us_per_device_point 14.2 corners 11 cores 2 limit_min 30}
        thd {settle_s 0.25 points 4096 fs_hz 5000 step_s 0.3e-3}
    }
}

# the thd bench's transient points at its step limit
proc size::thd_points {} {
    variable ch
    set t [dict get $ch thd]
    return [expr {int(ceil(([dict get $t settle_s] + [dict get $t points] / double([dict get $t fs_hz])) / [dict get $t step_s] - 1e-9))}]
}

# one cap_cmim unit at the typical corner, F
proc size::cap_unit_f {} {
    variable ch
    set s [dict get $ch cap side]
    return [expr {[tf carea cmim typ any] * $s * $s + [tf cjsw cmim any any] * 4 * $s}]
}

# Sizes the bias for nu cap units an integrator: the reference's columns (one a DAC unit)
# and the resistor's squares, tuned in 8 steps to put fc at fc_hz at tt, centre code.
proc size::size_for {nu} {
    variable ch; variable des; variable pi
    set des [dict create cap_units $nu c_f [expr {$nu * [cap_unit_f]}] c_par 0.0]
    set rf [dict get $ch ref]
    # the tail column's current for gm3 at tt, centre code, weak inversion
    set q0 [expr {5.0 / 7.0}]
    set f0 [expr {[dict get $ch fc_hz] / [fc_over_f0 $q0]}]
    set gm3 [expr {2 * $pi * $f0 * [dict get $des c_f]}]
    set nut [expr {[tf n pm tt 27] * [ut 27]}]
    set it [expr {2 * [division_ratio] * $gm3 / [dict get $ch slices ota3] * $nut}]
    set iu [expr {$it * [dict get $ch line_mult]}]
    dict set des ref_par [expr {max(1, int(round([dict get $rf i_ref] / $iu)))}]
    dict set des dac_switch [comp nstk 2.0 0.13 1 1]
    dict set des su_pdiode [comp pl 0.3 10.0 1 [dict get $ch startup pser]]
    dict set des su_kick [comp nstk 2.0 0.13 1 [dict get $ch startup kick_ser]]
    set la {0 0}
    foreach k {ota1 ota2 ota3 ota4} { set la [gl_sum $la [gl [dict get [ota_devices $k] tail]]] }
    set la [gl_sum $la [gl_scale [gl [combiner_source]] 2]]
    dict set des line_gate $la
    # R from n UT ln K / I_ref, then tuned on fc
    set iref [expr {$iu * [dict get $des ref_par]}]
    set r [expr {$nut * log([dict get $rf k]) / $iref}]
    # fc goes as 1/R, heads included; a square at least
    lassign [res_parts typ] sq heads
    dict set des res_sq [expr {max(1.0, ($r - $heads) / $sq)}]
    for {set i 0} {$i < 8} {incr i} {
        set p [eval_point tt [dict get $ch code_centre]]
        set r [expr {[res_ohm typ] * [dict get $p fc] / [dict get $ch fc_hz]}]
        dict set des res_sq [expr {max(1.0, ($r - $heads) / $sq)}]
    }
    return $des
}

# The smallest array (a count of units an integrator that is a multiple of 4) whose worst
# noise meets target: bisection on the count, since noise falls as C grows. {units} or {}
# when even the largest misses. With 4k units a group, the A B B A columns always fill a
# shape of 8 columns; a count such as 38 (76 units) fits only 4 columns of 19 rows.
proc size::units_for_noise {target {lo 8} {hi 600}} {
    size_for $hi
    if {[lindex [noise_worst] 0] > $target} { return {} }
    while {$hi - $lo > 4} {
        set m [expr {(($lo + $hi) / 2) & ~3}]
        if {$m <= $lo} { set m [expr {$lo + 4}] }
        size_for $m
        if {[lindex [noise_worst] 0] <= $target} { set hi $m } else { set lo $m }
    }
    return $hi
}
# One gain option, OTA1's slice count g1 with nu units: {gain c_f noise corner thd_db area}
proc size::option {g1 nu} {
    variable ch; variable des
    dict set ch slices ota1 $g1
    size_for $nu
    lassign [noise_worst] nz wc
    set thd [thd_db [eval_point tt [dict get $ch code_centre]] 5e-3 8.544921875]
    return [list [expr {[avc tt 27] * $g1 / double([dict get $ch slices ota3])}] \
        [dict get $des c_f] $nz $wc $thd [dict get [area_parts] total]]
}

# Sizes the block and sweeps every corner. C and the gain are chosen together: for each
# gain option (OTA1's slices) the smallest array that holds the noise stretch within the
# area row, else the binding noise row with a tenth in hand; then the option of least area.
proc size::analyse {{units 0} {g1 ""}} {
    variable ch; variable des
    set ch [choices]
    if {$g1 ne ""} { dict set ch slices ota1 $g1 }
    if {$units > 0} {
        size_for $units
        set res [dict create search [list given $units] choices $ch options {}]
    } else {
        set search {}
        set options {}
        foreach g1 [dict get $ch gain_slices] {
            dict set ch slices ota1 $g1
            set pick {}
            foreach target [list [dict get $ch noise_target stretch] [dict get $ch noise_target binding]] {
                set nu [units_for_noise $target]
                if {$nu eq ""} { lappend search [list $g1 $target none]; continue }
                set o [option $g1 $nu]
                lappend search [list $g1 $target $nu]
                set pick [list $g1 $nu $o]
                if {$target == [dict get $ch noise_target binding] || [lindex $o 5] <= 120000} break
            }
            if {[llength $pick]} { lappend options $pick }
        }
        if {![llength $options]} { error "size: no gain option holds the noise row at any array size" }
        set best [lindex $options 0]
        foreach o $options { if {[lindex $o 2 5] < [lindex $best 2 5]} { set best $o } }
        lassign $best g1 nu
        # C is not cut under the drawn array (cap_int): a smaller array that holds the noise
        # target would redraw the array, the reference and its resistor for less margin on a
        # noise row that no bench measures yet
        set nu [expr {max($nu, [dict get $ch cap units_drawn])}]
        dict set ch slices ota1 $g1
        size_for $nu
        set res [dict create search $search choices $ch options $options]
    }
    set sw {}
    foreach cn [corner_names] { dict set sw $cn [sweep $cn] }
    dict set res des $des
    dict set res sweep $sw
    return $res
}

proc size::pt {res cn code} { return [lindex [dict get $res sweep $cn] $code] }

# Gain against C: every gain option at 2/3, 1 and 2 times the chosen array, each sized anew.
proc size::gain_table {units_list} {
    variable ch; variable des
    set keep_ch $ch; set keep_des $des
    set rows {}
    foreach g1 [dict get $ch gain_slices] {
        foreach nu $units_list { lappend rows [option $g1 $nu] }
    }
    set ch $keep_ch; set des $keep_des
    return $rows
}

proc size::fmt {v} {
    if {![string is double -strict $v]} { return $v }
    if {$v == 0} { return 0 }
    return [format %.4g $v]
}
proc size::si {v unit} {
    set a [expr {abs($v)}]
    foreach {m p} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
        if {$a < $m * 1000 || $p eq ""} { return "[format %.3g [expr {$v / $m}]] $p$unit" }
    }
}

# every sized composite by block and role
proc size::device_table {} {
    variable ch; variable des
    set d {}
    foreach k {ota1 ota2 ota3 ota4} {
        dict for {n c} [ota_devices $k] { dict set d $k $n $c }
    }
    set rf [dict get $ch ref]
    dict set d bias ref_p1 [comp ppair [dict get $rf w] [dict get $rf l] 1 1]
    dict set d bias ref_pk [comp ppair [dict get $rf w] [dict get $rf l] [dict get $rf k] 1]
    dict set d bias ref_ndiode [ref_nd b]
    dict set d bias ref_ncasc_in [ref_nd c]
    dict set d bias ref_nmirror [ref_nd b]
    dict set d bias ref_ncasc_out [ref_nd c]
    dict set d bias line_diode [line_diode]
    dict set d bias combiner_source [combiner_source]
    dict set d bias startup_mirror [ref_nd b 1]
    dict set d bias startup_casc [ref_nd c 1]
    dict set d bias startup_pdiode [dict get $des su_pdiode]
    dict set d bias startup_kick [dict get $des su_kick]
    dict set d dac unit [ref_nd b 1]
    dict set d dac unit_casc [ref_nd c 1]
    dict set d dac switch [dict get $des dac_switch]
    dict for {n c} [dac_inverter] { dict set d dac $n $c }
    dict for {n c} [combiner_devices] { dict set d ota1 $n $c }
    dict for {n c} [cp_devices] { dict set d chargepump $n $c }
    return $d
}
proc size::sizes_text {res budgets status} {
    variable ch; variable des
    set o "# generated by design/size.tcl from design/techfit.csv (make sizes); do not edit\n"
    append o "# Lengths in um, currents in A, capacitance in F, resistance in ohm.\n"
    append o "set sizes {\n"
    set area [dict get $res area]
    set gl [dict get $res gate]
    append o "  design {\n"
    append o "    fc_hz [fmt [dict get $ch fc_hz]]\n    code_centre [dict get $ch code_centre]\n    n0 [dict get $ch n0]\n    bits [dict get $ch bits]\n"
    append o "    slices {[dict get $ch slices]}\n    q_units {5 7}\n    avc [fmt [avc tt 27]]\n"
    append o "    gain_ratio [fmt [expr {[avc tt 27] * [dict get $ch slices ota1] / double([dict get $ch slices ota3])}]]\n"
    append o "    division_ratio [fmt [division_ratio]]\n"
    append o "    c_integrator_f [fmt [dict get $des c_f]]\n"
    append o "    cap_unit {side [dict get $ch cap side] gap [dict get $ch cap gap] units_per_integrator [dict get $des cap_units] rows [dict get $area cap_rows] cols [dict get $area cap_cols] dummy_ring 1}\n"
    append o "    vctrl_range {lo_from_vcm -[fmt [dict get $res vctrl_dv]] hi_from_vcm [fmt [dict get $res vctrl_dv]]}\n"
    append o "    startup_pdiodes [dict get $ch startup pdiodes]\n"
    append o "    largest_load {lp_f [fmt [dict get $res load_lp]] bp_f [fmt [dict get $res load_bp]] lp_dc_a [fmt [dict get $res load_lp_dc]]}\n"
    append o "  }\n"
    append o "  devices {\n"
    dict for {blk devs} [device_table] {
        append o "    $blk {\n"
        dict for {n c} $devs {
            append o "      $n {type [ftype [dict get $c fam]] fit [dict get $c fam] w [fmt [dict get $c w]] l [fmt [dict get $c l]] par [dict get $c par] ser [dict get $c ser]}\n"
        }
        append o "    }\n"
    }
    append o "  }\n"
    set rw [dict get $ch res w]
    set sqn [dict get $des res_sq]
    append o "  resistor {squares [format %.0f $sqn] w $rw segments [dict get $ch res segments] l_total [fmt [expr {$sqn * $rw}]] r_tt_ohm [fmt [res_ohm typ]] area_um2 [fmt [dict get $area resistor]] k [dict get $ch ref k]}\n"
    append o "  varactor {w [dict get $ch varactor w] l [dict get $ch varactor l]}\n"
    append o "  stack_bench {\n[stack_bench $res]  }\n"
    append o "  reference {\n"
    foreach cn [corner_names] {
        set cx [corner $cn]
        set tc [dict get $cx temp]
        set rx [expr {[res_ohm [dict get $cx res]] * (1 + [tf tc1 rppd any any] * ($tc - 27))}]
        set n [tf n ppair [dict get $cx mos] $tc]
        append o "    $cn {r_ohm [fmt $rx] n [fmt $n] ut_v [fmt [ut $tc]] i_nutlnk_a [fmt [expr {$n * [ut $tc] * log([dict get $ch ref k]) / $rx}]] i_ref_a [fmt [dict get [pt $res $cn 7] i_ref]]}\n"
    }
    append o "  }\n"
    set p [pt $res tt [dict get $ch code_centre]]
    lassign [sigma_q $p] sq so
    append o "  q_mismatch {tt.code[dict get $ch code_centre] {sigma_q [fmt $sq]"
    foreach k {ota1 ota2 ota3 ota4} { append o " sigma_gm_$k [fmt [dict get $so $k]]" }
    append o "}}\n"
    set cpo ""
    foreach cn [corner_names] { append cpo " $cn [fmt [lindex [cp_point $res $cn] 0]]" }
    append o "  chargepump {units [dict get $ch cp units] i_cp_a {[string trim $cpo]}}\n"
    append o "  predicted {\n"
    foreach cn [corner_names] {
        foreach c {0 7 15} {
            set p [pt $res $cn $c]
            append o "    $cn.code$c {fc_hz [fmt [dict get $p fc]] q [fmt [dict get $p q]] gain_db [fmt [expr {20 * log10([dict get $p gain])}]]"
            append o " i_vdd [fmt [dict get $p i_vdd]] i_ref [fmt [dict get $p i_ref]] i_u [fmt [dict get $p i_u]]"
            foreach k {ota1 ota2 ota3 ota4} { append o " gm_$k [fmt [dict get $p $k gm]]" }
            append o "}\n"
        }
    }
    append o "    noise_uvrms [fmt [lindex [dict get $res noise_worst] 0]]\n    noise_corner [lindex [dict get $res noise_worst] 1]\n"
    append o "    noise_corners {\n"
    foreach row [dict get $res noise_table] {
        lassign $row cn code fc nz fcl nzl
        append o "      $cn {code $code fc_hz [fmt $fc] uvrms [fmt $nz] fc_low_hz [fmt $fcl] uvrms_low [fmt $nzl]}\n"
    }
    append o "    }\n"
    append o "    noise_tt_uvrms [fmt [dict get $res noise_tt]]\n"
    append o "    noise_flicker_uvrms [fmt [dict get $res noise_flicker]]\n"
    if {[llength [dict get $res noise_best_in_area]]} {
        lassign [dict get $res noise_best_in_area] bu bn ba
        append o "    noise_best_in_area {units $bu uvrms [fmt $bn] area_um2 [fmt $ba]}\n"
    }
    append o "    thd_db [fmt [dict get $res thd_db]]\n    area_um2 [fmt [dict get $area total]]\n"
    append o "    trim_span_tt [fmt [expr {[dict get [pt $res tt 15] fc] / [dict get [pt $res tt 0] fc]}]]\n"
    append o "  }\n"
    append o "  budgets {\n"
    foreach b $budgets {
        lassign $b n v sense lim unit where
        append o "    $n {value [fmt $v] [expr {$sense eq "max" ? "max" : "min"}] [fmt $lim] unit $unit at {$where} status [dict get $status $n]}\n"
    }
    append o "  }\n"
    append o "  pred {\n"
    dict for {n e} [dict get $res pred] { append o "    $n {$e}\n" }
    append o "  }\n}\n"
    return $o
}

proc size::report {res budgets status} {
    variable ch; variable des
    puts "== goanna-tiles hand analysis (design/size.tcl), fit from [dict get $res techfit]"
    puts "corners: [join [corner_names] {, }]"
    if {[llength [dict get $res options]]} {
        puts "the choice of C and gain: for each gain, the least array that holds the noise target at the worst corner"
        puts [format "  %5s %5s %8s %11s %-18s %8s %9s" gain units C_pF noise_uVrms corner THD_dB area_um2]
        foreach o [dict get $res options] {
            lassign $o g1 nu row
            lassign $row g c nz wc thd a
            puts [format "  %5.2f %5d %8.2f %11.1f %-18s %8.1f %9.0f" $g $nu [expr {$c * 1e12}] $nz $wc $thd $a]
        }
        puts "  (target [dict get $ch noise_target binding] uVrms, a tenth under the noise row; the least area chosen)"
    }
    puts [format "C search: %s" [dict get $res search]]
    puts [format "C = %s per integrator (%d units of %g x %g um), M = %g, gain ratio %g, Q units 5:7" \
        [si [dict get $des c_f] F] [dict get $des cap_units] [dict get $ch cap side] [dict get $ch cap side] \
        [division_ratio] [expr {[avc tt 27] * [dict get $ch slices ota1] / double([dict get $ch slices ota3])}]]
    puts [format "rppd: %.0f squares (%s at tt with the kit's wider W and the heads), W %g um, %.0f um long; reference K = %d" [dict get $des res_sq] \
        [si [res_ohm typ] ohm] [dict get $ch res w] \
        [expr {[dict get $des res_sq] * [dict get $ch res w]}] [dict get $ch ref k]]
    puts ""
    puts "devices (tt 27 C, code [dict get $ch code_centre]):"
    puts [format "  %-6s %-16s %-2s %-5s %-5s %4s %4s %6s %9s %10s %8s %10s" block device t W L par ser units area_um2 I_D IC gm]
    set p [pt $res tt [dict get $ch code_centre]]
    dict for {blk devs} [device_table] {
        dict for {n c} $devs {
            set id ""; set icv ""; set gmv ""
            if {[dict exists $p $blk]} {
                set o [dict get $p $blk]
                switch -- $n {
                    pair { set id [dict get $o i_d] }
                    tail { set id [dict get $o i_tail] }
                    ndiode { set id [dict get $o i_d] }
                    nstack { set id [dict get $o i_out_b] }
                    pdiode { set id [dict get $o i_stack_a] }
                    pout { set id [dict get $o i_out_a] }
                }
            } else {
                switch -- $n {
                    ref_p1 - ref_pk - ref_ndiode - ref_nmirror - ref_ncasc_in - ref_ncasc_out { set id [dict get $p i_ref] }
                    line_diode { set id [dict get $p i_line] }
                    combiner_source { set id [dict get $p i_comb] }
                    unit - unit_casc { set id [dict get $p i_u] }
                    startup_mirror - startup_casc - startup_pdiode { set id [dict get $p i_startup] }
                }
            }
            if {$id ne ""} {
                set fam [dict get $c fam]
                set icv [format %.3g [ic $c tt 27 $id]]
                set gmv [si [expr {$id * [gmfac $icv] / ([tf n $fam tt 27] * [ut 27])}] S]
                set id [si $id A]
            }
            puts [format "  %-6s %-16s %-2s %-5g %-5g %4d %4d %6d %9.1f %10s %8s %10s" $blk $n [ftype [dict get $c fam]] \
                [dict get $c w] [dict get $c l] [dict get $c par] [dict get $c ser] [units $c] [area $c] $id $icv $gmv]
        }
    }
    puts ""
    puts "predicted, by corner and code:"
    puts [format "  %-17s %4s %8s %6s %7s %9s %9s %9s %9s %9s %9s %9s" corner code fc_Hz Q gain_dB I_vdd I_ref gm1 gm2 gm3 gm4 sigma_Q]
    foreach cn [corner_names] {
        foreach c {0 7 15} {
            set p [pt $res $cn $c]
            puts [format "  %-17s %4d %8.3f %6.3f %7.2f %9s %9s %9s %9s %9s %9s %8.2f%%" $cn $c [dict get $p fc] [dict get $p q] \
                [expr {20 * log10([dict get $p gain])}] [si [dict get $p i_vdd] A] [si [dict get $p i_ref] A] \
                [si [dict get $p ota1 gm] S] [si [dict get $p ota2 gm] S] [si [dict get $p ota3 gm] S] [si [dict get $p ota4 gm] S] \
                [expr {100 * [lindex [sigma_q $p] 0]}]]
        }
        set f0 [dict get [pt $res $cn 0] fc]; set f15 [dict get [pt $res $cn 15] fc]
        puts [format "  %-17s span fc(15)/fc(0) = %.3f, calibrated code %d" $cn [expr {$f15 / $f0}] [cal_code [dict get $res sweep $cn]]]
    }
    if {[llength [dict get $res gain_table]]} {
        puts "gain against C (each point sized anew, noise at the worst corner's lowest calibrated fc):"
        puts [format "  %5s %8s %11s %-18s %8s %9s" gain C_pF noise_uVrms corner THD_dB area_um2]
        foreach row [dict get $res gain_table] {
            lassign $row g c nz wc thd a
            puts [format "  %5.2f %8.2f %11.1f %-18s %8.1f %9.0f" $g [expr {$c * 1e12}] $nz $wc $thd $a]
        }
    }
    puts "noise at every corner, at the calibrated code and at the lowest fc the calibration rule can leave:"
    puts [format "  %-17s %4s %8s %11s %9s %11s" corner code fc_Hz uVrms fc_low_Hz uVrms_low]
    foreach row [dict get $res noise_table] {
        puts [format "  %-17s %4d %8.3f %11.1f %9.3f %11.1f" {*}$row]
    }
    puts [format "noise: %.1f uVrms at %s (tt %.1f uVrms at its code; flicker alone %.1f uVrms); THD at 5 mV: %.1f dB (tt)" {*}[dict get $res noise_worst] \
        [dict get $res noise_tt] [dict get $res noise_flicker] [dict get $res thd_db]]
    if {[llength [dict get $res noise_best_in_area]]} {
        lassign [dict get $res noise_best_in_area] bu bn ba
        puts [format "  the least noise within the area row: %.1f uVrms with %d cap units an integrator (%.0f um2)" $bn $bu $ba]
    } else {
        puts "  the least noise within the area row: none, the design as chosen is over it already"
    }
    set cpl {}
    foreach cn [corner_names] {
        lassign [cp_point $res $cn] icp leak
        lappend cpl "$cn [si $icp A] (steering error [si $leak A])"
    }
    puts "charge pump: I_cp = [dict get $ch cp units] I_u: [join $cpl {, }]"
    set g [dict get $res gate]
    puts [format "vctrl range: vcm +- %g V; at %s code 0: bp %s (pairs %s, varactor %s), lp %s; 10%% of the smallest OTA current %s; lp offset %.2f mV" \
        [dict get $res vctrl_dv] [dict get $res gate_corner] [si [dict get $g bp] A] [si [dict get $g bp.pair] A] [si [dict get $g bp.varactor] A] [si [dict get $g lp] A] \
        [si [expr {0.1 * [dict get $g i_ota_min]}] A] [expr {1e3 * [dict get $g offset_lp]}]]
    set g3 [dict get $res gate_at_0.3]
    puts [format "  at vctrl = vcm +- 0.3 V (%s code 0): bp %s, lp %s, lp offset %.1f mV (the case's (1 + gm4/gm2) I / gm3: %.1f mV)" \
        [dict get $res gate_corner] [si [dict get $g3 bp] A] [si [dict get $g3 lp] A] [expr {1e3 * [dict get $g3 offset_lp]}] [expr {1e3 * [dict get $g3 offset_lp_case3]}]]
    puts [format "largest load: %s on lp, %s on bp (Q inside 0.6 to 0.8 with 3 sigma); DC load current on lp %s" \
        [si [dict get $res load_lp] F] [si [dict get $res load_bp] F] [si [dict get $res load_lp_dc] A]]
    set a [dict get $res area]
    puts [format "area: %.0f um2 (cap array %.0f in %dx%d plus ring, devices %.0f for %d units, resistor %.0f, varactors %.0f; times 1.15)" \
        [dict get $a total] [dict get $a cap_array] [dict get $a cap_rows] [dict get $a cap_cols] [dict get $a devices] \
        [dict get $a device_units] [dict get $a resistor] [dict get $a varactor]]
    set kl {}
    dict for {k v} [dict get $a by_kind] { lappend kl [format "%s %.0f (%.1f times the gate)" $k $v [dict get $a factors $k]] }
    puts [format "  devices: %.0f um2 drawn (design/drawn.csv), %.0f estimated: %s" [dict get $a drawn] [dict get $a estimated] [join $kl {, }]]
    puts ""
    puts "budgets (every corner):"
    foreach b $budgets {
        lassign $b n v sense lim unit where
        puts [format "  %-7s %-22s %12s %s %-10s %-6s at %s" [dict get $status $n] $n [fmt $v] [expr {$sense eq "max" ? "<=" : ">="}] [fmt $lim] $unit $where]
    }
}

proc size::main {argv} {
    set tfile design/techfit.csv
    set out design/sizes.tcl
    set pending signoff/pending
    set units 0
    set usage "usage: tclsh design/size.tcl ?-techfit FILE? ?-limits FILE? ?-o FILE? ?-pending FILE? ?-units N?"
    if {[llength $argv] % 2} { puts stderr $usage; exit 2 }
    foreach {k v} $argv {
        switch -- $k {
            -techfit { set tfile $v }
            -o { set out $v }
            -pending { set pending $v }
            -limits { variable limits_file $v }
            -units {
                if {![string is integer -strict $v] || $v < 2 || $v % 2} { puts stderr "size: -units takes an even count of cap units, not $v"; exit 2 }
                set units $v
            }
            default { puts stderr $usage; exit 2 }
        }
    }
    if {[catch {load_tech [read_techfit $tfile]; corners} err]} { puts stderr "size: $err"; exit 1 }
    set res [analyse $units]
    dict set res techfit $tfile
    variable ch; variable des
    # the vctrl range: the widest of 0.30 to 0.05 V whose gate current, taken at the top of the
    # fit's tolerance, holds the 10% share at both ends at every corner, code 0 (the extracted
    # varactor passed 8% more than the fit at ff 70 C)
    set dvc 0.0
    set gmarg [dict get $ch gate_margin]
    foreach d {0.30 0.25 0.20 0.15 0.10 0.05} {
        set ok 1
        foreach cn [corner_names] {
            set gc [gate_currents [pt $res $cn 0] $d]
            foreach node {bp lp} { if {$gmarg * [dict get $gc $node] > 0.1 * [dict get $gc i_ota_min]} { set ok 0 } }
        }
        if {$ok} { set dvc $d; break }
    }
    if {$dvc == 0.0} { set dvc 0.05 }
    dict set res vctrl_dv $dvc
    set l {}
    foreach cn [corner_names] {
        set gc [gate_currents [pt $res $cn 0] $dvc]
        lappend l [list [expr {max([dict get $gc bp], [dict get $gc lp]) / [dict get $gc i_ota_min]}] $cn]
    }
    set gcn [lindex [worst max $l] 1]
    dict set res gate_corner $gcn
    dict set res gate [gate_currents [pt $res $gcn 0] $dvc]
    dict set res gate_at_0.3 [gate_currents [pt $res $gcn 0] 0.3]
    set nt [noise_corners]
    dict set res noise_table $nt
    dict set res noise_worst [noise_worst $nt]
    foreach row $nt { if {[lindex $row 0] eq "tt"} { dict set res noise_tt [lindex $row 3] } }
    dict set res thd_db [thd_db [pt $res tt [dict get $ch code_centre]] 5e-3 8.544921875]
    # the flicker part at the worst point, which no C lowers, and the least noise within the
    # area row, with arrays of 4 units more each
    set wc [lindex [dict get $res noise_worst] 1]
    set wp [lindex [calibrated $wc] 1]
    set fl {}
    dict for {k v} [noise_parts $wp] { dict set fl $k [list 0.0 [lindex $v 1]] }
    dict set res noise_flicker [noise_integral $wp $fl]
    dict set res noise_best_in_area {}
    if {$units == 0 && [dict get [area_parts] total] <= 120000} {
        set keep_des $des
        set best [list [dict get $des cap_units] [lindex [dict get $res noise_worst] 0] [dict get [area_parts] total]]
        for {set nu [expr {[dict get $des cap_units] + 4}]} {$nu <= 400} {incr nu 4} {
            size_for $nu
            set a [dict get [area_parts] total]
            if {$a > 120000} break
            set best [list $nu [lindex [noise_worst] 0] $a]
        }
        set des $keep_des
        dict set res noise_best_in_area $best
    }
    set nu [dict get $des cap_units]
    dict set res gain_table {}
    if {$units == 0} {
        dict set res gain_table [gain_table [list [expr {$nu * 2 / 3 / 2 * 2}] $nu [expr {$nu * 2}]]]
    }
    # the largest loads, at codes 0, 7 and 15 of every corner
    set pts {}
    set s3 0.0
    foreach cn [corner_names] {
        foreach c {0 7 15} {
            set p [pt $res $cn $c]
            lappend pts $p
            set s3 [expr {max($s3, 3 * [lindex [sigma_q $p] 0])}]
        }
    }
    dict set res load_lp [max_load $pts lp $s3]
    dict set res load_bp [max_load $pts bp $s3]
    set g [dict get $res gate]
    dict set res load_lp_dc [expr {max(0.0, 0.1 * [dict get $g i_ota_min] - [dict get $g lp])}]
    dict set res area [area_parts]
    dict set res pred [preds $res]
    set budgets [budgets $res]
    set listed [pending_budgets $pending]
    set status {}
    set fails {}
    foreach b $budgets {
        set n [lindex $b 0]
        set ok [budget_ok $b]
        if {$ok && $n in $listed} {
            dict set status $n "HOLDS"
            lappend fails "$n holds but signoff/pending lists brief:sizes:$n: remove the row"
        } elseif {$ok} {
            dict set status $n PASS
        } elseif {$n in $listed} {
            dict set status $n PENDING
        } else {
            dict set status $n FAIL
            lassign $b - v sense lim unit where
            lappend fails "budget $n: [fmt $v] $unit at $where, against [expr {$sense eq "max" ? "at most" : "at least"}] [fmt $lim]"
        }
    }
    report $res $budgets $status
    if {[llength $fails]} {
        foreach f $fails { puts "size: $f" }
        puts "size: FAIL ([llength $fails]); design/sizes.tcl not written"
        exit 1
    }
    set f [open $out.tmp w]
    puts -nonewline $f [sizes_text $res $budgets $status]
    close $f
    file rename -force $out.tmp $out
    puts "size: wrote $out"
}

if {[info exists argv0] && [file tail $argv0] eq "size.tcl" && [file normalize $argv0] eq [file normalize [info script]]} {
    size::main $argv
}
