# The OTAs of the hand analysis: their composites by slice count, the series division that
# sets each gm, and each OTA's currents, gm, levels and output conductance at a corner, a
# bias line current and an input common mode.

proc size::series_count {g j} {
    variable ch
    return [expr {[dict get $ch base] / $g * $j}]
}
# Every composite of OTA k, by role. The NMOS diode is g columns of s_diode units and the
# stack one chain of base j / g units, all gates on the diode's drain, so M = base j / s_diode.
proc size::ota_devices {k} {
    variable ch
    set g [dict get $ch slices $k]
    set ni [dict get $ch ninf]
    set d [dict create]
    set w [dict get $ni w]; set l [dict get $ni l]
    dict set d ndiode [comp nstk $w $l $g [dict get $ni s_diode]]
    dict set d nstack [comp nstk $w $l 1 [series_count $g [dict get $ni j_stack]]]
    # PMOS output mirror 1:1, the same in every OTA; tail one column a slice
    dict set d pdiode [comp pl 0.3 10.0 1 [dict get $ch pout ser]]
    dict set d pout   [dict get $d pdiode]
    dict set d tail [comp pl 0.3 10.0 $g [dict get $ch tail ser]]
    set pin [dict get $ch [expr {$k eq "ota1" ? "pin1" : "pin"}]]
    set u [dict get [units_fit] [dict get $pin fam]]
    dict set d pair [comp [dict get $pin fam] [dict get $u w] [dict get $u l] [expr {$g * [dict get $pin par]}] 1]
    return $d
}
# devices drawn once a side (all but the PMOS output mirror)
proc size::ota_twice {name} { return [expr {$name in {pair ndiode nstack}}] }
proc size::division_ratio {} {
    variable ch
    set ni [dict get $ch ninf]
    return [expr {double([dict get $ch base]) * [dict get $ni j_stack] / [dict get $ni s_diode]}]
}
proc size::combiner_source {} {
    variable ch
    return [comp pl 0.3 10.0 [dict get $ch comb units] [dict get $ch tail ser]]
}
# OTA1's voltage combiners: the combiner source feeds an NMOS diode whose cascoded mirror
# (units : sink) sinks the common source of the cross-coupled common-source pair (comb_cs,
# gates on the opposite inputs); each side's follower (comb_follow, drain at vdd) carries its
# half less what a PMOS source of inject columns puts into its output. The follower is long,
# so its Vgs sits well under the short-unit chain's and the pair keeps its Vds. Its body is on
# VSS, so its source sees gm + gmb = I / UT: in weak inversion
# A_vc = (gmA + gmB) / (gmA + gmbA) = 1/nA + r/nB with r = I_B / I_A, 1.57 for r = 1; the
# injection makes r = (sink/2) / (sink/2 - inject).
proc size::comb_r {} {
    variable ch
    set h [expr {[dict get $ch comb sink] / 2.0}]
    return [expr {$h / ($h - [dict get $ch comb inject])}]
}
proc size::avc {mc tc} {
    return [expr {1.0 / [tf n nlong $mc $tc] + [comb_r] / [tf n nstk $mc $tc]}]
}
proc size::combiner_devices {} {
    variable ch
    set u [dict get $ch comb units]
    set k [dict get $ch comb sink]
    return [dict create \
        comb_follow [comp nlong 2.0 10.0 [dict get $ch comb follow_par] 1] \
        comb_cs [comp nstk 2.0 0.13 1 [dict get $ch comb cs_ser]] \
        comb_ndiode [ref_nd b $u] comb_ncasc [ref_nd c $u] \
        comb_sink [ref_nd b $k] comb_sink_casc [ref_nd c $k] \
        comb_inject [comp pl 0.3 10.0 [dict get $ch comb inject] [dict get $ch tail ser]]]
}

# Each combiner's follower carries its half of the sink less the injection, in columns of
# the combiner source: {follower current, output level} with the combiner source carrying
# i_comb and the inputs at vcm. The follower's body is on vss, so its source sits at
# vs_body, under vcm by more than its Vgs alone.
proc size::comb_level {mc tc vcm i_comb} {
    variable ch
    set cols [expr {[dict get $ch comb sink] / 2.0 - [dict get $ch comb inject]}]
    set i [expr {$i_comb * $cols / [dict get $ch comb units]}]
    return [list $i [vs_body [dict get [combiner_devices] comb_follow] $mc $tc $i $vcm]]
}
# The pair's common source with each side carrying id and its gates at vg. OTA1's pair sits
# in an n-well on vdd, so its source is found from vdd by vs_body; the others' wells are on
# their own source.
proc size::pair_source {k pair mc tc id vg} {
    variable ch
    if {$k ne "ota1"} { return [expr {$vg + [vg_sat $pair $mc $tc $id]}] }
    set vdd [dict get $ch vdd]
    return [expr {$vdd - [vs_body $pair $mc $tc $id [expr {$vdd - $vg}]]}]
}

