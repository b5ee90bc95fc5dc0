# The budgets and predictions of the hand analysis: each budget's worst over the corners
# and codes, the mismatch of Q, the gate current into bp and lp, the largest load, and the
# points at which tests/sizes_sim.test simulates each kind of predicted figure.

# a budget is {name value sense limit unit where}, sense max or min
proc size::budget_ok {b} {
    lassign $b name v sense lim
    if {![string is double -strict $v]} { return 0 }
    switch -- $sense {
        max { return [expr {$v <= $lim}] }
        min { return [expr {$v >= $lim}] }
    }
    error "size: budget $name has sense $sense"
}
proc size::check_budgets {budgets} {
    set bad {}
    foreach b $budgets { if {![budget_ok $b]} { lappend bad $b } }
    return $bad
}
# the worst of {value where} pairs: the largest (max) or the smallest (min)
proc size::worst {sense pairs} {
    set best {}
    foreach p $pairs {
        lassign $p v w
        if {$best eq ""} { set best $p; continue }
        if {($sense eq "max" && $v > [lindex $best 0]) || ($sense eq "min" && $v < [lindex $best 0])} { set best $p }
    }
    return $best
}

# mismatch, sigma = A / sqrt(W L) from the kit's A_VT and A_beta
proc size::sigma_pair {fam a1 a2 corner temp ic} {
    set t [expr {[ftype $fam] eq "n" ? "nmos" : "pmos"}]
    set avt [tf avt_$t mismatch any any]
    set ab  [tf abeta_$t mismatch any any]
    set n [tf n $fam $corner $temp]
    set gmi [expr {[gmfac $ic] / ($n * [ut $temp])}]
    set s [expr {sqrt(1.0 / $a1 + (($a2 > 0) ? 1.0 / $a2 : 0.0))}]
    return [expr {sqrt(pow($avt * $gmi, 2) + $ab * $ab) * $s}]
}
# sigma of each OTA's gm (relative) at point r, and of Q
proc size::sigma_q {r} {
    set cx [corner [dict get $r corner]]
    set mc [dict get $cx mos]; set tc [dict get $cx temp]
    set s {}
    foreach k {ota1 ota2 ota3 ota4} {
        set dv [ota_devices $k]
        set o [dict get $r $k]
        set t [dict get $dv tail]
        # the line's diode is common to every tail, so only the tail's own area counts
        set st [sigma_pair pl [area $t] 0 $mc $tc [ic $t $mc $tc [dict get $o i_tail]]]
        set sn [sigma_pair nstk [area [dict get $dv ndiode]] [area [dict get $dv nstack]] $mc $tc [dict get $o ic_ndiode]]
        set sp [sigma_pair pl [area [dict get $dv pdiode]] [area [dict get $dv pout]] $mc $tc [dict get $o ic_pdiode]]
        dict set s $k [expr {sqrt($st * $st + (2 * $sn * $sn + $sp * $sp) / 4.0)}]
    }
    set sq [expr {sqrt(pow([dict get $s ota2], 2) / 4 + pow([dict get $s ota3], 2) / 4 + pow([dict get $s ota4], 2))}]
    return [list $sq $s]
}

# Gate current into bp (OTA2's and OTA4's inputs) and lp (OTA3's), pair gates in inversion
# at their |Vgs|, and into each node's varactor at vcm +- dv_ctrl.
proc size::gate_currents {r dv_ctrl} {
    variable ch
    set cx [corner [dict get $r corner]]
    set mc [dict get $cx mos]; set tc [dict get $cx temp]
    set vw [dict get $ch varactor w]
    set vgl [list [expr {$vw * [dict get $ch varactor l]}] $vw]
    set res {}
    foreach {node ks} {bp {ota2 ota4} lp {ota3}} {
        set ip 0.0
        foreach k $ks {
            set ip [expr {$ip + [igate p $mc $tc [dict get $r $k vsg_pair] [gl [dict get [ota_devices $k] pair]]]}]
        }
        set iv [expr {max([igate p $mc $tc $dv_ctrl $vgl], [igate p $mc $tc [expr {-$dv_ctrl}] $vgl])}]
        dict set res $node [expr {$ip + $iv}]
        dict set res $node.pair $ip
        dict set res $node.varactor $iv
    }
    # what the weakest OTA delivers, both branches steered
    set imin 1e9
    foreach k {ota1 ota2 ota3 ota4} {
        set imin [expr {min($imin, [dict get $r $k i_out_a] + [dict get $r $k i_out_b])}]
    }
    dict set res i_ota_min $imin
    # a current at lp moves bp by I / gm2 and lp through gm4; one at bp moves lp by I / gm3
    set g2 [dict get $r ota2 gm]; set g3 [dict get $r ota3 gm]; set g4 [dict get $r ota4 gm]
    dict set res offset_lp [expr {([dict get $res bp] + $g4 / $g2 * [dict get $res lp]) / $g3}]
    dict set res offset_lp_case3 [expr {(1 + $g4 / $g2) * max([dict get $res bp], [dict get $res lp]) / $g3}]
    return $res
}

