# The schematic-level proof (benches/prove.tcl) and its benches ota and filter: the ratio's
# limits, the mismatch copy of the netlist, both decks on ideal blocks of known value, and the
# proof itself on the block netlists, each figure against the hand analysis.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root benches prove.tcl]

set ::cases [file join $::root tests cases prove]
set ::ideal [file join $::cases ideal_blocks.spice]

test ratio-inside-above "a ratio just under its bound passes" -body {
    prove::ratio 1.2499 1.0 1.25
} -result {1.2499 PASS}
test ratio-past-above "a ratio just over its bound fails" -body {
    lindex [prove::ratio 1.2501 1.0 1.25] 1
} -result FAIL
test ratio-inside-below "a ratio just over the bound's inverse passes" -body {
    lindex [prove::ratio 0.8001 1.0 1.25] 1
} -result PASS
test ratio-past-below "a ratio just under the bound's inverse fails" -body {
    lindex [prove::ratio 0.7999 1.0 1.25] 1
} -result FAIL
test ratio-sign "a figure of the wrong sign fails" -body {
    lindex [prove::ratio -3.6 3.6 1.25] 1
} -result FAIL
test ratio-garbled "a figure that is not a number is an error" -body {
    prove::ratio 3.6x 3.6 1.25
} -returnCodes error -result "prove: sim is not a number: '3.6x'"
test ratio-zero "a hand figure of 0 is an error" -body {
    prove::ratio 1 0 1.25
} -returnCodes error -match glob -result "prove: hand 0 *"

# Budget sigmas 2%, 3% (OTA2, OTA3) and 4% (OTA4), sigma_Q 5%: d = 3 a s^2 / sQ.
test qmm-shifts "the mismatch point: gm2 and gm3 high, gm4 low, each by 3 a s^2 / sigma_Q" -body {
    set sz {q_mismatch {tt.code7 {sigma_q 0.05 sigma_gm_ota1 0.01 sigma_gm_ota2 0.02 sigma_gm_ota3 0.03 sigma_gm_ota4 0.04}}}
    set d [prove::qmm_shifts $sz]
    lmap k {2 3 4} { format %.4f [dict get $d $k] }
} -result {0.0120 0.0270 -0.0960}

set ::mini ".subckt mirror_p_bias IN OUT1 OUT2 OUT3 OUT4 OUT5 S VDD VSS
Xd0_c0_a_g1 d0_c0_a_1 IN S VDD sg13_lv_pmos w=0.3u l=10u ng=1
Xd1_c0_a_g1 d1_c0_a_1 IN S VDD sg13_lv_pmos w=0.3u l=10u ng=1
Xd2_c0_a_g1 d2_c0_a_1 IN S VDD sg13_lv_pmos w=0.3u l=10u ng=1
Xd3_c0_a_g1 d3_c0_a_1 IN S VDD sg13_lv_pmos w=0.3u l=10u ng=1
Xd4_c0_a_g1 d4_c0_a_1 IN S VDD sg13_lv_pmos w=0.3u l=10u ng=1
.ends
.subckt other IN
Xd2_c0_a_g1 x IN x VDD sg13_lv_pmos w=0.3u l=10u ng=1
.ends
"
test qmm-netlist "only the tails of OTA2 to OTA4 move, each by its own source" -body {
    set t [prove::qmm_netlist $::mini {2 0.000357857 3 0.0008 4 -0.00302778}]
    list [regexp -all -line {^Xd0\S+ \S+ IN } $t] [regexp -all -line {^Xd1\S+ \S+ IN } $t] \
        [regexp -all -line {^Xd2\S+ \S+ IN2 } $t] [regexp -all -line {^Xd4\S+ \S+ IN4 } $t] \
        [regexp -all -line {^Xd2_c0_a_g1 x IN x } $t] \
        [regexp -line -inline {^Vmm2 IN IN2 \S+$} $t] [regexp -line -inline {^Vmm4 IN IN4 \S+$} $t]
} -result {1 1 1 1 1 {{Vmm2 IN IN2 0.000357857}} {{Vmm4 IN IN4 -0.00302778}}}
test qmm-netlist-garbled "a netlist without the bias line's tails is an error" -body {
    prove::qmm_netlist ".subckt other IN\n.ends\n" {2 0.001 3 0.001 4 -0.001}
} -returnCodes error -result "prove: the netlist's mirror_p_bias has no tails of OTA2 to OTA4 to move"

# The decks on ideal blocks: the figures by hand.
proc ideal_run {bench args} {
    if {[catch {nodeset::ensure $bench $::ideal tt 7} msg]} { return "no nodeset: $msg" }
    set j [prove::job ideal-$bench $bench tt $::ideal {*}$args]
    lassign [dict get [prove::runall [list $j]] ideal-$bench] st figs out
    if {$st} { return "run failed: $out" }
    return $figs
}
test ota-ideal "the ota bench gives each OTA's gm, supply and tail current in its own place" -body {
    set f [ideal_run ota -code 7]
    lmap {k v} {gm1_ns 8 gm2_ns 3 gm3_ns 3 gm4_ns 4 i1_na 1 i2_na 2 i3_na 2 i4_na 4 tail1_na 10 tail2_na 20 tail3_na 30
                tail4_na 40 i_vdd_na 100} {
        expr {abs([dict get $f $k] - $v) < 0.002 * $v}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

# gm1 8, gm2 = gm3 3, gm4 4 nS, C 20 pF: f0 = 3n / 20p / 2 pi = 23.873 Hz, Q = 3 / 4, DC gain
# 8 / 3 (8.519 dB), fc = f0 x 1.05701 for Q = 0.75 (25.234 Hz), bp's peak gm1 / gm4 at f0.
test filter-ideal "the filter bench's fc, Q, gain and bp peak on an ideal biquad, within 0.5%" -body {
    set f [ideal_run filter -code 7 -set c_lp=0 -set c_bp=0 -set i_lp=0]
    set r {}
    foreach {k v} {lp_fc_hz 25.234 lp_q 0.75 f90_hz 23.873 bp_f0_hz 23.873 i_vdd_na 100.0} {
        lappend r [expr {abs([dict get $f $k] / $v - 1) < 0.005}]
    }
    foreach {k v} {lp_gain_1hz_db 8.519 bp_gain_db 6.021} { lappend r [expr {abs([dict get $f $k] - $v) < 0.05}] }
    set r
} -result {1 1 1 1 1 1 1}

test filter-ideal-load "the load on lp lowers fc as C2 grows: 20 pF more on lp" -body {
    set f [ideal_run filter -code 7 -set c_lp=20e-12 -set c_bp=0 -set i_lp=0]
    # C2 = 40 pF: f0 = 23.873 / sqrt(2) = 16.881 Hz, Q = 0.75 / sqrt(2) = 0.5303
    list [expr {abs([dict get $f f90_hz] / 16.881 - 1) < 0.005}] [expr {abs([dict get $f lp_q] / 0.5303 - 1) < 0.005}]
} -result {1 1}

# The proof on the block netlists: every figure within its bound. Its runs take a core each,
# as many at once as the machine has: the other test files end long before it.
set ::cores [exec sh -c "env -u OMP_NUM_THREADS nproc"]
foreach part {ota filter qmm} {
    test prove-$part "the proof's part $part: every figure within its bound" -body {
        set st [catch {exec tclsh [file join $::root benches prove.tcl] $part -jobs $::cores 2>@1} out]
        puts $out
        list $st [regexp -line {^prove: all within their bounds$} $out]
    } -result {0 1}
}

cleanupTests