# The four OTAs at corner cx with the line's diode carrying iline and the inputs at vcm (the
# corner's own when not given): a dict ota1..ota4 of each one's figures, i_comb (the
# combiner diode's branch, OTA1's largest), i_follow and v_comb (each combiner's follower
# current and output level, OTA1's pair gates) and i_otas, their whole VDD current.
proc size::ota_points {cx iline {vcm ""}} {
    variable ch; variable des
    set mc [dict get $cx mos]; set tc [dict get $cx temp]
    if {$vcm eq ""} { set vcm [dict get $cx vcm] }
    set vdd [dict get $ch vdd]
    set ut [ut $tc]
    set ld [line_diode]
    set M [division_ratio]
    set r [dict create]
    # OTA1's two combiner branches, from the line
    set ic1 [expr {$iline * [sq [combiner_source]] / [sq $ld]}]
    lassign [comb_level $mc $tc $vcm $ic1] ifol vcomb
    set itot 0.0
    foreach k {ota1 ota2 ota3 ota4} {
        set g [dict get $ch slices $k]
        set dv [ota_devices $k]
        set tail [dict get $dv tail]
        set pair [dict get $dv pair]
        set vg [expr {$k eq "ota1" ? $vcomb : $vcm}]
        # tail, its drain at the pair's common source
        set it_nom [expr {$iline * [sq $tail] / [sq $ld]}]
        set vcs [pair_source $k $pair $mc $tc [expr {$it_nom / 2}] $vg]
        lassign [mirror $ld $tail $mc $tc $iline [expr {$vdd - $vcs}] [gl_sum [dict get $des line_gate] [gl_scale [gl $tail] -1]]] itail - etail
        set id [expr {$itail / 2}]
        set vcs [pair_source $k $pair $mc $tc $id $vg]
        set vsgp [expr {$vcs - $vg}]
        set icp [ic $pair $mc $tc $id]
        set np [tf n [dict get $pair fam] $mc $tc]
        set gmp [expr {$id * [gmfac $icp] / ($np * $ut)}]
        # division: side b sinks the output, side a feeds the PMOS diode; the pair's drain
        # sits at the diode chain's Vgs
        set nd_ [dict get $dv ndiode]; set ns [dict get $dv nstack]
        lassign [mirror $nd_ $ns $mc $tc $id $vcm] iob vx enb
        set pd [dict get $dv pdiode]
        set vsgpc [vg_diode $pd $mc $tc $iob]
        lassign [mirror $nd_ $ns $mc $tc $id [expr {$vdd - $vsgpc}]] ias - ena
        lassign [mirror $pd [dict get $dv pout] $mc $tc $ias [expr {$vdd - $vcm}]] ioa - ep
        set avc [expr {$k eq "ota1" ? [avc $mc $tc] : 1.0}]
        # a pair with no current (a line eaten by gate current) has no gm, whatever its mirrors' errors
        set gm [expr {$gmp > 0 ? $avc * $gmp / 2 * ((1 + $ena) * (1 + $ep) + (1 + $enb)) / $M : 0.0}]
        # output conductance of sink and source, by +-10 mV at the output
        set dv_ 0.01
        set gsink [expr {([lindex [mirror $nd_ $ns $mc $tc $id [expr {$vcm + $dv_}]] 0] \
                          - [lindex [mirror $nd_ $ns $mc $tc $id [expr {$vcm - $dv_}]] 0]) / (2 * $dv_)}]
        set vo [expr {$vdd - $vcm}]
        set gsrc [expr {$ioa * ([irel pl $mc $tc [expr {$vo + $dv_}]] - [irel pl $mc $tc [expr {$vo - $dv_}]]) \
                        / (2 * $dv_ * [irel pl $mc $tc $vo])}]
        dict set r $k [dict create g $g i_tail $itail i_d $id ic_pair $icp vsg_pair $vsgp v_gate $vg v_cs $vcs \
            gm_pair $gmp gm $gm i_out_a $ioa i_out_b $iob i_stack_a $ias go [expr {$gsink + $gsrc}] \
            vgs_ndiode $vx ic_ndiode [ic $nd_ $mc $tc $id] vsg_pdiode $vsgpc v_x $vx \
            ic_pdiode [ic $pd $mc $tc $ias] \
            err.tail $etail err.stack_b $enb err.stack_a $ena err.pmirror $ep \
            i_off [expr {$ioa - $iob}] headroom_pair [expr {$vcs - $vx}] headroom_tail [expr {$vdd - $vcs}]]
        set itot [expr {$itot + $itail + $ias + $ioa}]
    }
    dict set r i_comb $ic1
    dict set r i_follow $ifol
    dict set r v_comb $vcomb
    dict set r i_otas [expr {$itot + $ic1 * (1.0 + [dict get $ch comb sink] / double([dict get $ch comb units]))}]
    return $r
}

# The division stack's bench (cell stack_n, OTA2's side b): the ratio I_out / I_in with the
# output at vcm, at codes 0 and 15 of three corners, and at ff 70 C the stack's Vgs = 0
# current with its drain at vcm. Keys name the MOS corner and temperature.
proc size::stack_bench {res} {
    variable ch
    set dv [ota_devices ota2]
    set d [dict get $dv ndiode]; set o [dict get $dv nstack]
    set t ""
    foreach {key cn} [bench_corners] {
        set cx [corner $cn]
        set mc [dict get $cx mos]; set tc [dict get $cx temp]
        set vout [dict get $cx vcm]
        foreach code {0 15} {
            set iin [dict get [pt $res $cn $code] ota2 i_d]
            lassign [mirror $d $o $mc $tc $iin $vout] iout
            append t "    $key.code$code {corner $mc temp $tc iin [fmt $iin] vout $vout ratio [fmt [expr {$iout / $iin}]]}\n"
        }
    }
    set cn [dict get [bench_corners] ff70]
    set vout [dict get [corner $cn] vcm]
    set i0 [expr {[isat $o ff 70 0.0] * [irel nstk ff 70 $vout]}]
    append t "    leak_ff70 {corner ff temp 70 vout $vout i0 [fmt $i0] iout_code0 [fmt [dict get [pt $res $cn 0] ota2 i_out_b]]}\n"
    return $t
}
