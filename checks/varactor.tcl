# The varactor bench's figures against hand calculations (tests/varactor.test runs them).
# C is compared with Cox W L of the kit's model oxide, the gate current at the top of the
# vctrl range with the hand analysis's, and the gate current gives the lp offset and the
# share of bp's and lp's 10% budget that it takes.

namespace eval varactor {
    variable figures {c_low_ff c_midlow_ff c_vcm_ff c_midhigh_ff c_high_ff ig_low_pa ig_high_pa c_inv_ff c_acc_ff}
    variable range_figures {c_low_ff c_midlow_ff c_vcm_ff c_midhigh_ff c_high_ff}
    variable hand_keys {cox_wl_f ig_high_a tol gm2 gm3 gm4 pair_bp_a pair_lp_a i_ota_min_a}
    variable eps0 8.8541878128e-12
    # C in strong inversion or accumulation over Cox W L stays under 1, because poly
    # depletion and the inversion layer's depth add to the oxide's electrical thickness
    variable cox_ratio {0.55 1.05}
}

proc varactor::slurp {file} {
    if {![file readable $file]} { error "can't read $file" }
    set f [open $file]; set t [read $f]; close $f
    return $t
}

proc varactor::number {what v} {
    if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
        error "$what is not a number: '$v'"
    }
    return $v
}

# The LV PMOS oxide of the kit at a MOS corner (tt, ff, ss, ...) from its ngspice model
# files: {tox_m epsr factor cox_f_m2}.
proc varactor::kit_oxide {models corner} {
    set parm [slurp [file join $models sg13g2_moslv_parm.lib]]
    set lines [split $parm \n]
    set start [lsearch -regexp $lines {^\.model\s+sg13g2_lv_pmos_psp\s}]
    if {$start < 0} { error "sg13g2_moslv_parm.lib has no .model sg13g2_lv_pmos_psp" }
    set body {}
    foreach l [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^\s*\.} $l]} break
        append body $l\n
    }
    if {![regexp {\mtoxo\s*=\s*'([^'*]+)\*sg13g2_lv_pmos_toxo'} $body -> tox]} {
        error "sg13g2_lv_pmos_psp has no toxo of the form 'T*sg13g2_lv_pmos_toxo'"
    }
    if {![regexp {\mepsroxo\s*=\s*(\S+)} $body -> epsr]} { error "sg13g2_lv_pmos_psp has no epsroxo" }
    number toxo $tox; number epsroxo $epsr

    set sect {}
    set in 0
    foreach l [split [slurp [file join $models cornerMOSlv.lib]] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string equal -nocase [lindex $w 0] .lib] && [lindex $w 1] eq "mos_$corner"} { set in 1; continue }
        if {$in && [string equal -nocase [lindex $w 0] .endl]} { set in 2; break }
        if {$in} { append sect $l\n }
    }
    if {$in != 2} { error "cornerMOSlv.lib has no section mos_$corner" }
    if {![regexp {\.param\s+sg13g2_lv_pmos_toxo\s*=\s*(\S+)} $sect -> k]} {
        error "section mos_$corner of cornerMOSlv.lib sets no sg13g2_lv_pmos_toxo"
    }
    number "sg13g2_lv_pmos_toxo of mos_$corner" $k
    set t [expr {$tox * $k}]
    if {$t <= 0 || $epsr <= 0} { error "the oxide is not positive: toxo $t m, epsroxo $epsr" }
    variable eps0
    return [dict create tox_m $t epsr $epsr factor $k cox_f_m2 [expr {$epsr * $eps0 / $t}]]
}

# A parameter of a corner of the specification (params = {vcm = 0.55, ...}).
proc varactor::corner_param {limits corner key} {
    set text [slurp $limits]
    foreach block [lrange [split [string map [list {[[corner]]} \x01] $text] \x01] 1 end] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name] || $name ne $corner} continue
        if {![regexp -line {^params\s*=\s*\{(.*)\}} $block -> ps]} { error "corner $corner has no params" }
        foreach kv [split $ps ,] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $kv -> k v] && $k eq $key} { return [number "$corner $key" $v] }
        }
        error "corner $corner has no parameter $key"
    }
    error "$limits has no corner $corner"
}

# The bench driver's output, `name = number` a line, as a dict of the bench's figures.
proc varactor::parse {out} {
    variable figures
    set f [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> k v]} { dict set f $k $v }
    }
    foreach k $figures {
        if {![dict exists $f $k]} { error "the bench printed no $k" }
        number $k [dict get $f $k]
    }
    return $f
}

# The figures f (the bench's units: fF, pA) judged against the hand values (F, A, S):
# returns a dict of the derived figures, with fails the list of what is past its limit.
proc varactor::judge {f hand} {
    variable figures; variable range_figures; variable hand_keys; variable cox_ratio
    foreach k $figures {
        if {![dict exists $f $k]} { error "no figure $k" }
        number $k [dict get $f $k]
    }
    foreach k $hand_keys {
        if {![dict exists $hand $k]} { error "no hand value $k" }
        number $k [dict get $hand $k]
    }
    dict with hand {}
    foreach k {cox_wl_f gm2 gm3 gm4 i_ota_min_a} {
        if {[dict get $hand $k] <= 0} { error "hand value $k is not positive: [dict get $hand $k]" }
    }
    if {$tol <= 0 || $tol >= 1} { error "tolerance $tol is not between 0 and 1" }
    set fails {}
    set r [dict create]

    # C in strong inversion and accumulation against Cox W L, the range's C under them
    lassign $cox_ratio lo hi
    set cref 0.0
    foreach k {c_inv_ff c_acc_ff} {
        set q [expr {[dict get $f $k] * 1e-15 / $cox_wl_f}]
        dict set r ratio_$k $q
        if {$q < $lo || $q > $hi} { lappend fails [format "%s is %.3f of Cox W L (limits %g to %g)" $k $q $lo $hi] }
        set cref [expr {max($cref, [dict get $f $k])}]
    }
    foreach k $range_figures {
        set c [dict get $f $k]
        if {$c <= 0 || $c > $cref} { lappend fails [format "%s = %g fF lies outside 0 to %g fF" $k $c $cref] }
    }

    # gate current: its sense, and the top of the range against the hand analysis's
    set il [expr {[dict get $f ig_low_pa] * 1e-12}]
    set ih [expr {[dict get $f ig_high_pa] * 1e-12}]
    if {!($ih < 0 && $il > 0)} {
        lappend fails [format "gate current of the wrong sense: %g A at the low end, %g A at the high end (want + and -)" $il $ih]
    }
    set q [expr {$ig_high_a == 0 ? Inf : $ih / $ig_high_a}]
    dict set r ig_ratio $q
    if {abs($q - 1) > $tol} { lappend fails [format "gate current at the high end %g A is %.3f of the hand analysis's %g A (limit %g)" $ih $q $ig_high_a $tol] }

    # lp offset through (1 + gm4/gm2) / gm3, and the share of 10% of the smallest OTA current
    set k [expr {(1 + $gm4 / $gm2) / $gm3}]
    dict set r offset_low_v [expr {abs($il) * $k}]
    dict set r offset_high_v [expr {abs($ih) * $k}]
    set ig [expr {max(abs($il), abs($ih))}]
    dict set r ig_worst_a $ig
    foreach node {bp lp} pair [list $pair_bp_a $pair_lp_a] {
        set s [expr {($ig + $pair) / (0.1 * $i_ota_min_a)}]
        dict set r share_$node $s
        if {$s > 1} { lappend fails [format "%s takes %.3f of its 10%% share" $node $s] }
    }
    dict set r fails $fails
    return $r
}
