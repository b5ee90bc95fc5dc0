# The bias of the hand analysis: the rppd constant-gm reference with its start-up, the
# 4-bit DAC that scales the reference's unit onto the PMOS bias line, the trim's
# calibration rule, and the charge pump that takes its current from the same reference.

# the line's diode: line_mult columns for every unit of the centre code
proc size::line_diode {} {
    variable ch
    set t [dict get $ch tail]
    return [comp pl 0.3 10.0 [expr {([dict get $ch n0] + [dict get $ch code_centre]) * [dict get $ch line_mult]}] [dict get $t ser]]
}
# the reference's NMOS diode, bottom (b) or cascode (c); one column is a DAC unit
proc size::ref_nd {part {cols 0}} {
    variable ch; variable des
    set rf [dict get $ch ref]
    if {$cols == 0} { set cols [dict get $des ref_par] }
    set ser [expr {$part eq "b" ? [dict get $rf nd_ser] - [dict get $rf nd_casc] : [dict get $rf nd_casc]}]
    return [comp nstk 2.0 0.13 $cols $ser]
}
# the code's inverters, one a bit: a short PMOS over a chain of short NMOS units, which
# leaks far less than one long device with its gate at 0 V
proc size::dac_inverter {} {
    variable ch
    return [dict create inv_p [comp pm 0.3 1.0 1 1] inv_n [comp nstk 2.0 0.13 1 [dict get $ch dac inv_n_ser]]]
}
proc size::dac_units {} {
    variable ch
    return [expr {[dict get $ch n0] + (1 << [dict get $ch bits]) - 1}]
}

# The reference, the DAC and the start-up at corner cx (a corner's dict) and trim code.
# Returns the bias figures; i_line is what the line's diode carries.
# The reference resistor at 27 C and an rppd corner: {ohm a square, ohm of the heads}, a
# square at the kit's wider W, two heads a segment; and the whole at the design's squares.
proc size::res_parts {corner} {
    variable ch
    set w [dict get $ch res w]
    return [list [expr {[tf rsh rppd $corner any] * $w / ($w + [tf dw rppd any any])}] \
                 [expr {2 * [dict get $ch res segments] * [tf rzspec rppd any any] / $w}]]
}
proc size::res_ohm {corner} {
    variable des
    lassign [res_parts $corner] sq heads
    return [expr {[dict get $des res_sq] * $sq + $heads}]
}

