# The technology fit: one fresh run, its refusals of damaged copies, and the committed CSV.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root design fitlib.tcl]

set ::fitcmd [file join $::root design fit.tcl]
set ::tfrun [file join $::testdir techfit]
set ::tfcsv [file join $::testdir techfit.csv]
set ::committed [file join $::root design techfit.csv]
set ::tfcorners {tt 27 ff 0 ff 70 ss 0 ss 70}
set ::tfnoisy {nstk nlong pmir ppair pm pl}
file delete -force $::tfcsv
set ::tfrc [catch {exec tclsh $::fitcmd -run $::tfrun -o $::tfcsv 2>@1} ::tfout]

# ---- helpers

# A synthetic EKV sweep: |Vgs| from 0 to 0.7 V by 5 mV (or by step).
proc ekv_sweep {n is vt0 tc {step 0.005}} {
    set ut [fit::ut $tc]
    set V {}; set I {}
    for {set k 0} {$k * $step <= 0.7 + 1e-9} {incr k} {
        set v [expr {$k * $step}]
        lappend V $v
        lappend I [expr {$is * pow(log(1.0 + exp(($v - $vt0)/(2.0*$n*$ut))), 2)}]
    }
    return [list $V $I]
}

proc within {got want rel} {
    expr {abs($got - $want) <= $rel * abs($want)}
}

# fit.tcl on a copy of the simulated run, damaged by a script run in the copy's folder.
# Returns {exit-code output csv-written}.
proc fit_damaged {name damage {envs {}}} {
    set dir [file join $::testdir techfit_bad $name]
    file delete -force $dir
    file mkdir [file dirname $dir]
    file copy $::tfrun $dir
    set here [pwd]
    cd $dir
    eval $damage
    cd $here
    set out [file join $::testdir techfit_bad $name.csv]
    file delete -force $out
    set saved {}
    dict for {k v} $envs { dict set saved $k $::env($k); set ::env($k) $v }
    set rc [catch {exec tclsh $::fitcmd -from $dir -o $out 2>@1} msg]
    dict for {k v} $saved { set ::env($k) $v }
    list $rc $msg [file exists $out]
}

proc edit_file {file map} {
    set t [slurp $file]
    set u [string map $map $t]
    if {$u eq $t} { error "edit_file: nothing to change in $file" }
    set f [open $file w]; puts -nonewline $f $u; close $f
}

# Rows of a techfit CSV: a dict "device,corner,temp_c,quantity" -> {value unit}, in order.
proc read_csv {file} {
    set lines [split [string trimright [slurp $file] \n] \n]
    set r [dict create]
    foreach line [lrange $lines 2 end] {
        set f [split $line ,]
        if {[llength $f] != 6} { error "not six fields: $line" }
        lassign $f d c t q v u
        if {![string is double -strict $v]} { error "not a number: $line" }
        dict set r "$d,$c,$t,$q" [list $v $u]
    }
    return $r
}

# The noise rows at every corner: a list of what is missing or out of the sanity bounds
# (kf positive, af 0.7 to 1.3, shot_ratio 0.5 to 3, the bias 1 nA within 1 %).
proc noise_problems {rows} {
    set bad {}
    foreach {c t} $::tfcorners {
        foreach d $::tfnoisy {
            foreach q {vgs_nz id_nz kf_vg1hz_um2 af shot_ratio nz_resid} {
                set k $d,$c,$t,$q
                if {![dict exists $rows $k]} { lappend bad "missing $k"; continue }
                set v [lindex [dict get $rows $k] 0]
                if {![fit::isnum $v]} { lappend bad "not a number $k"; continue }
                switch -- $q {
                    kf_vg1hz_um2 { if {!($v > 0)} { lappend bad "not positive $k" } }
                    af           { if {!($v >= 0.7 && $v <= 1.3)} { lappend bad "out of 0.7 to 1.3 $k" } }
                    shot_ratio   { if {!($v >= 0.5 && $v <= 3.0)} { lappend bad "out of 0.5 to 3 $k" } }
                    id_nz        { if {!($v >= 0.99e-9 && $v <= 1.01e-9)} { lappend bad "not 1 nA $k" } }
                }
            }
        }
    }
    return $bad
}

