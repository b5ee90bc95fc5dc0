# The varactor bench on signoff's extraction of cell varactor, judged by checks/varactor.tcl,
# and the judge's own limits and inputs. signoff's run leaves the bench out, since no row of
# the specification names it, so it runs here.
source [file join [file dirname [file normalize [info script]]] hand.tcl]
source [file join $::root checks varactor.tcl]
source [file join $::root design sizes.tcl]

set ::models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set ::limits [file join $::root signoff biquad.limits.toml]
set ::vdir [file join $::testdir varactor]
file delete -force $::vdir
file mkdir $::vdir

# ---- the kit's oxide ----------------------------------------------------------------------

# By hand: toxo 1.9704 nm (sg13g2_lv_pmos_psp) times 0.96 at mos_ff; Cox = 3.9 eps0 / tox,
# 17.53 fF/um2 at tt and 18.26 at ff.
test oxide-tt "the kit's LV PMOS oxide at tt: 1.9704 nm, 17.53 fF/um2" -body {
    set o [varactor::kit_oxide $::models tt]
    format "%.4f nm %.2f fF/um2" [expr {[dict get $o tox_m] * 1e9}] [expr {[dict get $o cox_f_m2] * 1e3}]
} -result {1.9704 nm 17.53 fF/um2}
test oxide-ff "at ff the corner's factor 0.96 thins it: 1.8916 nm, 18.26 fF/um2" -body {
    set o [varactor::kit_oxide $::models ff]
    format "%.4f nm %.2f fF/um2" [expr {[dict get $o tox_m] * 1e9}] [expr {[dict get $o cox_f_m2] * 1e3}]
} -result {1.8916 nm 18.26 fF/um2}

