# The varactor gate-current study (cited in "Second review of the plan", case 3), run again
# and held to the plan's own figure: the plan gives 0.6 nA for this varactor at tt, 27 C,
# with its gate at 0.55 V and its well at 1.2 V (bounds +-30%, which a factor of 2 breaks).
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc study {} {
    set out [exec sh -c "cd [list $::root] && tclsh design/study/varactor_gate_current.tcl 2>&1"]
    set r [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(mos_\w+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> c t vcm vc ig]} {
            dict set r "$c $t [format %.2f $vc]" $ig
        }
    }
    return $r
}

set ::study [study]

test study-points "every case of the study gives its points" -body {
    dict size $::study
} -result 13

test study-plan-figure "tt, well at 1.2 V: the plan's 0.6 nA within 30%" -body {
    set ig [expr {abs([dict get $::study "mos_tt 27 1.20"])}]
    expr {$ig > 420 && $ig < 780}
} -result 1

test study-zero "no current with every pin at one voltage" -body {
    expr {abs([dict get $::study "mos_ff 70 0.50"]) < 1e-3}
} -result 1

test study-sense "the current grows with the oxide voltage and from tt to ff, 70 C" -body {
    set tt [expr {abs([dict get $::study "mos_tt 27 0.85"])}]
    set ff [expr {abs([dict get $::study "mos_ff 70 0.80"])}]
    set big [expr {abs([dict get $::study "mos_tt 27 1.20"])}]
    list [expr {$ff > $tt}] [expr {$big > $tt}]
} -result {1 1}

cleanupTests