# The fixed row list, written out here apart from design/fit.tcl.
proc expected_rows {} {
    set rows {}
    set vds {0.02 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.1}
    foreach {c t} $::tfcorners {
        foreach d {nstk nlong pmir ppair pm pl nstk40 pl4} {
            foreach {q u} {n 1 n_slope 1 ispec A vt0 V ekv_resid 1 i0 A vgs_vds V} { lappend rows "$d,$c,$t,$q" $u }
            foreach v $vds { lappend rows "$d,$c,$t,irel_vds_$v" 1 }
            lappend rows "$d,$c,$t,lambda" 1/V
        }
        for {set k -12} {$k <= 12} {incr k} { lappend rows "pgate,$c,$t,[format jg_v%+.2f [expr {$k*0.05}]]" A/um2 }
        for {set k 0} {$k <= 12} {incr k} { lappend rows "ngate,$c,$t,[format jg_v%+.2f [expr {$k*0.05}]]" A/um2 }
        for {set k -12} {$k <= 12} {incr k} { lappend rows "pgate_edge,$c,$t,[format jw_v%+.2f [expr {$k*0.05}]]" A/um }
        for {set k 0} {$k <= 12} {incr k} { lappend rows "ngate_edge,$c,$t,[format jw_v%+.2f [expr {$k*0.05}]]" A/um }
        foreach d $::tfnoisy {
            foreach {q u} {vgs_nz V id_nz A kf_vg1hz_um2 V^2*um2/Hz af 1 shot_ratio 1 nz_resid 1} { lappend rows "$d,$c,$t,$q" $u }
        }
    }
    foreach {q u} {avt_nmos V*um abeta_nmos 1*um avt_pmos V*um abeta_pmos 1*um} { lappend rows "mismatch,any,any,$q" $u }
    foreach c {typ wcs bcs} { lappend rows "rppd,$c,any,rsh" ohm/sq }
    lappend rows rppd,any,any,tc1 1/K rppd,any,any,tc2 1/K^2 rppd,any,any,dw um rppd,any,any,rzspec ohm*um
    foreach c {typ wcs bcs} { lappend rows "cmim,$c,any,carea" F/um2 }
    lappend rows cmim,any,any,cjsw F/um
    return $rows
}

# ---- (a) the fitting procedures on hand-made curves

test techfit-ekv-hand "the model at Vgs = VT0 is Ispec ln^2(2) = 0.480453 Ispec (by hand)" -body {
    within [fit::ekv_i 0.35 1e-7 0.35 1.3 [fit::ut 27]] 0.480453e-7 1e-5
} -result 1

foreach {name n is vt0 tc} {
    mid  1.35 1e-7  0.35 27
    low  1.20 3e-8  0.20 70
    high 1.50 5e-7  0.45 0
} {
    test techfit-ekv-$name "n, Ispec, VT0 recovered within 2% from a synthetic EKV sweep, both orders ($name)" -body {
        lassign [ekv_sweep $n $is $vt0 $tc] V I
        set out {}
        foreach {vv ii} [list $V $I [lreverse $V] [lreverse $I]] {
            set e [fit::ekv $vv $ii $tc]
            lappend out [within [dict get $e n] $n 0.02] [within [dict get $e ispec] $is 0.02] \
                [within [dict get $e vt0] $vt0 0.02] [expr {[dict get $e resid] < 0.001}]
        }
        set out
    } -result {1 1 1 1 1 1 1 1}
}

test techfit-ekv-few "19 points are too few, 20 are enough (25 mV steps)" -body {
    lassign [ekv_sweep 1.3 1e-7 0.25 27 0.025] V I
    set a [catch {fit::ekv [lrange $V 0 18] [lrange $I 0 18] 27} m]
    set b [catch {fit::ekv [lrange $V 0 19] [lrange $I 0 19] 27}]
    list $a [string match "*too few points*" $m] $b
} -result {1 1 0}

test techfit-ekv-short "a sweep that stops short of IC = 1 is refused" -body {
    lassign [ekv_sweep 1.3 1e-7 0.6 27] V I
    list [catch {fit::ekv [lrange $V 0 100] [lrange $I 0 100] 27} m] [string match "*IC = 1*" $m]
} -result {1 1}

test techfit-ekv-bad "a zero current or a word among the numbers is refused" -body {
    lassign [ekv_sweep 1.3 1e-7 0.35 27] V I
    set a [catch {fit::ekv $V [lreplace $I 7 7 0.0] 27} m1]
    set b [catch {fit::ekv $V [lreplace $I 7 7 x1e-9] 27} m2]
    list $a [string match "*not positive*" $m1] $b [string match "*not a number*" $m2]
} -result {1 1 1 1}

test techfit-resid-limit "the residual limit 0.3: 0.3001 is refused, 0.2999 passes" -body {
    list [catch {fit::check_resid {resid 0.3001}}] [catch {fit::check_resid {resid 0.2999}}]
} -result {1 0}