# The largest capacitance on lp (or bp) that keeps Q with its 3-sigma spread inside 0.6 to
# 0.8 at every point given (bisection, 40 steps).
proc size::q_with_load {r clp cbp} {
    set c [dict get $r c_f]
    set gb [expr {[dict get $r ota1 go] + [dict get $r ota3 go] + [dict get $r ota4 go]}]
    lassign [lp [dict get $r ota1 gm] [dict get $r ota2 gm] [dict get $r ota3 gm] [dict get $r ota4 gm] \
             [expr {$c + $cbp}] [expr {$c + $clp}] $gb [dict get $r ota2 go]] - q
    return $q
}
proc size::max_load {pts node s3} {
    set lo 0.0; set hi 200e-12
    for {set i 0} {$i < 40} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        set ok 1
        foreach p $pts {
            set q [expr {$node eq "lp" ? [q_with_load $p $m 0] : [q_with_load $p 0 $m]}]
            if {$q * (1 - $s3) < 0.6 || $q * (1 + $s3) > 0.8} { set ok 0; break }
        }
        if {$ok} { set lo $m } else { set hi $m }
    }
    return $lo
}


# The least headroom, {value where}: every pair's |Vds| over its division's input and every
# tail's, at each end of the vcm range, every corner and code (weak inversion needs 4 UT).
proc size::headroom_worst {res} {
    variable ch
    set l {}
    foreach cn [corner_names] {
        set cx [corner $cn]
        for {set c 0} {$c < 16} {incr c} {
            set iline [dict get [pt $res $cn $c] i_line]
            foreach vcm [dict get $ch vcm_range] {
                set o [ota_points $cx $iline $vcm]
                foreach k {ota1 ota2 ota3 ota4} {
                    foreach part {pair tail} {
                        lappend l [list [dict get $o $k headroom_$part] "$k $part, $cn code $c, vcm $vcm V"]
                    }
                }
            }
        }
    }
    return [worst min $l]
}