# a copy of the kit's two model files with one line passed through a substitution
proc model_copy {name file re sub} {
    set d [file join $::vdir $name]
    file mkdir $d
    foreach f {sg13g2_moslv_parm.lib cornerMOSlv.lib} {
        set t [slurp [file join $::models $f]]
        if {$f eq $file} { regsub -all -line $re $t $sub t }
        set o [open [file join $d $f] w]; puts -nonewline $o $t; close $o
    }
    return $d
}
foreach {name call pattern} {
    no-folder     {varactor::kit_oxide [file join $::vdir none] tt}  {can't read */sg13g2_moslv_parm.lib}
    no-corner     {varactor::kit_oxide $::models xx}                  {cornerMOSlv.lib has no section mos_xx}
    no-toxo       {varactor::kit_oxide [model_copy no_toxo sg13g2_moslv_parm.lib {\mtoxo(\s*=\s*'1\.9704e-09)} {tox_gone\1}] tt}  {sg13g2_lv_pmos_psp has no toxo*}
    garbled-toxo  {varactor::kit_oxide [model_copy bad_toxo sg13g2_moslv_parm.lib {'1\.9704e-09\*} {'1.97x04e-09*}] tt}        {toxo is not a number: '1.97x04e-09'}
    garbled-corner {varactor::kit_oxide [model_copy bad_corner cornerMOSlv.lib {(sg13g2_lv_pmos_toxo\s*=\s*)0\.9600} {\1o.96}] ff} {sg13g2_lv_pmos_toxo of mos_ff is not a number: 'o.96'}
} {
    test oxide-refuse-$name "the oxide's reader fails: $name" -body {
        list [catch $call msg] [string match $pattern $msg]
    } -result {1 1}
}

test corner-vcm "vcm of the specification's corners" -body {
    list [varactor::corner_param $::limits ff_slowrc_70c vcm] [varactor::corner_param $::limits tt vcm]
} -result {0.5 0.55}
test corner-missing "an unknown corner and an unknown parameter fail" -body {
    list [catch {varactor::corner_param $::limits nocorner vcm} a] $a [catch {varactor::corner_param $::limits tt vnone} b] $b
} -result {1 {*/biquad.limits.toml has no corner nocorner} 1 {corner tt has no parameter vnone}} -match glob

# ---- the judge's limits -------------------------------------------------------------------

set ::base_figs {c_low_ff 60 c_midlow_ff 55 c_vcm_ff 50 c_midhigh_ff 60 c_high_ff 120 ig_low_pa 0.6 ig_high_pa -7.0 c_inv_ff 250 c_acc_ff 240}
set ::base_hand {cox_wl_f 350e-15 ig_high_a -7.0e-12 tol 0.2 gm2 1.2e-9 gm3 1.2e-9 gm4 1.8e-9 pair_bp_a 1.0e-12 pair_lp_a 0.4e-12 i_ota_min_a 200e-12}
proc judged {figs hand} {
    set f $::base_figs; set h $::base_hand
    foreach {k v} $figs { dict set f $k $v }
    foreach {k v} $hand { dict set h $k $v }
    return [varactor::judge $f $h]
}
proc fails {figs {hand {}}} { return [dict get [judged $figs $hand] fails] }

test judge-base "the base case passes; by hand: offset (1 + 1.5) 7 pA / 1.2 nS = 14.58 mV, bp share 8 / 20 pA" -body {
    set r [judged {} {}]
    list [dict get $r fails] [format %.2f [expr {[dict get $r offset_high_v] * 1e3}]] [format %.3f [dict get $r share_bp]] \
        [format %.3f [dict get $r share_lp]] [format %.3f [dict get $r ratio_c_inv_ff]]
} -result {{} 14.58 0.400 0.370 0.714}

# Cox W L = 350 fF: the limits 0.55 and 1.05 are 192.5 and 367.5 fF
foreach {name figs ok} {
    cox-low-in   {c_inv_ff 192.6}  1
    cox-low-out  {c_inv_ff 192.4}  0
    cox-high-in  {c_acc_ff 367.4}  1
    cox-high-out {c_acc_ff 367.6}  0
    range-over   {c_high_ff 250.1} 0
    range-zero   {c_vcm_ff 0}      0
} {
    test judge-$name "C limits: $figs" -body {
        expr {[llength [fails $figs]] == 0}
    } -result $ok
}
# the greatest of c_inv and c_acc bounds the range, in both orders
test judge-cref-orders "a range C between c_acc and c_inv passes with either the greater" -body {
    list [fails {c_high_ff 245 c_inv_ff 250 c_acc_ff 240}] [fails {c_high_ff 245 c_inv_ff 240 c_acc_ff 250}]
} -result {{} {}}

# gate current: 7.0 pA predicted, 20%: 5.6 to 8.4 pA
foreach {name figs ok} {
    ig-in-high   {ig_high_pa -8.39} 1
    ig-out-high  {ig_high_pa -8.41} 0
    ig-in-low    {ig_high_pa -5.61} 1
    ig-out-low   {ig_high_pa -5.59} 0
    ig-sense     {ig_high_pa 7.0 ig_low_pa -0.6} 0
    ig-low-sense {ig_low_pa -0.6} 0
} {
    test judge-$name "gate current: $figs" -body {
        expr {[llength [fails $figs]] == 0}
    } -result $ok
}

# share: 10% of 80 pA is 8 pA; the worst end 7 pA plus the pairs' 1 pA (bp) or 0.4 pA (lp)
foreach {name figs hand ok} {
    share-in      {}                 {i_ota_min_a 80.01e-12} 1
    share-out     {}                 {i_ota_min_a 79.99e-12} 0
    share-lp-out  {}                 {i_ota_min_a 74e-12 pair_bp_a 0 pair_lp_a 0.41e-12} 0
    share-lp-in   {}                 {i_ota_min_a 74.2e-12 pair_bp_a 0 pair_lp_a 0.41e-12} 1
} {
    test judge-$name "share: $hand" -body {
        expr {[llength [fails $figs $hand]] == 0}
    } -result $ok
}
test judge-worst-end "the larger end counts in the share, in both orders" -body {
    set a [judged {ig_low_pa 7.5 ig_high_pa -7.0} {i_ota_min_a 84.9e-12}]
    set b [judged {ig_low_pa 0.6 ig_high_pa -7.5} {i_ota_min_a 84.9e-12 ig_high_a -7.5e-12}]
    list [format %.3g [dict get $a ig_worst_a]] [expr {[dict get $a share_bp] > 1}] [format %.3g [dict get $b ig_worst_a]] [expr {[dict get $b share_bp] > 1}]
} -result {7.5e-12 1 7.5e-12 1}

foreach {name figs hand pattern} {
    no-figure      {c_acc_ff {}}       {}                {c_acc_ff is not a number: ''}
    garbled-figure {ig_low_pa 0.6pA}   {}                {ig_low_pa is not a number: '0.6pA'}
    nan-figure     {c_vcm_ff nan}      {}                {c_vcm_ff is not a number: 'nan'}
    garbled-hand   {}                  {gm3 fast}        {gm3 is not a number: 'fast'}
    zero-gm        {}                  {gm2 0}           {hand value gm2 is not positive: 0}
    bad-tol        {}                  {tol 1.5}         {tolerance 1.5 is not between 0 and 1}
} {
    test judge-refuse-$name "the judge fails on $name" -body {
        list [catch {judged $figs $hand} msg] $msg
    } -result [list 1 $pattern]
}
test judge-missing "a figure or a hand value left out fails" -body {
    set f $::base_figs; dict unset f c_inv_ff
    set h $::base_hand; dict unset h pair_lp_a
    list [catch {varactor::judge $f $::base_hand} a] $a [catch {varactor::judge $::base_figs $h} b] $b
} -result {1 {no figure c_inv_ff} 1 {no hand value pair_lp_a}}

test parse-missing "the driver's output without a figure fails, and a garbled one" -body {
    set ok [join [lmap {k v} $::base_figs {string cat "$k = $v"}] \n]
    list [catch {varactor::parse [string map {"c_acc_ff = 240" ""} $ok]} a] $a \
         [catch {varactor::parse [string map {"c_acc_ff = 240" "c_acc_ff = 2x40"} $ok]} b] $b \
         [dict get [varactor::parse $ok] c_acc_ff]
} -result {1 {the bench printed no c_acc_ff} 1 {c_acc_ff is not a number: '2x40'} 240}

# ---- the extracted varactor ---------------------------------------------------------------

set ::extracted [file join $::root build extracted varactor.spice]
set ::ext_status [catch {exec sh -c "cd [list $::root] && signoff extract signoff/biquad.toml varactor 2>&1"} ::ext_out]
test varactor-extracted "signoff extracts varactor" -body {
    list $::ext_status [file exists $::extracted]
} -result {0 1}

proc run_bench {netlist header vcm dir} {
    set keep {}
    foreach {k v} [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR [file join $::vdir $dir]] {
        if {[info exists ::env($k)]} { dict set keep $k $::env($k) }
        set ::env($k) $v
    }
    set st [catch {exec tclsh [file join $::root benches run.tcl] varactor -set vcm=$vcm 2>@1} out]
    foreach k {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} { unset ::env($k) }
    dict for {k v} $keep { set ::env($k) $v }
    if {$st} { error "the bench failed: $out" }
    return [varactor::parse $out]
}

# the hand values at a corner, code 0: Cox W L of the corner's oxide, the gate current that
# the hand analysis predicts, gm of design/sizes.tcl's predicted figures, and the pairs'
# gate currents and the smallest OTA current of the analysis at the committed sizes
size::load_tech [size::read_techfit $::fit]
set ::res [size::analyse [dict get $sizes design cap_unit units_per_integrator] [dict get $sizes design slices ota1]]
set ::pv [dict get $sizes pred gate_varactor_ff70]
set ::dv [dict get $sizes design vctrl_range hi_from_vcm]
proc hand_at {corner mos} {
    global sizes
    set wl [expr {[dict get $sizes varactor w] * [dict get $sizes varactor l] * 1e-12}]
    set p [dict get $sizes predicted $corner.code0]
    set g [size::gate_currents [size::pt $::res $corner 0] $::dv]
    return [dict create cox_wl_f [expr {[dict get [varactor::kit_oxide $::models $mos] cox_f_m2] * $wl}] \
        ig_high_a [dict get $::pv ig] tol [dict get $::pv tol] \
        gm2 [dict get $p gm_ota2] gm3 [dict get $p gm_ota3] gm4 [dict get $p gm_ota4] \
        pair_bp_a [dict get $g bp.pair] pair_lp_a [dict get $g lp.pair] i_ota_min_a [dict get $g i_ota_min]]
}

test varactor-pred-point "the hand analysis's prediction is at the top of the range: vcm 0.5 V of ff 70 C, the well vcm + hi_from_vcm" -body {
    list [expr {[dict get $::pv vg] == [varactor::corner_param $::limits ff_slowrc_70c vcm]}] \
         [expr {abs([dict get $::pv vwell] - [dict get $::pv vg] - $::dv) < 1e-9}]
} -result {1 1}

set ::f70 {}
set ::ftt {}
if {!$::ext_status} {
    catch {set ::f70 [run_bench $::extracted [file join $::root tests cases bench ff70.sp] [dict get $::pv vg] ff70]} ::f70_err
    catch {set ::ftt [run_bench $::extracted [file join $::root tests cases bench tt.sp] [varactor::corner_param $::limits tt vcm] tt]} ::ftt_err
}

proc report_c {tag f h r} {
    puts [format "VARACTOR %s C (fF) at vcm%+g %.1f, %+g %.1f, vcm %.1f, %+g %.1f, %+g %.1f; inversion %.1f, accumulation %.1f; Cox W L %.1f (inversion %.3f of it)" \
        $tag $::dv_low [dict get $f c_low_ff] [expr {$::dv_low / 2}] [dict get $f c_midlow_ff] [dict get $f c_vcm_ff] \
        [expr {$::dv / 2}] [dict get $f c_midhigh_ff] $::dv [dict get $f c_high_ff] [dict get $f c_inv_ff] [dict get $f c_acc_ff] \
        [expr {[dict get $h cox_wl_f] * 1e15}] [dict get $r ratio_c_inv_ff]]
}
proc report_ig {tag f h r} {
    puts [format "VARACTOR %s gate current %.3g pA (low end), %.3g pA (high end; hand %.3g pA, %.3f of it); lp offset %.2f mV and %.2f mV; share bp %.3f, lp %.3f" \
        $tag [dict get $f ig_low_pa] [dict get $f ig_high_pa] [expr {[dict get $h ig_high_a] * 1e12}] [dict get $r ig_ratio] \
        [expr {[dict get $r offset_low_v] * 1e3}] [expr {[dict get $r offset_high_v] * 1e3}] [dict get $r share_bp] [dict get $r share_lp]]
}
set ::dv_low [dict get $sizes design vctrl_range lo_from_vcm]

foreach corner {ff_slowrc_70c ff_fastrc_70c} {
    test varactor-ff70-$corner "the extracted varactor at ff 70 C, with $corner's gm and currents: within every limit" -body {
        if {![llength $::f70]} { return "no run: $::f70_err" }
        set h [hand_at $corner ff]
        set r [varactor::judge $::f70 $h]
        if {$corner eq "ff_slowrc_70c"} { report_c ff70 $::f70 $h $r }
        report_ig $corner $::f70 $h $r
        dict get $r fails
    } -result {}
}

# C at tt against Cox W L at tt (the gate current's limits are for ff 70 C and are not judged here)
test varactor-tt "the extracted varactor at tt: C in inversion and accumulation within 0.55 to 1.05 of Cox W L" -body {
    if {![llength $::ftt]} { return "no run: $::ftt_err" }
    set h [hand_at tt tt]
    set r [varactor::judge $::ftt $h]
    report_c tt $::ftt $h $r
    lsearch -all -inline [dict get $r fails] c_*
} -result {}

# a factor of 2 in C or in the gate current, either way, fails
foreach {name scale keys} {
    c-double 2.0 {c_inv_ff c_acc_ff}  c-half 0.5 {c_inv_ff c_acc_ff}
    ig-double 2.0 {ig_high_pa}        ig-half 0.5 {ig_high_pa}
} {
    test varactor-factor2-$name "the ff 70 C figures with $keys times $scale fail" -body {
        if {![llength $::f70]} { return "no run: $::f70_err" }
        set f $::f70
        foreach k $keys { dict set f $k [expr {[dict get $f $k] * $scale}] }
        expr {[llength [dict get [varactor::judge $f [hand_at ff_slowrc_70c ff]] fails]] > 0}
    } -result 1
}

cleanupTests
