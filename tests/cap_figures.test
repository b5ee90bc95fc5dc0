# The cap figures of cap_int (checks/cap_figures.tcl): small netlists, limits from both
# sides, bad inputs; then signoff's extraction of the built cap_int against the hand
# calculation and against an ngspice AC run of the same netlist.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks cap_figures.tcl]

set cases [file join $::root tests cases cap_figures]
set carea 1.5e-15
set cjsw 4e-17

proc net {c1_extra c2_extra} {
    return ".subckt cap_int C1 C2 VSS\nX0 C1 VSS cap_cmim l=20u w=20u\nX1 C2 VSS cap_cmim l=20u w=20u\n\
        Cw1 C1 VSS ${c1_extra}f\nCw2 C2 VSS ${c2_extra}f\n.ends\n"
}
proc figs {text} {
    capfig::figures [capfig::read_netlist $text $::carea $::cjsw]
}
proc fF {v} { format %.2f [expr {$v * 1e15}] }

test numbers "SPICE numbers with their scale letters" -body {
    lmap t {20u 1.5e-15 7.9f 0.2p 2meg 1k 3} { format %.6g [capfig::number $t] }
} -result {2e-05 1.5e-15 7.9e-15 2e-13 2e+06 1000 3}

test number-garbled "a value that is no number fails" -body {
    capfig::number 2x0u
} -returnCodes error -result {'2x0u' is not a number}

# By hand: a 20 x 20 um unit is 1.5 fF/um2 x 400 + 0.04 fF/um x 80 = 603.2 fF, a 10 x 10 one
# 150 + 1.6 = 151.6 fF. C1: 3 units, 200 fF to VSS, 10 fF to C2; C2: the small unit, 100 fF.
test two-plates "MIM, wiring and coupling of each plate, with m and a continued line" -body {
    set f [figs [slurp [file join $cases two.spice]]]
    list [fF [dict get $f C1 mim]] [fF [dict get $f C1 vss]] [fF [dict get $f C1 coupling]] [fF [dict get $f C1 total]] \
        [fF [dict get $f C2 mim]] [fF [dict get $f C2 vss]] [fF [dict get $f C2 total]] [format %.4f [dict get $f ratio]] [dict get $f match]
} -result {1809.60 200.00 10.00 2019.60 151.60 100.00 261.60 7.7202 FAIL}

# The ratio's limit, 0.5%: C1 larger, then C2 larger, just inside and just past.
foreach {name c1 c2 match} {
    c1-inside 2.95 0 PASS   c1-past 3.1 0 FAIL
    c2-inside 0 3.0 PASS    c2-past 0 3.1 FAIL
} {
    test ratio-$name "C1 wiring $c1 fF, C2 wiring $c2 fF: $match" -body {
        dict get [figs [net $c1 $c2]] match
    } -result $match
}

test garbled-line "a line that is neither a MIM nor a capacitor fails, naming it" -body {
    figs [slurp [file join $cases garbled.spice]]
} -returnCodes error -result {line 4 is neither a cap_cmim nor a capacitor: R1 C1 C2 1k}

test no-width "a cap_cmim without its w fails" -body {
    figs ".subckt cap_int C1 C2 VSS\nX0 C1 VSS cap_cmim l=20u\n.ends\n"
} -returnCodes error -result {line 2: the cap_cmim has no w: X0 C1 VSS cap_cmim l=20u}

test bottom-off-vss "a bottom plate off VSS fails" -body {
    figs ".subckt cap_int C1 C2 VSS\nX0 C1 C2 cap_cmim l=20u w=20u\n.ends\n"
} -returnCodes error -match glob -result {line 2: a MIM's bottom plate is on C2, not VSS*}

test no-c2 "a netlist with no MIM on C2 fails" -body {
    figs ".subckt cap_int C1 C2 VSS\nX0 C1 VSS cap_cmim l=20u w=20u\n.ends\n"
} -returnCodes error -result {no cap_cmim has its top plate on C2}

test two-subckts "a netlist of two subcircuits fails" -body {
    figs "[net 0 0][net 0 0]"
} -returnCodes error -result {the netlist holds 2 subcircuits, not one}

test fit-missing-row "a fit without cmim's edge term fails" -body {
    capfig::mim_terms "cmim,typ,any,carea,1.5e-15,F/um2\n" typ
} -returnCodes error -result {the fit holds no cmim carea at typ and cjsw}

test fit-corner "the worst-case corner's area term" -body {
    capfig::mim_terms [slurp [file join $::root design techfit.csv]] wcs
} -result {1.65e-15 4e-17}

test main-missing "a missing netlist exits 2, naming it" -body {
    catch {exec tclsh [file join $::root checks cap_figures.tcl] [file join $cases none.spice] 2>@1} out
    list [lindex $::errorCode 2] $out
} -result {2 {cap_figures: can't read */tests/cases/cap_figures/none.spice*}} -match glob

# ---------------------------------------------------------------------------------------
# The built cap_int, extracted by signoff.

set extracted [file join $::root build extracted cap_int.spice]
catch {exec sh -c "cd [list $::root] && signoff extract signoff/biquad.toml cap_int" 2>@1} extract_out
set built [file exists $extracted]

test extract "signoff extracts cap_int" -body {
    list $built [string match "*wrote build/extracted/cap_int.spice*" $extract_out]
} -result {1 1}

proc built_figures {} {
    lassign [capfig::mim_terms [slurp [file join $::root design techfit.csv]] typ] ca cs
    capfig::figures [capfig::read_netlist [slurp $::extracted] $ca $cs]
}

# By hand: 40 units of 603.2 fF are 24.128 pF a plate; the wiring adds at most 3%.
test hand "C1 and C2 of the extraction lie 0 to 3% above the units by hand, and match within 0.5%" -body {
    source [file join $::root design sizes.tcl]
    set n [dict get $sizes design cap_unit units_per_integrator]
    set s [dict get $sizes design cap_unit side]
    set hand [expr {$n * ($carea * $s * $s + $cjsw * 4 * $s)}]
    set f [built_figures]
    set r {}
    foreach p {C1 C2} {
        set x [expr {[dict get $f $p total] / $hand}]
        lappend r [expr {$x >= 1.0 && $x <= 1.03}]
    }
    lappend r [format %.2f [expr {$hand * 1e12}]] [dict get $f match]
} -result {1 1 24.13 PASS}

# ngspice at 1 kHz on the same netlist, each plate driven alone: the current over 2 pi f C.
test second-simulation "ngspice's C of each plate agrees with the figures within 0.2%" -body {
    set dir [file join $::testdir cap_figures]
    file mkdir $dir
    set deck [string map [list \{netlist\} $::extracted] [slurp [file join $cases ac.sp]]]
    set f [open [file join $dir ac.sp] w]; puts -nonewline $f $deck; close $f
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    catch {exec sh -c "cd [list $dir] && PDK=ihp-sg13g2 ngspice -b ac.sp" 2>@1} out
    set sim [dict create]
    foreach line [split $out \n] {
        if {[regexp {^FIG (c[12]) (\S+)$} [string trim $line] -> k v]} { dict set sim $k $v }
    }
    if {[dict size $sim] != 2} { return "ngspice gave no figures: [string range $out end-400 end]" }
    set fig [built_figures]
    list [expr {abs([dict get $sim c1] / [dict get $fig C1 total] - 1) < 0.002}] \
        [expr {abs([dict get $sim c2] / [dict get $fig C2 total] - 1) < 0.002}]
} -result {1 1}

cleanupTests
