# The Tow-Thomas low-pass of the hand analysis: its algebra with each node's conductance,
# and the whole block (bias, OTAs, filter) at one corner and trim code.

# the -3 dB frequency over f0 at quality factor q
proc size::fc_over_f0 {q} {
    set a [expr {1 - 1 / (2.0 * $q * $q)}]
    return [expr {sqrt($a + sqrt($a * $a + 1))}]
}
# {f0 q gain fc} from gm1..gm4, C1, C2 and the conductances at bp (gb) and lp (gl)
proc size::lp {gm1 gm2 gm3 gm4 c1 c2 gb gl} {
    variable pi
    set g4 [expr {$gm4 + $gb}]
    set w02 [expr {($gm2 * $gm3 + $g4 * $gl) / ($c1 * $c2)}]
    set w0 [expr {sqrt($w02)}]
    set q [expr {$w0 / ($g4 / $c1 + $gl / $c2)}]
    set gain [expr {$gm1 * $gm2 / ($gm2 * $gm3 + $g4 * $gl)}]
    set f0 [expr {$w0 / (2 * $pi)}]
    return [list $f0 $q $gain [expr {$f0 * [fc_over_f0 $q]}]]
}
# the denominator -w^2 C1 C2 + j w C2 gm4 + gm2 gm3 at f, as {re im}
proc size::lp_h {gm1 gm2 gm3 gm4 c1 c2 f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set dr [expr {$gm2 * $gm3 - $w * $w * $c1 * $c2}]
    set di [expr {$w * $c2 * $gm4}]
    return [list $dr $di]
}
proc size::cabs {re im} { return [expr {sqrt($re * $re + $im * $im)}] }

# The block at corner cn and trim code (a fractional code scales the DAC's current as a
# whole one would). The varactors sit at vctrl = vcm, with no oxide voltage.
proc size::eval_point {cn code} {
    variable des
    set cx [corner $cn]
    set r [dict merge [dict create corner $cn code $code] [bias_point $cx $code]]
    set o [ota_points $cx [dict get $r i_line]]
    set r [dict merge $r $o]
    dict set r i_vdd [expr {[bias_current $r] + [dict get $o i_otas]}]

    set cunit [expr {[tf carea cmim [dict get $cx cap] any] / [tf carea cmim typ any]}]
    set c [expr {[dict get $des c_f] * $cunit + [dict get $des c_par]}]
    set gb [expr {[dict get $r ota1 go] + [dict get $r ota3 go] + [dict get $r ota4 go]}]
    set gl [dict get $r ota2 go]
    lassign [lp [dict get $r ota1 gm] [dict get $r ota2 gm] [dict get $r ota3 gm] [dict get $r ota4 gm] \
             $c $c $gb $gl] f0 q gain fc
    dict set r c_f $c
    dict set r f0 $f0; dict set r q $q; dict set r gain $gain; dict set r fc $fc
    return $r
}

# the 16 codes at corner cn
proc size::sweep {cn} {
    set pts {}
    for {set c 0} {$c < 16} {incr c} { lappend pts [eval_point $cn $c] }
    return $pts
}

# every mirror's ratio error at a point, {name error}
proc size::mirror_errors {r} {
    set l [list [list ref_nmirror [dict get $r err.ref_nmirror]] [list dac_unit [dict get $r err.dac_unit]]]
    foreach k {ota1 ota2 ota3 ota4} {
        foreach e {tail stack_a stack_b pmirror} {
            lappend l [list $k.$e [dict get $r $k err.$e]]
        }
    }
    return $l
}
