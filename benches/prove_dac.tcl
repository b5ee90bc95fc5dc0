# Part dac of the schematic-level proof: the bias and the DAC's line current at every code.

namespace eval prove {
    variable dac_corners {tt ff_fastrc_70c}
    variable dac_leak_corner ff_fastrc_70c
    # factor bounds: each code's current, the span, a step against the mean step, the leakage
    variable dac_bounds {line 1.1 span 1.01 step 1.1 leak 2.0}
}

# The figures of a list of currents, code 0 first: monotonic (1 when every step rises), span
# (last over first), the worst step as a ratio to the mean step (the one farthest from 1) and
# the largest deviation from the line through the end codes, in mean steps; each worst with
# its code, the first where two tie. Errors name what is wrong.
proc prove::dac_linearity {cur} {
    set n [llength $cur]
    if {$n < 3} { error "prove: dac: [expr {$n ? "only $n currents" : "no currents"}]" }
    foreach v $cur {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "prove: dac: a current is not a number: '$v'" }
        if {$v <= 0} { error "prove: dac: a current is not positive: $v" }
    }
    set mean [expr {([lindex $cur end] - [lindex $cur 0]) / double($n - 1)}]
    if {$mean <= 0} { error "prove: dac: the last code's current is not above the first's" }
    set mono 1
    set worst 1.0; set worst_code 1
    set inl 0.0; set inl_code 0
    for {set k 1} {$k < $n} {incr k} {
        set step [expr {[lindex $cur $k] - [lindex $cur $k-1]}]
        if {$step <= 0} { set mono 0 }
        set r [expr {$step / $mean}]
        if {abs($r - 1) > abs($worst - 1)} { set worst $r; set worst_code $k }
        set d [expr {([lindex $cur $k] - [lindex $cur 0] - $k * $mean) / $mean}]
        if {abs($d) > abs($inl)} { set inl $d; set inl_code $k }
    }
    return [dict create monotonic $mono span [expr {double([lindex $cur end]) / [lindex $cur 0]}] \
        worst_step $worst worst_step_code $worst_code inl_units $inl inl_code $inl_code]
}

# One run of the dac bench at a corner, on the block netlists unless netlist is given. The
# command carries its environment itself, because prove::runall's restoring of ::env (array
# unset, array set) leaves it untraced, so that every job after the first would run with the
# first one's corner.
proc prove::dac_job {corner {netlist ""} {tag ""}} {
    variable root
    if {$netlist eq ""} { set netlist [file join $root cells biquad.spice] }
    if {$tag eq ""} { set tag dac_$corner }
    lassign [prove::job $tag dac $corner $netlist] tag e cmd
    set pre {}
    dict for {k v} $e { lappend pre $k=$v }
    return [list $tag $e [list env {*}$pre {*}$cmd]]
}

# The hand analysis's bias point at a corner and code (design/bias.tcl, size::bias_point) on
# the committed design: the analysis set up with the committed slices and array.
proc prove::dac_hand {sizes corner code} {
    variable root
    if {![llength [info commands ::size::bias_point]]} {
        uplevel #0 [list source [file join $root design size.tcl]]
    }
    ::size::load_tech [::size::read_techfit [file join $root design techfit.csv]]
    set ::size::ch [::size::choices]
    dict set ::size::ch slices [dict get $sizes design slices]
    ::size::size_for [dict get $sizes design cap_unit units_per_integrator]
    return [::size::bias_point [::size::corner $corner] $code]
}

# The lines of one corner's run: each code's current against I_u (N0 + code), the span against
# (N0 + 2^bits - 1) / N0, monotonic, the points, the worst step, and at the leakage corner the
# line's current at code 0 above the N0 units' own against the hand's off-switch leakage.
# hand_leak is that leakage in A ("" leaves the line out); tag names the run in res (dac_CORNER
# unless given). Returns a dict: checks (a list of {figure code verdict}) and the figures of
# prove::dac_linearity.
proc prove::dac_check {res corner sizes hand_leak {tag ""}} {
    variable fails
    variable dac_bounds
    if {$tag eq ""} { set tag dac_$corner }
    set n0 [dict get $sizes design n0]
    set ncode [expr {1 << [dict get $sizes design bits]}]
    set iu [dict get $sizes predicted $corner.code7 i_u]
    set checks {}
    set cur {}
    for {set k 0} {$k < $ncode} {incr k} {
        set v [prove::fig $res $tag i_c${k}_na]
        if {$v eq ""} { lappend checks [list line_na $k FAIL]; continue }
        lappend cur $v
        lappend checks [list line_na $k [prove::line dac $corner $k line_na $v [expr {$iu * ($n0 + $k) * 1e9}] [dict get $dac_bounds line]]]
    }
    set lin {}
    if {[llength $cur] == $ncode} {
        if {[catch {prove::dac_linearity $cur} lin]} {
            incr fails
            puts "PROVE $tag: $lin"
            lappend checks [list linearity - FAIL]
            set lin {}
        }
    }
    set mono [prove::fig $res $tag monotonic]
    set span [prove::fig $res $tag span]
    if {$mono ne ""} { lappend checks [list monotonic - [prove::line dac $corner - monotonic $mono 1 1]] }
    if {$span ne ""} {
        set ideal [expr {($n0 + $ncode - 1) / double($n0)}]
        lappend checks [list span - [prove::line dac $corner - span $span $ideal [dict get $dac_bounds span]]]
    }
    # the deck's own monotonic and span agree with its currents
    if {$lin ne "" && $mono ne "" && $span ne ""} {
        if {$mono != [dict get $lin monotonic] || abs($span / [dict get $lin span] - 1) > 1e-4} {
            incr fails
            puts "PROVE $tag: the deck's monotonic $mono or span $span disagrees with its currents ([dict get $lin monotonic], [format %.6g [dict get $lin span]])"
            lappend checks [list deck_figures - FAIL]
        }
    }
    set pts [prove::fig $res $tag points]
    if {$pts ne ""} { lappend checks [list points - [prove::line dac $corner - points $pts [expr {$ncode + 1}] 1]] }
    if {$lin ne ""} {
        lappend checks [list worst_step [dict get $lin worst_step_code] \
            [prove::line dac $corner [dict get $lin worst_step_code] worst_step [dict get $lin worst_step] 1 [dict get $dac_bounds step]]]
        puts [format "PROVE %-7s %-18s %4s %-16s %11.4g (the line through codes 0 and %d, in mean steps)" \
            dac $corner [dict get $lin inl_code] inl_units [dict get $lin inl_units] [expr {$ncode - 1}]]
    }
    if {$hand_leak ne ""} {
        set leak [prove::fig $res $tag i_leak_pa]
        if {$leak eq ""} {
            lappend checks [list i_leak_pa 0 FAIL]
        } else {
            lappend checks [list i_leak_pa 0 [prove::line dac $corner 0 i_leak_pa $leak [expr {$hand_leak * 1e12}] [dict get $dac_bounds leak]]]
        }
    }
    return [dict create checks $checks linearity $lin]
}

# The part: both corners in parallel; a dict corner -> prove::dac_check's result.
proc prove::part_dac {} {
    variable dac_corners
    variable dac_leak_corner
    set sizes [prove::sizes]
    set res [prove::runall [lmap c $dac_corners { prove::dac_job $c }]]
    set hand_leak [dict get [prove::dac_hand $sizes $dac_leak_corner 0] i_dac_switch_leak]
    set out [dict create]
    foreach c $dac_corners {
        dict set out $c [prove::dac_check $res $c $sizes [expr {$c eq $dac_leak_corner ? $hand_leak : ""}]]
    }
    return $out
}
