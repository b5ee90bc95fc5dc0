# The hand analysis's levels around the input pairs against the schematic's: OTA1's
# combiner output and common source, every pair's |Vds| over its division's input and every
# tail's, and the headroom budget over both ends of the vcm range.
source [file join [file dirname [file normalize [info script]]] hand.tcl]

size::load_tech [size::read_techfit $::fit]
size_committed

# Within 25%, so that a headroom half or twice the simulated one fails.
proc near {hand sim} { expr {$sim > 0 && abs($hand / $sim - 1) <= 0.25} }

proc at {cn code vcm {iline ""}} {
    set cx [size::corner $cn]
    if {$iline eq ""} { set iline [dict get [size::bias_point $cx $code] i_line] }
    return [size::ota_points $cx $iline $vcm]
}
proc least {o part} {
    set l {}
    foreach k {ota1 ota2 ota3 ota4} { lappend l [dict get $o $k headroom_$part] }
    return [tcl::mathfunc::min {*}$l]
}

# {name hand simulated}: OTA1 alone with ss_slowrc_0c's code-15 line current (18.4 nA into
# the line's 11-column diode), then the filter's op on the schematic at the commit that made
# the OTAs' divisions plain series chains (power-up, then op, at the code and vcm named)
set o [at ss_slowrc_0c 15 0.5 18.4e-9]
set ::rows [list \
    ota1_alone.follower_drop [expr {0.5 - [dict get $o v_comb]}] [expr {0.5 - 0.3286}] \
    ota1_alone.pair_vsg [expr {[dict get $o ota1 v_cs] - [dict get $o v_comb]}] [expr {0.7172 - 0.3286}] \
    ota1_alone.pair_vds [dict get $o ota1 headroom_pair] [expr {0.7172 - 0.3866}]]
foreach {name cn code vcm pair tail} {
    ss0.code11.vcm0.5 ss_slowrc_0c 11 0.5 0.3381 0.4387
    ss0.code11.vcm0.6 ss_slowrc_0c 11 0.6 0.4114 {}
    ss70.code11.vcm0.5 ss_slowrc_70c 11 0.5 0.3689 {}
    tt.code8.vcm0.55 tt 8 0.55 0.4441 {}
} {
    set o [at $cn $code $vcm]
    lappend ::rows $name.least_pair [least $o pair] $pair
    if {$tail ne ""} { lappend ::rows $name.least_tail [least $o tail] $tail }
}
foreach {name cn code vcm v_t1} {
    ss0.code11.vcm0.5 ss_slowrc_0c 11 0.5 0.7152
    ss0.code11.vcm0.6 ss_slowrc_0c 11 0.6 0.7885
    tt.code8.vcm0.55 tt 8 0.55 0.7336
} {
    lappend ::rows $name.ota1_tail [dict get [at $cn $code $vcm] ota1 headroom_tail] [expr {1.2 - $v_t1}]
}

puts [format "%-32s %8s %8s %7s" figure hand sim error]
foreach {name hand sim} $::rows {
    puts [format "%-32s %8.4f %8.4f %+6.1f%%" $name $hand $sim [expr {100 * ($hand / $sim - 1)}]]
}

foreach {name hand sim} $::rows {
    test headroom-sim-$name "hand $name within 25% of the schematic's" -body {
        near $hand $sim
    } -result 1
}

test headroom-near-edges "the 25% bound: just inside holds and just past fails, above and below, and a halved or doubled figure fails" -body {
    list [near 1.2499 1.0] [near 1.2501 1.0] [near 0.7501 1.0] [near 0.7499 1.0] [near 0.5 1.0] [near 2.0 1.0]
} -result {1 0 1 0 0 0}

test headroom-vcm-default "ota_points at the corner's own vcm is what it gives with no vcm" -body {
    set cx [size::corner tt]
    set il [dict get [size::bias_point $cx 7] i_line]
    expr {[size::ota_points $cx $il] eq [size::ota_points $cx $il [dict get $cx vcm]]}
} -result 1

test headroom-vcm-moves "a higher vcm lifts every pair's Vds and takes from every tail's" -body {
    set cx [size::corner ss_slowrc_0c]
    set il [dict get [size::bias_point $cx 11] i_line]
    set lo [size::ota_points $cx $il 0.5]; set hi [size::ota_points $cx $il 0.6]
    set out {}
    foreach k {ota1 ota2 ota3 ota4} {
        lappend out [expr {[dict get $hi $k headroom_pair] > [dict get $lo $k headroom_pair] \
                           && [dict get $hi $k headroom_tail] < [dict get $lo $k headroom_tail]}]
    }
    set out
} -result {1 1 1 1}

test headroom-vcm-garbled "a vcm that is not a number fails" -body {
    set cx [size::corner tt]
    catch {size::ota_points $cx 1e-8 abc}
} -result 1

test headroom-ota1-gates "OTA1's pair takes its gates from the combiners' level, the others from vcm" -body {
    set o [at tt 7 0.55]
    list [expr {[dict get $o ota1 v_gate] == [dict get $o v_comb] && [dict get $o v_comb] < 0.55}] \
        [dict get $o ota2 v_gate] [dict get $o ota4 v_gate]
} -result {1 0.55 0.55}

test headroom-budget-where "the headroom budget is the least over both vcm ends and names corner, code, vcm and device" -body {
    set res [dict create sweep {}]
    foreach cn [size::corner_names] {
        set pts {}
        for {set c 0} {$c < 16} {incr c} { lappend pts [dict create i_line [dict get [size::bias_point [size::corner $cn] $c] i_line]] }
        dict set res sweep $cn $pts
    }
    lassign [size::headroom_worst $res] v w
    set o [at tt 7 0.55]
    list [regexp {^ota[1-4] (pair|tail), [a-z0-9_]+ code [0-9]+, vcm 0\.[56] V$} $w] \
        [expr {$v <= min([least $o pair], [least $o tail])}]
} -result {1 1}

cleanupTests