proc size::budgets {res} {
    variable ch; variable des
    set b {}
    set cns [corner_names]
    # the whole VDD current, at code 15 (the most a calibrated code can draw)
    set l {}
    foreach cn $cns { lappend l [list [dict get [pt $res $cn 15] i_vdd] "$cn code 15"] }
    lassign [worst max $l] v w
    lappend b [list i_vdd $v max 1.0e-6 A $w]
    # trim span at tt (fc(15)/fc(0), IC compression, mirror errors and leakage in it)
    set sp [expr {[dict get [pt $res tt 15] fc] / [dict get [pt $res tt 0] fc]}]
    lappend b [list trim_span_tt $sp min 4.3 1 tt]
    # monotonic fc and a code inside 18 to 22 Hz at every corner
    set l {}; set m {}
    foreach cn $cns {
        set bad 0; set best 1e9
        set pts [dict get $res sweep $cn]
        for {set c 0} {$c < 16} {incr c} {
            set f [dict get [lindex $pts $c] fc]
            if {$c > 0 && $f <= [dict get [lindex $pts [expr {$c - 1}]] fc]} { incr bad }
            set best [expr {min($best, abs($f - [dict get $ch fc_hz]))}]
        }
        lappend l [list $bad $cn]; lappend m [list $best $cn]
    }
    lassign [worst max $l] v w; lappend b [list fc_nonrising_steps $v max 0 1 $w]
    lassign [worst max $m] v w; lappend b [list fc_window_miss_hz $v max 2.0 Hz $w]
    # Q and gain at codes 0, 7, 15, systematic and with 3 sigma of mismatch
    set ql {}; set qh {}; set gl {}; set gh {}; set ql3 {}; set qh3 {}
    foreach cn $cns {
        foreach c {0 7 15} {
            set p [pt $res $cn $c]
            set q [dict get $p q]
            set s3 [expr {3 * [lindex [sigma_q $p] 0]}]
            lappend ql [list $q "$cn code $c"]; lappend qh [list $q "$cn code $c"]
            lappend ql3 [list [expr {$q * (1 - $s3)}] "$cn code $c"]
            lappend qh3 [list [expr {$q * (1 + $s3)}] "$cn code $c"]
            set g [expr {20 * log10([dict get $p gain])}]
            lappend gl [list $g "$cn code $c"]; lappend gh [list $g "$cn code $c"]
        }
    }
    lassign [worst min $ql] v w; lappend b [list q_min $v min 0.6 1 $w]
    lassign [worst max $qh] v w; lappend b [list q_max $v max 0.8 1 $w]
    lassign [worst min $ql3] v w; lappend b [list q_min_3sigma $v min 0.6 1 $w]
    lassign [worst max $qh3] v w; lappend b [list q_max_3sigma $v max 0.8 1 $w]
    lassign [worst min $gl] v w; lappend b [list gain_min_db $v min 0.0 dB $w]
    lassign [worst max $gh] v w; lappend b [list gain_max_db $v max 10.0 dB $w]
    # every mirror's ratio error at codes 0 and 15
    set l {}
    foreach cn $cns {
        foreach c {0 15} {
            foreach e [mirror_errors [pt $res $cn $c]] {
                lassign $e n v
                lappend l [list [expr {abs($v)}] "$n, $cn code $c"]
            }
        }
    }
    lassign [worst max $l] v w; lappend b [list mirror_error $v max 0.05 1 $w]
    # gate current into bp and lp at both ends of the vctrl range, code 0
    set dvc [dict get $res vctrl_dv]
    set l {}
    foreach cn $cns {
        set p [pt $res $cn 0]
        set gc [gate_currents $p $dvc]
        foreach node {bp lp} {
            lappend l [list [expr {[dict get $gc $node] / (0.1 * [dict get $gc i_ota_min])}] "$node, $cn code 0, vctrl = vcm +- $dvc V"]
        }
    }
    lassign [worst max $l] v w; lappend b [list gate_current_share $v max 1.0 1 $w]
    # inversion: pairs under IC 0.05 at code 15, NMOS diodes at IC 0.3 at code 0 (tt) and
    # 4 UT at ff 70 C
    set l {}
    foreach cn $cns {
        set p [pt $res $cn 15]
        foreach k {ota1 ota2 ota3 ota4} { lappend l [list [dict get $p $k ic_pair] "$k, $cn code 15"] }
    }
    lassign [worst max $l] v w; lappend b [list ic_pair_code15 $v max 0.05 1 $w]
    set l {}
    set p [pt $res tt 0]
    foreach k {ota1 ota2 ota3 ota4} { lappend l [list [dict get $p $k ic_ndiode] "$k ndiode, tt code 0"] }
    lappend l [list [ic [ref_nd b] tt 27 [dict get $p i_ref]] "ref ndiode, tt"]
    lassign [worst min $l] v w; lappend b [list ic_ndiode_code0 $v min 0.3 1 $w]
    set l {}
    set ut70 [ut 70]
    foreach cn [corner_names ff 70] {
        set p [pt $res $cn 0]
        foreach k {ota1 ota2 ota3 ota4} { lappend l [list [expr {[dict get $p $k vgs_ndiode] / $ut70}] "$k ndiode, $cn code 0"] }
        lappend l [list [expr {[dict get $p ref_vgs] / $ut70}] "ref ndiode, $cn"]
    }
    lassign [worst min $l] v w; lappend b [list vgs_ndiode_ut_ff70 $v min 4.0 UT $w]
    # OTA1: 20 nA or less a branch (the combiners and each side of its pair), code 15
    set l {}
    foreach cn $cns {
        set p [pt $res $cn 15]
        lappend l [list [dict get $p i_comb] "combiner, $cn code 15"] [list [dict get $p ota1 i_d] "pair side, $cn code 15"]
    }
    lassign [worst max $l] v w; lappend b [list ota1_branch $v max 20e-9 A $w]
    lassign [headroom_worst $res] v w
    lappend b [list headroom $v min 0.12 V $w]
    # start-up: the kick device's current in the working state, against I_ref
    set l {}
    foreach cn $cns {
        set p [pt $res $cn 7]
        lappend l [list [expr {[dict get $p i_kick] / [dict get $p i_ref]}] $cn]
    }
    lassign [worst max $l] v w; lappend b [list startup_kick_share $v max 0.01 1 $w]
    # the charge pump's off steering devices against its current
    set l {}
    foreach cn $cns {
        lassign [cp_point $res $cn] icp leak
        lappend l [list [expr {$leak / $icp}] $cn]
    }
    lassign [worst max $l] v w; lappend b [list cp_leak_share $v max 0.02 1 $w]
    # the thd bench at every corner on the CI's two cores: its points times the devices
    # times what a device and point cost (design/study/sim_cost.tcl), against half the CI
    set sm [dict get $ch sim]
    set units [dict get $res area device_units]
    set minutes [expr {$units * [thd_points] * [dict get $sm us_per_device_point] * 1e-6 \
                       * [dict get $sm corners] / [dict get $sm cores] / 60.0}]
    lappend b [list thd_bench_min $minutes max [dict get $sm limit_min] min "$units device units, [dict get $sm corners] corners on [dict get $sm cores] cores"]
    # area, noise, THD
    lappend b [list area [dict get $res area total] max 120000 um2 "bounding box estimate"]
    lassign [dict get $res noise_worst] v w
    lappend b [list noise $v max 100 uVrms "$w, lowest calibrated fc"]
    lappend b [list thd [dict get $res thd_db] max -40 dB "tt code 7, 5 mV at 8.544921875 Hz"]
    return $b
}
# budgets listed in the pending file as brief:sizes:NAME
proc size::pending_budgets {file} {
    set l {}
    if {![file readable $file]} { return $l }
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[regexp {^brief:sizes:(\S+)\s} $line -> n]} { lappend l $n }
    }
    close $f
    return $l
}