proc size::bias_point {cx code} {
    variable ch; variable des
    set mc [dict get $cx mos]; set tc [dict get $cx temp]
    set vdd [dict get $ch vdd]
    set ut [ut $tc]
    set r [dict create]
    set ndac [dac_units]

    # Reference: PMOS p1 and pK (K units, source through R), each in its own n-well, over a
    # cascoded NMOS 1:1 mirror. Solves vsg(I, 1) - vsg(I (1 + e), K) = I (1 + e) R.
    set rf [dict get $ch ref]
    set p1 [comp ppair [dict get $rf w] [dict get $rf l] 1 1]
    set pk [comp ppair [dict get $rf w] [dict get $rf l] [dict get $rf k] 1]
    set ndb [ref_nd b]; set ndc [ref_nd c]
    set ub [ref_nd b 1]; set uc [ref_nd c 1]
    # the Y and X lines also hold every DAC unit's gates and the start-up's
    set ey [gl_scale [gl $ub] [expr {$ndac + 1}]]
    set ex [gl_scale [gl $uc] [expr {$ndac + 1}]]
    set rx [expr {[res_ohm [dict get $cx res]] * (1 + [tf tc1 rppd any any] * ($tc - 27))}]
    # the mirror's error moves slowly with the current: solve with it fixed, three rounds
    set e 0.0
    set iref [expr {[tf n ppair $mc $tc] * $ut * log([dict get $rf k]) / $rx}]
    for {set round 0} {$round < 3} {incr round} {
        set vsg1 [vg_sat $p1 $mc $tc $iref]
        lassign [mirror_c $ndb $ndb $ndc $ndc $mc $tc $iref [expr {$vdd - $vsg1}] $ey $ex] - - e
        set lo 1e-12; set hi 1e-5
        for {set i 0} {$i < 50} {incr i} {
            set iref [expr {sqrt($lo * $hi)}]
            set ik [expr {$iref / (1 + $e)}]
            set fx [expr {[vg_sat $p1 $mc $tc $iref] - [vg_sat $pk $mc $tc $ik] - $ik * $rx}]
            if {$fx > 0} { set lo $iref } else { set hi $iref }
        }
    }
    # p1 carries iref; pK and the NMOS diode carry i_ref_diode
    set vsg1 [vg_sat $p1 $mc $tc $iref]
    set ind [expr {$iref / (1 + $e)}]
    dict set r r_ohm $rx
    dict set r i_ref $iref
    dict set r i_ref_diode $ind
    lassign [mirror_c $ndb $ndb $ndc $ndc $mc $tc $ind [expr {$vdd - $vsg1}] $ey $ex] - vy e vxr
    dict set r err.ref_nmirror $e
    dict set r ref_vgs $vy
    dict set r ref_vx $vxr

    # DAC: each unit a column of the reference's diode, steered into the line or to vdd
    set sw [dict get $des dac_switch]
    set ld [line_diode]
    set iu0 [expr {$ind / [dict get $des ref_par]}]
    set iline0 [expr {$iu0 * ([dict get $ch n0] + $code)}]
    set vsg_line [vg_diode $ld $mc $tc $iline0]
    set vud [expr {min($vdd - [vg_sat $sw $mc $tc $iu0], $vdd - $vsg_line - 0.05)}]
    lassign [mirror_c $ndb $ub $ndc $uc $mc $tc $ind $vud [gl_sum $ey [gl_scale [gl $ub] -1] [gl $ndb]] [gl_sum $ex [gl_scale [gl $uc] -1] [gl $ndc]]] iu - e
    dict set r err.dac_unit $e
    dict set r i_u $iu
    dict set r v_dac_drain $vud
    # every unit's off switch: gate at 0 V, source at the unit's drain
    set ioff [expr {[isat $sw $mc $tc [expr {-$vud}]] * $ndac}]
    dict set r i_dac_switch_leak $ioff
    set iline [expr {$iu * ([dict get $ch n0] + $code) + $ioff}]
    dict set r i_line $iline
    dict set r line_vsg [vg_diode $ld $mc $tc $iline [gl_sum [dict get $des line_gate] [gl $ld]]]

    # Start-up: one more column pulls node S down through a string of PMOS diodes; the kick
    # device, gate on S, stays off in the working state.
    set su [dict get $ch startup]
    set vs $vdd
    for {set i 0} {$i < [dict get $su pdiodes]} {incr i} {
        set vs [expr {$vs - [vg_diode [dict get $des su_pdiode] $mc $tc $iu]}]
    }
    set vs [expr {max($vs, 0.0)}]
    dict set r startup_s $vs
    dict set r i_startup $iu
    dict set r i_kick [isat [dict get $des su_kick] $mc $tc $vs]
    return $r
}

# the VDD current of the bias: both branches of the reference, the start-up, every DAC unit
# (on, or steered to vdd) and the kick device
proc size::bias_current {r} {
    return [expr {[dict get $r i_ref] + [dict get $r i_ref_diode] + [dict get $r i_startup] \
                  + [dac_units] * [dict get $r i_u] + [dict get $r i_dac_switch_leak] + [dict get $r i_kick]}]
}

# trim