test techfit-flicker "A, af, floor recovered from a synthetic spectrum, both orders" -body {
    set F {}; set S {}
    for {set k 0} {$k <= 50} {incr k} {
        set f [expr {0.1 * pow(10, $k/10.0)}]
        lappend F $f
        lappend S [expr {2e-12 * pow($f, -0.85) + 5e-14}]
    }
    set out {}
    foreach {ff ss} [list $F $S [lreverse $F] [lreverse $S]] {
        set r [fit::flicker $ff $ss]
        lappend out [within [dict get $r a] 2e-12 0.001] [within [dict get $r af] 0.85 0.001] \
            [within [dict get $r b] 5e-14 0.001]
    }
    set out
} -result {1 1 1 1 1 1}

test techfit-flicker-few "9 spectrum points are too few" -body {
    set F {1 2 3 4 5 6 7 8 9}; set S {9 8 7 6 5 4 3 2 1}
    list [catch {fit::flicker $F $S} m] [string match "*too few points*" $m]
} -result {1 1}

test techfit-kit-expr "a kit parameter given as an expression is evaluated; anything else is refused" -body {
    list [fit::numeric 0.9*1.5E-15 t] [catch {fit::numeric {[exit 3]} t}] [catch {fit::numeric agauss(0,1,1) t}]
} -result {1.35e-15 1 1}

# ---- (b) broken input: exit 1, a message naming it, no CSV

test techfit-run "the simulated run for this file succeeded" -body {
    list $::tfrc [file exists $::tfcsv]
} -result {0 1}

test techfit-from-same "fitting the same run again with -from gives the same CSV" -body {
    lassign [fit_damaged same {}] rc msg wrote
    list $rc [expr {[slurp [file join $::testdir techfit_bad same.csv]] eq [slurp $::tfcsv]}]
} -result {0 1}

test techfit-missing-file "a missing output file" -body {
    lassign [fit_damaged missing {file delete tt_27/idvg_n_vd0.6.dat}] rc msg wrote
    list $rc [regexp {FAIL missing file \S*tt_27/idvg_n_vd0.6.dat} $msg] $wrote
} -result {1 1 0}

test techfit-missing-folder "a missing run folder" -body {
    lassign [fit_damaged nofolder {file delete -force ss_0}] rc msg wrote
    list $rc [string match "*missing run folder*ss_0*" $msg] $wrote
} -result {1 1 0}

test techfit-garbled-number "a garbled number in a data file" -body {
    lassign [fit_damaged garbled {edit_file ff_70/jg_pgate.dat {" 3.00000000e-01 " " 3.0000.000e-01 "}}] rc msg wrote
    list $rc [string match "*jg_pgate.dat line *not a number*" $msg] $wrote
} -result {1 1 0}

test techfit-garbled-header "a data file of other vectors" -body {
    lassign [fit_damaged header {edit_file tt_27/idvg_p_vd0.2.dat {id_ppair id_pother}}] rc msg wrote
    list $rc [string match "*idvg_p_vd0.2.dat line 1: header*" $msg] $wrote
} -result {1 1 0}

test techfit-few-points "a sweep cut short" -body {
    lassign [fit_damaged short {
        set t [split [slurp ss_0/idvg_p_vd0.3.dat] \n]
        set f [open ss_0/idvg_p_vd0.3.dat w]; puts $f [join [lrange $t 0 59] \n]; close $f
    }] rc msg wrote
    list $rc [string match "*idvg_p_vd0.3.dat: 59 points, 141 expected*" $msg] $wrote
} -result {1 1 0}

test techfit-gate-parting "the gate current parted into area and edge terms: known terms come back (hand calculation)" -body {
    # every point of ff 70 C's PMOS gate file rewritten as I(10 x 10) = 100 jg + 10 jw and
    # I(10 x 1) = 10 jg + 10 jw with jg = -2e-13 A/um2 and jw = -4e-13 A/um
    lassign [fit_damaged parting {
        set lines [split [string trimright [slurp ff_70/jg_pgate.dat] \n] \n]
        set o [list [lindex $lines 0]]
        foreach l [lrange $lines 1 end] {
            set v [lindex $l 0]
            lappend o [format " %.8e  %.8e  %.8e " $v [expr {100 * -2e-13 + 10 * -4e-13}] [expr {10 * -2e-13 + 10 * -4e-13}]]
        }
        set f [open ff_70/jg_pgate.dat w]; puts $f [join $o \n]; close $f
    }] rc msg wrote
    set r [read_csv [file join $::testdir techfit_bad parting.csv]]
    list $rc [within [lindex [dict get $r pgate,ff,70,jg_v+0.30] 0] -2e-13 1e-4] \
        [within [lindex [dict get $r pgate_edge,ff,70,jw_v+0.30] 0] -4e-13 1e-4] \
        [within [lindex [dict get $r pgate_edge,ff,70,jw_v-0.20] 0] -4e-13 1e-4]
} -result {0 1 1 1}