# the points at which tests/sizes_sim.test simulates each kind of predicted figure

proc size::preds {res} {
    variable ch; variable des
    set p {}
    set dv [ota_devices ota2]
    set bc [bench_corners]
    # unit devices at their sized bias (tt, code 7): I_D and gm, within 20%
    set r [pt $res tt [dict get $ch code_centre]]
    foreach {name dn vg} [list device_pair_ota2 pair [dict get $r ota2 vsg_pair] \
                              device_nstack_ota2 nstack [dict get $r ota2 vgs_ndiode] \
                              device_tail_ota2 tail [dict get $r line_vsg]] {
        set c [dict get $dv $dn]
        set e [cdict $c]
        dict set e kind device; dict set e corner tt; dict set e temp 27
        dict set e vgs [format %.5f $vg]; dict set e vds 0.6
        dict set e id [format %.5g [expr {[isat $c tt 27 $vg] * [irel [dict get $c fam] tt 27 0.6]}]]
        dict set e gm [format %.5g [gm_of $c tt 27 $vg]]
        dict set e tol 0.2
        dict set p $name $e
    }
    # OTA2's division at three corners, code 7, output at vcm, within 10%
    foreach {key cn} $bc {
        set r [pt $res $cn [dict get $ch code_centre]]
        set cx [corner $cn]
        set mc [dict get $cx mos]; set tc [dict get $cx temp]
        set d [dict get $dv ndiode]; set o [dict get $dv nstack]
        set iin [dict get $r ota2 i_d]
        set vout [dict get $cx vcm]
        lassign [mirror $d $o $mc $tc $iin $vout] iout
        set e [dict create kind mirror corner $mc temp $tc type n unit [dict get [cdict $d] unit]]
        foreach {part c} [list diode $d out $o] {
            dict set e $part [dict create par [dict get $c par] ser [dict get $c ser] w [dict get $c w]]
        }
        dict set e iin [format %.5g $iin]; dict set e vout $vout
        dict set e ratio [format %.5g [expr {$iout / $iin}]]; dict set e tol 0.1
        dict set p stack_$key $e
    }
    # mirrors at their real output voltage: the bias line into OTA2's tail (tt, code 7)
    # and OTA2's PMOS output mirror (ff 70 C, code 0), within 10%
    set r [pt $res tt [dict get $ch code_centre]]
    set ld [line_diode]; set t [dict get $dv tail]
    set vcs [dict get $r ota2 v_cs]
    lassign [mirror $ld $t tt 27 [dict get $r i_line] [expr {[dict get $ch vdd] - $vcs}]] iout
    dict set p mirror_tail_tt [dict create kind mirror corner tt temp 27 type p unit [dict get [cdict $ld] unit] \
        diode [dict create par [dict get $ld par] ser [dict get $ld ser]] out [dict create par [dict get $t par] ser [dict get $t ser]] \
        iin [format %.5g [dict get $r i_line]] vout [format %.5f $vcs] ratio [format %.5g [expr {$iout / [dict get $r i_line]}]] tol 0.1]
    set f70 [dict get $bc ff70]
    set r [pt $res $f70 0]
    set pd [dict get $dv pdiode]
    set vcm [dict get [corner $f70] vcm]
    lassign [mirror $pd $pd ff 70 [dict get $r ota2 i_stack_a] [expr {[dict get $ch vdd] - $vcm}]] iout
    dict set p mirror_pout_ff70 [dict create kind mirror corner ff temp 70 type p unit [dict get [cdict $pd] unit] \
        diode [dict create par [dict get $pd par] ser [dict get $pd ser]] out [dict create par [dict get $pd par] ser [dict get $pd ser]] \
        iin [format %.5g [dict get $r ota2 i_stack_a]] vout $vcm ratio [format %.5g [expr {$iout / [dict get $r ota2 i_stack_a]}]] tol 0.1]
    # leakage at ff 70 C: the Vgs = 0 current of OTA2's sink stack and tail, within 20%
    foreach {name dn vds} [list leak_nstack_ff70 nstack $vcm leak_tail_ff70 tail 0.6] {
        set c [dict get $dv $dn]
        set e [cdict $c]
        dict set e kind leak; dict set e corner ff; dict set e temp 70; dict set e vds $vds
        dict set e i0 [format %.5g [expr {[isat $c ff 70 0.0] * [irel [dict get $c fam] ff 70 $vds]}]]
        dict set e tol 0.2
        dict set p $name $e
    }
    # gate current at ff 70 C: the varactor at the top of the vctrl range, and OTA2's input
    # device (one side of the pair, as one device of its area and width) at its |Vgs|
    set dvc [dict get $res vctrl_dv]
    set va [expr {[dict get $ch varactor w] * [dict get $ch varactor l]}]
    dict set p gate_varactor_ff70 [dict create kind gate corner ff temp 70 type p w [dict get $ch varactor w] \
        l [dict get $ch varactor l] vg $vcm vwell [expr {$vcm + $dvc}] ig [format %.5g [igate_signed ff 70 $dvc [list $va [dict get $ch varactor w]]]] tol 0.2]
    # (the pair at code 15, where its |Vgs| is largest at this corner)
    set c [dict get $dv pair]
    set vsg [dict get [pt $res $f70 15] ota2 vsg_pair]
    dict set p gate_pair_ff70 [dict create kind gate corner ff temp 70 type p w [expr {[dict get $c w] * [dict get $c par]}] \
        l [dict get $c l] vg $vcm vwell [format %.5f [expr {$vcm + $vsg}]] ig [format %.5g [igate_signed ff 70 $vsg [gl $c]]] tol 0.2]
    return $p
}