# the code whose fc is nearest fc_hz in log: the calibration's choice
proc size::cal_code {pts} {
    variable ch
    set best 0; set bd 1e9
    foreach p $pts {
        set d [expr {abs(log([dict get $p fc] / [dict get $ch fc_hz]))}]
        if {$d < $bd} { set bd $d; set best [dict get $p code] }
    }
    return $best
}
# The two codes that bracket fc_hz at corner cn, by bisection (fc rises with the code):
# {lo hi} with their points, fc(lo) < fc_hz <= fc(hi), or the end code twice when none does.
proc size::bracket {cn} {
    variable ch
    set f0 [dict get $ch fc_hz]
    set plo [eval_point $cn 0]
    if {[dict get $plo fc] >= $f0} { return [list $plo $plo] }
    set phi [eval_point $cn 15]
    if {[dict get $phi fc] < $f0} { return [list $phi $phi] }
    while {[dict get $phi code] - [dict get $plo code] > 1} {
        set p [eval_point $cn [expr {([dict get $plo code] + [dict get $phi code]) / 2}]]
        if {[dict get $p fc] < $f0} { set plo $p } else { set phi $p }
    }
    return [list $plo $phi]
}
# The lowest fc the calibration rule can leave at corner cn: the code nearest fc_hz in log
# is within half a step of it, so fc_hz / sqrt(r) with r the step that brackets fc_hz.
# Returns the calibrated point and the point at that lowest fc (a fractional code, found by
# secants in log fc against log(N0 + code), 6 steps at most).
proc size::calibrated {cn} {
    variable ch
    set f0 [dict get $ch fc_hz]
    lassign [bracket $cn] plo phi
    set flo [dict get $plo fc]; set fhi [dict get $phi fc]
    set pcal [expr {abs(log($flo / $f0)) <= abs(log($fhi / $f0)) ? $plo : $phi}]
    if {[dict get $plo code] == [dict get $phi code]} { return [list $pcal $pcal] }
    set target [expr {$f0 / sqrt($fhi / $flo)}]
    set n0 [dict get $ch n0]
    set xa [expr {log($n0 + [dict get $plo code])}]; set ya [expr {log($flo)}]
    set xb [expr {log($n0 + [dict get $phi code])}]; set yb [expr {log($fhi)}]
    set p $plo
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$xa + (log($target) - $ya) * ($xb - $xa) / ($yb - $ya)}]
        set p [eval_point $cn [expr {exp($x) - $n0}]]
        set y [expr {log([dict get $p fc])}]
        if {abs($y - log($target)) < 1e-4} break
        if {abs($y - $ya) < abs($y - $yb)} { set xb $x; set yb $y } else { set xa $x; set ya $y }
    }
    return [list $pcal $p]
}

# Charge pump. Its current is cp units of the reference's column, about 3 nA: a whole count,
# so that it tracks the filter's currents over the corners; far above what its steering
# devices leak onto the loop's node (cp_leak_share); small, so that a loop updated every
# millisecond needs a small capacitor (2 nA for 1 ms moves 20 pF by 0.1 V). Two units, not
# one, halve the units' mismatch in the up-down match. The NMOS steering switch is narrow
# because with its gate at vdd over a channel at 0.4 V it tunnels into the pumped current,
# mostly at the gate's edges: W 2 L 10 um put 0.86 nA into the 2 nA (tt, simulated).
proc size::cp_devices {} {
    variable ch
    set k [dict get $ch cp units]
    return [dict create \
        ndiode [ref_nd b $k] ncasc [ref_nd c $k] \
        pdiode [comp pl 0.3 10.0 $k [dict get $ch pout ser]] \
        steer_p [comp pm 0.3 1.0 1 1] steer_n [switch_comp nstk 0.3 0.13] \
        inv_p [comp pm 0.3 1.0 1 1] inv_n [comp nlong 2.0 10.0 1 1]]
}

# {i_cp error} at a corner: the off steering channels and the on devices' gate currents at
# the vout of the range that makes each largest
proc size::cp_point {res cn} {
    variable ch
    set cx [corner $cn]
    set mc [dict get $cx mos]; set tc [dict get $cx temp]
    set icp [expr {[dict get $ch cp units] * [dict get [pt $res $cn 7] i_u]}]
    set d [cp_devices]
    set vdd [dict get $ch vdd]
    set lo [dict get $ch cp vout_min]; set hi [dict get $ch cp vout_max]
    set ln [isat [dict get $d steer_n] $mc $tc [expr {-$lo}]]
    set lp [isat [dict get $d steer_p] $mc $tc [expr {$hi - $vdd}]]
    set gn [igate n $mc $tc [expr {$vdd - $lo}] [gl [dict get $d steer_n]]]
    set gp [igate p $mc $tc [expr {-$hi}] [gl [dict get $d steer_p]]]
    return [list $icp [expr {abs($ln) + abs($lp) + abs($gn) + abs($gp)}]]
}