test techfit-garbled-log "a garbled bias line in a run's log" -body {
    lassign [fit_damaged badlog {edit_file tt_27/techfit.log {"NZVGS nstk " "NZVGS nstk ?"}}] rc msg wrote
    list $rc [string match "*techfit.log line *can't parse*NZVGS nstk*" $msg] $wrote
} -result {1 1 0}

test techfit-unended "a run that did not end" -body {
    lassign [fit_damaged unended {edit_file ff_0/techfit.log {"TECHFIT END" "TECHFIT HALT"}}] rc msg wrote
    list $rc [string match "*ff_0/techfit.log: the run did not end*" $msg] $wrote
} -result {1 1 0}

test techfit-missing-noise "a missing noise spectrum at a corner other than tt 27 C" -body {
    lassign [fit_damaged nonoise {file delete ss_70/nz_pm_id.dat}] rc msg wrote
    list $rc [regexp {FAIL missing file \S*ss_70/nz_pm_id.dat} $msg] $wrote
} -result {1 1 0}

test techfit-missing-bias "a run's log without the bias line of one device" -body {
    lassign [fit_damaged nobias {
        set t [split [slurp ff_0/techfit.log] \n]
        set f [open ff_0/techfit.log w]; puts $f [join [lsearch -all -inline -not $t "NZID pm *"] \n]; close $f
    }] rc msg wrote
    list $rc [string match "*ff_0/techfit.log: no NZID line for pm*" $msg] $wrote
} -result {1 1 0}

test techfit-nzfail "a noise bias that the deck could not find" -body {
    lassign [fit_damaged nzfail {edit_file ss_0/techfit.log {"NZVGS pl " "NZFAIL pl I_D stays below 1 nA "}}] rc msg wrote
    list $rc [string match "*ss_0/techfit.log: noise bias of pl: I_D stays below 1 nA*" $msg] $wrote
} -result {1 1 0}

test techfit-ngspice-error "an ngspice error line in a run's log" -body {
    lassign [fit_damaged ngerror {
        set f [open ss_0/techfit.log a]; puts $f "Error: no such vector jg_ngate"; close $f
    }] rc msg wrote
    list $rc [string match "*ss_0/techfit.log line *Error: no such vector*" $msg] $wrote
} -result {1 1 0}

test techfit-nokit "a PDK_ROOT without the kit's model files" -body {
    file mkdir [file join $::testdir nokit]
    lassign [fit_damaged nokit {} [list PDK_ROOT [file join $::testdir nokit]]] rc msg wrote
    list $rc [string match "*missing model file*" $msg] $wrote
} -result {1 1 0}

test techfit-option "an unknown option fails and gives the usage; -help gives it and exits 0" -body {
    set a [catch {exec tclsh $::fitcmd -jobs 4 2>@1} m1]
    set b [catch {exec tclsh $::fitcmd -help 2>@1} m2]
    list $a [string match "*unknown option '-jobs'*usage: *-run DIR*-from DIR*-o FILE*" $m1] \
        $b [string match "usage: *-run DIR*-from DIR*-o FILE*" $m2]
} -result {1 1 0 1}

# ---- (c) the committed CSV

