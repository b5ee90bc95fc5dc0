# The noise and THD models of the hand analysis. Noise is the input-referred density of
# LP integrated 0.5 Hz to 100 Hz: each OTA's white and flicker noise referred to the input,
# OTA2's through abs(s C1 + gm4) / gm1, which rises as f^2 above about 28 Hz. THD is the
# third harmonic of the input pairs' tanh law at the thd row's tone.

proc size::ota_noise_parts {r k} {
    variable ch; variable q
    set cx [corner [dict get $r corner]]
    set mc [dict get $cx mos]; set tc [dict get $cx temp]
    set ut [ut $tc]
    set o [dict get $r $k]
    set M [division_ratio]
    set gm [dict get $o gm]
    # White noise is each device's fitted floor at this corner times 2 q I. The pair's and
    # the diodes' (and OTA1's combiners') reach the output divided by M squared.
    set dv [ota_devices $k]
    set rn [tf shot_ratio nstk $mc $tc]
    set rp [tf shot_ratio [dict get $dv pdiode fam] $mc $tc]
    set rpair [tf shot_ratio [dict get $dv pair fam] $mc $tc]
    set rpl [expr {2 * $rpair + 2 * $rn + ($k eq "ota1" ? 2 * $rp : 0)}]
    set sout [expr {2 * $q * ($rn * ([dict get $o i_stack_a] + [dict get $o i_out_b]) \
                    + $rp * ([dict get $o i_stack_a] + [dict get $o i_out_a]) \
                    + $rpl * [dict get $o i_d] / ($M * $M))}]
    set sth [expr {$sout / ($gm * $gm)}]
    # flicker, {coefficient af} pairs: S_vg through each device's gm and its current's share
    set id [dict get $o i_d]
    set fl {}
    foreach {dn cur frac} [list pair $id [expr {1.0 / $M}] ndiode $id [expr {1.0 / $M}] \
                               nstack [dict get $o i_out_b] 1.0 pdiode [dict get $o i_stack_a] 1.0 \
                               pout [dict get $o i_out_a] 1.0] {
        set c [dict get $dv $dn]
        set fam [dict get $c fam]
        set n [tf n $fam $mc $tc]
        set gmd [expr {$cur * [gmfac [ic $c $mc $tc $cur]] / ($n * $ut)}]
        set svg [expr {[tf kf_vg1hz_um2 $fam $mc $tc] / [area $c]}]
        set w [expr {$gmd * $frac / $gm}]
        if {$k eq "ota1" && $dn eq "pair"} { set w 1.0 }
        set cnt [expr {$dn in {pair ndiode nstack} ? 2 : 1}]
        lappend fl [expr {$cnt * $svg * $w * $w}] [tf af $fam $mc $tc]
    }
    return [list $sth $fl]
}
proc size::noise_parts {r} {
    set s {}
    foreach k {ota1 ota2 ota3 ota4} { dict set s $k [ota_noise_parts $r $k] }
    return $s
}
proc size::noise_density {r f {parts {}}} {
    variable pi
    if {$parts eq ""} { set parts [noise_parts $r] }
    set s {}
    foreach k {ota1 ota2 ota3 ota4} {
        lassign [dict get $parts $k] th fl
        set v $th
        foreach {c af} $fl { set v [expr {$v + $c / pow($f, $af)}] }
        dict set s $k $v
    }
    set g1 [dict get $r ota1 gm]; set g2 [dict get $r ota2 gm]
    set g3 [dict get $r ota3 gm]; set g4 [dict get $r ota4 gm]
    set c1 [dict get $r c_f]
    set w [expr {2 * $pi * $f}]
    return [expr {[dict get $s ota1] + ($g3 * $g3 * [dict get $s ota3] + $g4 * $g4 * [dict get $s ota4]) / ($g1 * $g1) \
                  + ($w * $w * $c1 * $c1 + $g4 * $g4) * [dict get $s ota2] / ($g1 * $g1)}]
}
# uVrms, 0.5 Hz to 100 Hz, trapezoids on 400 log-spaced points
proc size::noise_uvrms {r} { return [noise_integral $r [noise_parts $r]] }
proc size::noise_integral {r parts} {
    set n 400
    set a [expr {log(0.5)}]; set b [expr {log(100.0)}]
    set sum 0.0
    set fp 0.5; set sp [noise_density $r 0.5 $parts]
    for {set i 1} {$i <= $n} {incr i} {
        set f [expr {exp($a + ($b - $a) * $i / $n)}]
        set s [noise_density $r $f $parts]
        set sum [expr {$sum + 0.5 * ($s + $sp) * ($f - $fp)}]
        set fp $f; set sp $s
    }
    return [expr {sqrt($sum) * 1e6}]
}

# A pair in weak inversion gives i = gm 2 n UT tanh(v / (2 n UT)), a third harmonic of
# gm v^3 / (48 (n UT)^2). OTA1's combiners raise its pair's drive by A_vc. The harmonics enter
# at bp (OTA1, OTA3, OTA4) and lp (OTA2) and are summed in magnitude at lp.
proc size::thd_db {r amp fin} {
    variable ch; variable pi
    set cx [corner [dict get $r corner]]
    set nut [expr {[tf n pm [dict get $cx mos] [dict get $cx temp]] * [ut [dict get $cx temp]]}]
    set g1 [dict get $r ota1 gm]; set g2 [dict get $r ota2 gm]
    set g3 [dict get $r ota3 gm]; set g4 [dict get $r ota4 gm]
    set c [dict get $r c_f]
    lassign [lp_h $g1 $g2 $g3 $g4 $c $c $fin] dr di
    set d1 [cabs $dr $di]
    set vlp [expr {$amp * $g1 * $g2 / $d1}]
    set w [expr {2 * $pi * $fin}]
    set vbp [expr {$vlp * $w * $c / $g2}]
    set avc [avc [dict get $cx mos] [dict get $cx temp]]
    set h {}
    foreach {k v gain} [list ota1 $amp $avc ota2 $vbp 1.0 ota3 $vlp 1.0 ota4 $vbp 1.0] {
        set x [expr {$v * $gain}]
        dict set h $k [expr {[dict get $r $k gm] / $gain * $x * $x * $x / (48 * $nut * $nut)}]
    }
    lassign [lp_h $g1 $g2 $g3 $g4 $c $c [expr {3 * $fin}]] dr3 di3
    set d3 [cabs $dr3 $di3]
    set w3 [expr {6 * $pi * $fin}]
    set v3 [expr {($g2 * ([dict get $h ota1] + [dict get $h ota3] + [dict get $h ota4]) \
                   + [cabs $g4 [expr {$w3 * $c}]] * [dict get $h ota2]) / $d3}]
    return [expr {20 * log10($v3 / $vlp)}]
}


# Noise at every corner, at its calibrated code and at the lowest fc the calibration rule
# can leave there: a list of {corner code fc noise fc_low noise_low}.
proc size::noise_corners {} {
    set l {}
    foreach cn [corner_names] {
        lassign [calibrated $cn] pc plow
        lappend l [list $cn [dict get $pc code] [dict get $pc fc] [noise_uvrms $pc] [dict get $plow fc] [noise_uvrms $plow]]
    }
    return $l
}
# the worst of noise_corners' lowest-fc figures, {uvrms corner}
proc size::noise_worst {{table {}}} {
    if {$table eq ""} { set table [noise_corners] }
    set l {}
    foreach row $table { lappend l [list [lindex $row 5] [lindex $row 0]] }
    return [worst max $l]
}