test techfit-csv-generator "the committed CSV's first line names its generator; then the header" -body {
    lrange [split [slurp $::committed] \n] 0 1
} -result {{# generated by design/fit.tcl from design/techfit.sp (ngspice 45, IHP SG13G2 models under PDK_ROOT); do not edit} device,corner,temp_c,quantity,value,unit}

test techfit-csv-rows "the committed CSV has every expected row with its unit, and no other" -body {
    set got [read_csv $::committed]
    set want [expected_rows]
    set bad {}
    foreach {k u} $want {
        if {![dict exists $got $k]} { lappend bad "missing $k"; continue }
        if {[lindex [dict get $got $k] 1] ne $u} { lappend bad "unit of $k" }
    }
    foreach k [dict keys $got] { if {![dict exists $want $k]} { lappend bad "extra $k" } }
    list [llength $bad] [lrange $bad 0 4] [dict size $got]
} -result {0 {} 1375}

test techfit-csv-sense "the committed figures make sense: n 1 to 2, the stack leaks less than the long NMOS, af near 1" -body {
    set r [read_csv $::committed]
    set out {}
    foreach d {nstk nlong pmir ppair pm pl} {
        set n [lindex [dict get $r $d,tt,27,n] 0]
        lappend out [expr {$n > 1.0 && $n < 2.0}]
    }
    lappend out [expr {[lindex [dict get $r nstk,tt,27,i0] 0] * 10 < [lindex [dict get $r nlong,tt,27,i0] 0]}]
    lappend out [within [lindex [dict get $r nlong,tt,27,af] 0] 1.0 0.1]
    set out
} -result {1 1 1 1 1 1 1 1}

test techfit-noise-rows "the noise rows exist at every corner and make sense, committed and fresh" -body {
    list [noise_problems [read_csv $::committed]] [noise_problems [read_csv $::tfcsv]]
} -result {{} {}}

test techfit-noise-bounds "a value just past each noise bound fails; the bound itself passes" -body {
    set base [read_csv $::committed]
    set out {}
    foreach {k v} {
        nstk,ff,0,kf_vg1hz_um2 0       nstk,ff,0,kf_vg1hz_um2 -1e-10  nstk,ff,0,kf_vg1hz_um2 1e-30
        pl,ss,70,af 0.6999             pl,ss,70,af 0.7                pl,ss,70,af 1.3
        pl,ss,70,af 1.3001
        pmir,ff,70,shot_ratio 0.4999   pmir,ff,70,shot_ratio 0.5      pmir,ff,70,shot_ratio 3.0
        pmir,ff,70,shot_ratio 3.0001
        nlong,ss,0,id_nz 0.9899e-9     nlong,ss,0,id_nz 0.99e-9       nlong,ss,0,id_nz 1.01e-9
        nlong,ss,0,id_nz 1.0101e-9
    } {
        set r $base
        dict set r $k [list $v 1]
        lappend out [llength [noise_problems $r]]
    }
    set out
} -result {1 1 0 1 0 0 1 1 0 0 1 1 0 0 1}

test techfit-noise-garbled "a missing, garbled or NaN noise row fails, and a corner without noise rows" -body {
    set base [read_csv $::committed]
    set out {}
    set r $base; dict unset r pl,ss,70,kf_vg1hz_um2
    lappend out [noise_problems $r]
    set r $base; dict set r nstk,tt,27,af {1.0.0 1}
    lappend out [noise_problems $r]
    set r $base; dict set r pm,ff,0,shot_ratio {NaN 1}
    lappend out [noise_problems $r]
    set r $base
    foreach k [dict keys $r *,ss,70,*_nz] { dict unset r $k }
    lappend out [llength [noise_problems $r]]
} -result {{{missing pl,ss,70,kf_vg1hz_um2}} {{not a number nstk,tt,27,af}} {{not a number pm,ff,0,shot_ratio}} 12}

test techfit-noise-below-zero "nlong passes more than 1 nA at Vgs = 0 at ff 70 C, so its bias is found below 0 V" -body {
    set r [read_csv $::committed]
    list [expr {[lindex [dict get $r nlong,ff,70,i0] 0] > 1e-9}] [expr {[lindex [dict get $r nlong,ff,70,vgs_nz] 0] < 0}]
} -result {1 1}

# ---- (d) the re-run reproduces the committed CSV

test techfit-rerun "a fresh run reproduces the committed CSV within 1e-3 relative on every value" -body {
    set a [read_csv $::committed]
    set b [read_csv $::tfcsv]
    set bad {}
    if {[dict keys $a] ne [dict keys $b]} { lappend bad "rows differ" }
    dict for {k vu} $a {
        if {![dict exists $b $k]} continue
        set x [lindex $vu 0]; set y [lindex [dict get $b $k] 0]
        if {abs($x - $y) > 1e-3 * max(abs($x), abs($y))} { lappend bad "$k: $x vs $y" }
    }
    list [llength $bad] [lrange $bad 0 4]
} -result {0 {}}

test techfit-run-folders "one run folder a corner and no other, each deck generated, one thread" -body {
    set out [list [lsort [glob -tails -directory $::tfrun *]]]
    foreach c {tt_27 ff_0 ff_70 ss_0 ss_70} {
        set deck [slurp [file join $::tfrun $c techfit.sp]]
        lappend out [string match "* Generated by design/fit.tcl*" [lindex [split $deck \n] 0]] \
            [string match "*set num_threads=1*" $deck] [file exists [file join $::tfrun $c .spiceinit]]
    }
    set out
} -result {{ff_0 ff_70 ss_0 ss_70 tt_27} 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

cleanupTests
