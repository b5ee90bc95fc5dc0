# The ac-type measurements of benches/run.tcl (the response file, fc at -3 dB, Q from the
# phase, the second-order fit, the trim's figures) on responses written by hand, the
# calibration table's reader and the composed start of Newton at a code.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root benches run.tcl]

set ::work [file join $::testdir trim]
file delete -force $::work
file mkdir $::work
proc put {name text} {
    set f [open [file join $::work $name] w]; puts -nonewline $f $text; close $f
    return [file join $::work $name]
}

# A second-order response, 1 Hz to 80 Hz at 30 points a decade as the benches sweep: lp =
# sgn h0 / (1 - x^2 + j x / q), bp = kb (j x / q) / (1 - x^2 + j x / q), x = f / f0; rows
# {f |lp| arg(lp) |bp| arg(bp)}.
proc resp {f0 q h0 kb {sgn 1}} {
    set rows {}
    for {set i 0} {$i <= 57} {incr i} {
        set f [expr {pow(10, $i / 30.0)}]
        set x [expr {$f / $f0}]
        set re [expr {1 - $x * $x}]; set im [expr {$x / $q}]
        set d [expr {$re * $re + $im * $im}]
        set lr [expr {$sgn * $h0 * $re / $d}]; set li [expr {-$sgn * $h0 * $im / $d}]
        set br [expr {$kb * $im * $im / $d}]; set bi [expr {$kb * $im * $re / $d}]
        lappend rows [list $f [expr {hypot($lr, $li)}] [expr {atan2($li, $lr)}] [expr {hypot($br, $bi)}] [expr {atan2($bi, $br)}]]
    }
    return $rows
}
proc dat {name rows} {
    set t "frequency lpm lpp bpm bpp\n"
    foreach r $rows { append t [join [lmap x $r { format %.9e $x }] " "] \n }
    return [put $name $t]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# --- the response file -------------------------------------------------------------------------
test acdata-ok "a wrdata response reads as rows" -body {
    llength [bench::acdata [dat ok.dat [resp 20 0.7071 2.5 1.3]] {lpm lpp bpm bpp}]
} -result 58
test acdata-missing "a missing response is an error" -body {
    bench::acdata [file join $::work none.dat] {lpm lpp bpm bpp}
} -returnCodes error -match glob -result "no ac response *"
test acdata-columns "other columns are an error" -body {
    bench::acdata [put cols.dat "frequency lpm\n1 1\n2 1\n3 1\n"] {lpm lpp bpm bpp}
} -returnCodes error -match glob -result "*has columns 'frequency lpm', not 'frequency lpm lpp bpm bpp'"
test acdata-garbled "a garbled value is an error naming its line" -body {
    bench::acdata [put garbled.dat "frequency lpm\n1 1\n2 nan\n3 1\n"] {lpm}
} -returnCodes error -match glob -result "*line 3 holds 'nan', not a number"
test acdata-short "a short row is an error" -body {
    bench::acdata [put short.dat "frequency lpm\n1 1\n2\n3 1\n"] {lpm}
} -returnCodes error -match glob -result "*line 3 has 1 columns, not 2"
test acdata-falling "a falling frequency is an error" -body {
    bench::acdata [put fall.dat "frequency lpm\n1 1\n3 1\n2 1\n"] {lpm}
} -returnCodes error -match glob -result "*line 4: the frequency does not rise"
test acdata-few "fewer than 3 rows is an error" -body {
    bench::acdata [put few.dat "frequency lpm\n1 1\n2 1\n"] {lpm}
} -returnCodes error -match glob -result "*holds 2 rows, fewer than 3"

# --- fc, Q and bp's peak against the hand's second-order response ---------------------------------
# Butterworth: fc = f0. Q 0.6: fc = f0 sqrt(1 - 1/2Q^2 + sqrt((1 - 1/2Q^2)^2 + 1)) = 0.8272 f0.
test fc-butterworth "a Butterworth at 20 Hz reads 20 Hz within 0.1%" -body {
    near [bench::fc3db [resp 20 0.70711 1 1]] 20.0 1e-3
} -result 1
test fc-q06 "Q 0.6 at f0 15 Hz reads 0.8272 f0 (12.41 Hz) within 0.2%" -body {
    near [bench::fc3db [resp 15 0.6 1 1]] 12.408 2e-3
} -result 1
test fc-never "a response that never falls 3 dB is an error" -body {
    bench::fc3db [resp 200 0.7 1 1]
} -returnCodes error -match glob -result "the response never falls 3 dB under its level at 1 Hz between 1 and 79.4*"
test fc-zero "a response of 0 at its first row is an error" -body {
    bench::fc3db {{1 0 0} {2 1 0} {3 1 0}}
} -returnCodes error -match glob -result "*no level to fall from"
test lpbp-hand "lp_q, f90, bp_f0 and the gains of a known response within 0.2% (hand: Q 0.7071, 20 Hz, 7.959 dB, 2.279 dB)" -body {
    set d [bench::lp_bp [resp 20 0.7071 2.5 1.3]]
    list [near [dict get $d lp_q] 0.7071 2e-3] [near [dict get $d f90_hz] 20 2e-3] [near [dict get $d bp_f0_hz] 20 2e-3] \
        [near [dict get $d lp_gain_1hz_db] 7.9588 2e-3] [near [dict get $d bp_gain_db] 2.2789 2e-3]
} -result {1 1 1 1 1}
test lpbp-q-double "twice the Q reads twice the Q (a factor of 2 shows)" -body {
    near [dict get [bench::lp_bp [resp 20 1.4142 2.5 1.3]] lp_q] 1.4142 3e-3
} -result 1
test lpbp-q-low "Q 0.55 reads 0.55, under the row's 0.6" -body {
    near [dict get [bench::lp_bp [resp 20 0.55 2.5 1.3]] lp_q] 0.55 3e-3
} -result 1
test lpbp-inverted "an inverting filter reads the same" -body {
    set a [bench::lp_bp [resp 20 0.7071 2.5 1.3]]
    set b [bench::lp_bp [resp 20 0.7071 2.5 1.3 -1]]
    expr {[near [dict get $a lp_q] [dict get $b lp_q] 1e-6] && [near [dict get $a lp_fc_hz] [dict get $b lp_fc_hz] 1e-6]}
} -result 1
test fit-exact "the fit returns the response's own H0, f0 and Q" -body {
    lassign [bench::fit2 [resp 17 0.65 2.5 1.3]] h0 f0 q
    list [near $h0 2.5 1e-9] [near $f0 17 1e-9] [near $q 0.65 1e-9]
} -result {1 1 1}
test fit-inverted "the fit of an inverting response returns the same Q" -body {
    near [lindex [bench::fit2 [resp 17 0.65 2.5 1.3 -1]] 2] 0.65 1e-9
} -result 1
test fit-none "a response that fits no low-pass is an error" -body {
    bench::fit2 {{1 1 0} {2 1 0} {3 1 0}}
} -returnCodes error -match glob -result "the response fits no second-order low-pass*"

# --- the trim's figures --------------------------------------------------------------------------
# a stand-in run folder: a response and an op listing a code, fc from a table, the session order
proc trim_case {name fcs {order ""}} {
    set dir [file join $::work $name]
    file mkdir $dir
    set out ""
    if {$order eq ""} { set order [lsort -integer [dict keys $fcs]] }
    foreach c $order {
        set rows [resp [expr {[dict get $fcs $c] / 1.0}] 0.70711 2.5 1.3]
        set t "frequency lpm lpp bpm bpp\n"
        foreach r $rows { append t [join [lmap x $r { format %.9e $x }] " "] \n }
        set f [open [file join $dir ac_c$c.dat] w]; puts -nonewline $f $t; close $f
        set f [open [file join $dir op_c$c.nodes] w]; puts $f "a = 0.5\nb = 0.25\nvdd#branch = -1e-07"; close $f
        append out "Total iterations = [expr {5 + $c}]\n"
    }
    return [list $dir $out $order]
}
proc trim_run {case} {
    lassign $case dir out order
    set pn [dict create]
    foreach c $order { dict set pn $c {a 0.5 b 0.25} }
    bench::derived_codes trim $dir $out $pn $order
}
set ::rising {0 10 1 11 2 12 3 13}
test trim-rising "fc that rises at every code is monotonic; span last over first; points counted" -body {
    set d [trim_run [trim_case rising $::rising]]
    list [dict get $d monotonic] [near [dict get $d span] 1.3 3e-3] [dict get $d op_iterations] [dict get $d ac_points] [dict get $d least_step_code]
} -result {1 1 26 232 3}
test trim-order "the session's order (down, then up) gives the same figures as the codes' order" -body {
    set a [trim_run [trim_case order_a $::rising]]
    set b [trim_run [trim_case order_b $::rising {2 1 0 3}]]
    expr {[dict get $a span] == [dict get $b span] && [dict get $a fc_c1] == [dict get $b fc_c1] && [dict get $b monotonic] == 1}
} -result 1
test trim-flat "an equal fc at two codes is not monotonic" -body {
    dict get [trim_run [trim_case flat {0 10 1 11 2 11 3 13}]] monotonic
} -result 0
test trim-fall "a falling step is not monotonic, and the least step names its upper code" -body {
    set d [trim_run [trim_case fall {0 10 1 11 2 10.9 3 13}]]
    list [dict get $d monotonic] [dict get $d least_step_code]
} -result {0 2}
test trim-fall-first "the same fall at the first step, in the other order of sizes" -body {
    set d [trim_run [trim_case fall1 {0 11 1 10.9 2 12 3 13}]]
    list [dict get $d monotonic] [dict get $d least_step_code]
} -result {0 1}
test trim-nodes "an op listing that misses a nodeset's node is an error naming the code" -body {
    set case [trim_case nodes $::rising]
    set f [open [file join [lindex $case 0] op_c2.nodes] w]; puts $f "a = 0.5\nvdd#branch = -1e-07"; close $f
    trim_run $case
} -returnCodes error -match glob -result "code 2: the nodeset names 1 node(s) the circuit lacks (b)"
test trim-missing "a missing response is an error naming the code" -body {
    set case [trim_case missing $::rising]
    file delete [file join [lindex $case 0] ac_c3.dat]
    trim_run $case
} -returnCodes error -match glob -result "code 3: no ac response *"
test trim-iterations "a session that printed fewer iteration counts than codes is an error" -body {
    lassign [trim_case iters $::rising] dir out order
    set pn [dict create]
    foreach c $order { dict set pn $c {a 0.5 b 0.25} }
    bench::derived_codes trim $dir [join [lrange [split $out \n] 0 2] \n] $pn $order
} -returnCodes error -result "ngspice printed 3 'Total iterations' lines for 4 codes"

test chains-four "from code 7 in chains of 4: 7 to 4 from its power-up, 3 to 0, 8 to 11 and 12 to 15 each from code 7's power-up at its head's levels" -body {
    bench::chains {7} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 4
} -result {{7 {} 6 7 5 6 4 5} {3 p7 2 3 1 2 0 1} {8 p7 9 8 10 9 11 10} {12 p7 13 12 14 13 15 14}}
test chains-long "chains longer than the walk: one down from 7 to 0, one up from 8" -body {
    bench::chains {7} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 16
} -result {{7 {} 6 7 5 6 4 5 3 4 2 3 1 2 0 1} {8 p7 9 8 10 9 11 10 12 11 13 12 14 13 15 14}}
test chains-two-starts "from codes 0 and 7: each code to its nearest start, the lower on a tie" -body {
    bench::chains {7 0} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 4
} -result {{0 {}} {1 p0 2 1 3 2} {7 {} 6 7 5 6 4 5} {8 p7 9 8 10 9 11 10} {12 p7 13 12 14 13 15 14}}
test chains-top "from code 15: four chains down, none up" -body {
    bench::chains {15} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 4
} -result {{15 {} 14 15 13 14 12 13} {11 p15 10 11 9 10 8 9} {7 p15 6 7 5 6 4 5} {3 p15 2 3 1 2 0 1}}
test chains-odd "a last chain shorter than the others" -body {
    bench::chains {2} {0 1 2 3 4 5 6} 3
} -result {{2 {} 1 2 0 1} {3 p2 4 3 5 4} {6 p2}}
test chains-bad "a start that is not a code is an error" -body {
    bench::chains {16} {0 1 2} 4
} -returnCodes error -result "the walk's start 16 is not one of its codes"
test chains-size "a chain of no code is an error" -body {
    bench::chains {7} {0 1 2 7} 0
} -returnCodes error -result "the walk's chains take at least 1 code, not '0'"

# --- the cal bench's search ------------------------------------------------------------------------
proc tab {t c} { incr ::evals; return [lindex $t $c] }
proc table {f0 step} { lmap c {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { expr {$f0 + $step * $c} } }
test search-lower "fc 19.68 at code 8, 21.34 at 9: code 8, in 4 runs" -body {
    set ::evals 0
    lassign [bench::search [list tab [table 6.4 1.66]] 20] code fc runs
    list $code [format %.2f $fc] [llength $runs] $::evals
} -result {8 19.68 4 4}
test search-upper "fc 19.2 at code 8, 20.4 at 9: code 9 (nearer in log)" -body {
    lindex [bench::search [list tab [table 9.6 1.2]] 20] 0
} -result 9
test search-log "18.3 at one code and 21.9 at the next: the lower (nearer in log), in the other order of sizes 21.8 wins" -body {
    list [lindex [bench::search [list tab [lreplace [lreplace [table 5 1] 13 13 18.3] 14 15 21.9 23]] 20] 0] \
        [lindex [bench::search [list tab [lreplace [lreplace [table 5 1] 13 13 18.3] 14 15 21.8 23]] 20] 0]
} -result {13 14}
test search-low "every fc under the target: code 15" -body {
    set ::evals 0
    lassign [bench::search [list tab [table 5 0.5]] 20] code fc runs
    list $code [expr {$::evals <= 5}]
} -result {15 1}
test search-high "every fc over the target: code 0" -body {
    set ::evals 0
    lassign [bench::search [list tab [table 25 1]] 20] code fc runs
    list $code [expr {$::evals <= 5}]
} -result {0 1}
test search-count "at most 5 runs over 16 codes wherever the target lies" -body {
    set most 0
    foreach f0 {2 6 10 14 18 19.9 20 21} {
        set ::evals 0
        bench::search [list tab [table $f0 1]] 20
        if {$::evals > $most} { set most $::evals }
    }
    set most
} -result 5

# --- the vcm_end bench's steps from the committed code ----------------------------------------------
test step-up "from code 8 at 17.3 Hz up to code 10 at 20.6: code 10 (19.0 at 9 is further in log), 3 runs" -body {
    set ::evals 0
    lassign [bench::step_search [list tab [lreplace [table 5 1] 8 10 17.3 19.0 20.6]] 20 8] code fc runs
    list $code $fc $runs $::evals
} -result {10 20.6 {8 9 10} 3}
test step-down "from code 8 at 23.5 Hz down to code 6 at 19.4: code 6 (21.2 at 7 is further in log)" -body {
    lassign [bench::step_search [list tab [lreplace [table 5 1] 6 8 19.4 21.2 23.5]] 20 8] code fc runs
    list $code $runs
} -result {6 {8 7 6}}
test step-log "18.3 Hz and then 21.9: the lower wins in log; 18.3 and 21.8: the upper" -body {
    list [lindex [bench::step_search [list tab [lreplace [table 5 1] 7 8 18.3 21.9]] 20 7] 0] \
        [lindex [bench::step_search [list tab [lreplace [table 5 1] 7 8 18.3 21.8]] 20 7] 0] \
        [lindex [bench::step_search [list tab [lreplace [table 5 1] 7 8 18.3 21.9]] 20 8] 0] \
        [lindex [bench::step_search [list tab [lreplace [table 5 1] 7 8 18.3 21.8]] 20 8] 0]
} -result {7 8 7 8}
test step-at-target "fc at the target at the start: stepping down once, the start kept" -body {
    lrange [bench::step_search [list tab [lreplace [table 5 1] 7 8 19.0 20.0]] 20 8] 0 0
} -result 8
test step-low "every fc under the target: the walk ends at code 15, 8 runs from code 8" -body {
    set ::evals 0
    lassign [bench::step_search [list tab [table 5 0.5]] 20 8] code fc runs
    list $code [llength $runs] $::evals
} -result {15 8 8}
test step-high "every fc over the target: the walk ends at code 0" -body {
    lassign [bench::step_search [list tab [table 25 1]] 20 3] code fc runs
    list $code $runs
} -result {0 {3 2 1 0}}
test step-bad-start "a start that is no code is an error" -body {
    bench::step_search [list tab [table 5 1]] 20 16
} -returnCodes error -result "the start code '16' is not 0 to 15"
test step-bad-fc "an fc that is no positive number is an error" -body {
    bench::step_search [list tab [lreplace [table 5 1] 8 9 19.0 0]] 20 8
} -returnCodes error -result "fc at code 9 is 0"

# --- a condition's nodeset ------------------------------------------------------------------------
test cond-name "a condition goes into the nodeset's name; none leaves it as it was" -body {
    set n [put cond.spice ".subckt biquad a b\nR1 a b 1\n.ends\n"]
    list [file tail [nodeset::path filter $n tt 7 {vcm=0.5 vctrl=0.5}]] [file tail [nodeset::path filter $n tt 7]]
} -match regexp -result {^filter-biquad-[0-9a-f]{8}-tt-vcm0.5-vctrl0.5-c7.nodeset filter-biquad-[0-9a-f]{8}-tt-c7.nodeset$}
test cond-garbled "a condition that is not NAME=NUMBER is an error" -body {
    nodeset::cond {vcm=half}
} -returnCodes error -result "nodeset: a condition is NAME=NUMBER, not 'vcm=half'"

# --- the calibration table -----------------------------------------------------------------------
set ::calhead "# generated by a test\ncorner,code,fc_hz\n"
test cal-code "the table gives the corner's code" -body {
    nodeset::cal_code [put codes.csv "${::calhead}tt,7,20.10\nff_fastrc_70c,4,19.80\n"] ff_fastrc_70c
} -result 4
test cal-missing-corner "a corner missing from the table is an error" -body {
    nodeset::cal_code [put codes2.csv "${::calhead}tt,7,20.10\n"] ss_slowrc_70c
} -returnCodes error -match glob -result "*has no code for corner ss_slowrc_70c"
test cal-garbled "a garbled row is an error" -body {
    nodeset::cal_code [put codes3.csv "${::calhead}tt,16,20.10\n"] tt
} -returnCodes error -match glob -result "*line 3 is not corner,code,fc_hz: tt,16,20.10"
test cal-twice "a corner named twice is an error" -body {
    nodeset::cal_code [put codes4.csv "${::calhead}tt,7,20.10\ntt,8,21.0\n"] tt
} -returnCodes error -match glob -result "*names tt twice"
test cal-none "a missing table is an error" -body {
    nodeset::cal_code [file join $::work none.csv] tt
} -returnCodes error -match glob -result "no calibration table *"

# --- the composed start at a code ----------------------------------------------------------------
set ::listing "b0 = 1.2\nb1 = 1.2\nb2 = 1.2\nb3 = 0\nx.bn_0 = 0\nx.bn_1 = 0\nx.bn_2 = 0\nx.bn_3 = 1.2\nx.ub0 = 0.84\nx.ub3 = 0.95\n"
append ::listing "x.in0_c0_1 = 1e-07\nx.in3_c0_1 = 0.0117\nlp = 0.548\nvdd#branch = -1e-07\n"
test compose-levels "code 6 from code 7: b0 and bn_0 flip, bit 0's nodes take bit 3's (off), the rest stay" -body {
    set d [nodeset::compose [put c7.nodes $::listing] 6 1.2]
    list [dict get $d b0] [dict get $d x.bn_0] [dict get $d x.ub0] [dict get $d x.in0_c0_1] [dict get $d lp] [dict get $d b1] [dict exists $d vdd#branch]
} -result {0 1.2 0.95 0.0117 0.548 1.2 0}
test compose-up "code 15 from code 7: bit 3 comes on and takes bit 0's nodes" -body {
    set d [nodeset::compose [put c7b.nodes $::listing] 15 1.2]
    list [dict get $d b3] [dict get $d x.bn_3] [dict get $d x.ub3] [dict get $d x.in3_c0_1]
} -result {1.2 0 0.84 1e-07}
test compose-no-bn "a listing without a bit's inverse is an error" -body {
    nodeset::compose [put nobn.nodes [string map {"x.bn_2 = 0\n" ""} $::listing]] 6 1.2
} -returnCodes error -match glob -result "*names no node bn_2"
test compose-code "a code past 15 is an error" -body {
    nodeset::compose [put c7c.nodes $::listing] 16 1.2
} -returnCodes error -result "nodeset: code '16' is not 0 to 15"

test compose-nodes "code 12 from a nodeset file's nodes (the chains' heads): as from the same listing" -body {
    set ns [dict create]
    dict for {k v} [nodeset::op_nodes [put c7d.nodes $::listing]] { if {[string first # $k] < 0} { dict set ns $k $v } }
    expr {[nodeset::compose_nodes $ns 12 1.2 c7d] eq [nodeset::compose [put c7e.nodes $::listing] 12 1.2]}
} -result 1

# --- the chains' sessions side by side, on a stand-in for ngspice ---------------------------------
# The stand-in, first on PATH, runs the script 'act' in the folder it is started in.
set ::fakebin [file join $::work bin]
file mkdir $::fakebin
put bin/ngspice "#!/bin/sh\n# stand-in for ngspice in tests/trim.test: runs the folder's own script\nexec sh ./act\n"
file attributes [file join $::fakebin ngspice] -permissions 0755
proc side {acts {cores 1000}} {
    set dirs {}
    set k 0
    foreach a $acts {
        set d [file join $::work side[incr k]]
        file delete -force $d; file mkdir $d
        set f [open [file join $d act] w]; puts $f $a; close $f
        lappend dirs $d
    }
    set path $::env(PATH)
    set ::env(PATH) $::fakebin:$path
    set r [bench::ngspice_side $dirs deck.sp $cores]
    set ::env(PATH) $path
    return [lmap x $r { list [lindex $x 0] [string trim [lindex $x 1]] [expr {[dict exists [lindex $x 2] -errorcode] ? [lindex [dict get [lindex $x 2] -errorcode] 0] : "NONE"}] }]
}
test side-order "side by side: each session's output and status, in the order of the folders, the slower first" -body {
    side {{sleep 1; echo one} {echo two} {echo three; exit 3}}
} -result {{0 one NONE} {0 two NONE} {1 three CHILDSTATUS}}
test side-stop "a session that starts the transient op stops the others still running" -body {
    lmap x [side {{echo one} {exec sleep 20} {sleep 1; echo 'Note: transient op started'; exec sleep 20}}] { lindex $x 0 }
} -result {0 1 1}
test side-stopped "the stopped session is told apart from the one that started the transient op" -body {
    set r [side {{exec sleep 20} {sleep 1; echo 'transient op started'; exec sleep 20}}]
    list [lindex $r 0 2] [string match -nocase "*transient op started*" [lindex $r 1 1]]
} -result {STOPPED 1}
test side-serial "with no core free the sessions run one after another, in order" -body {
    side {{sleep 1; echo one} {echo two}} 0
} -result {{0 one NONE} {0 two NONE}}
test side-serial-stop "one after another, a session after the one that starts the transient op is not run" -body {
    set r [side {{echo 'transient op started'; exec sleep 20} {echo two}} 0]
    list [lindex $r 1] [string match -nocase "*transient op started*" [lindex $r 0 1]]
} -result {{1 {} STOPPED} 1}
test side-count "the machine's ngspice runs are counted from /proc" -body {
    string is integer -strict [bench::ngspice_count]
} -result 1
test side-count-names "only processes named ngspice count; one whose name can't be read (it ended) does not" -body {
    set p [file join $::work proc]
    file delete -force $p
    foreach {pid name} {101 ngspice 102 sh 103 ngspice 104 ngspice-x} { file mkdir [file join $p $pid]; put proc/$pid/comm "$name\n" }
    file mkdir [file join $p 105]
    file mkdir [file join $p 106 comm]
    file mkdir [file join $p self]
    put proc/self/comm "ngspice\n"
    bench::ngspice_count $p
} -result 2

# --- the ac bench at tt, code 7 (make build writes the nodeset) -----------------------------------
# Its Q from the phase against a least-squares fit of the second-order response to the same
# run up to twice f90 (over the whole sweep to 80 Hz the fit's Q is 0.888 against the phase's
# 0.712 at tt: past 2 f0 the OTAs' own poles and zeros bend the response), and its figures against the filter bench's (the schematic-level proof: 0.5 to 200 Hz at
# 40 points a decade, measured in ngspice's own script).
proc bench_run {bench args} {
    set dir [file join $::work run_$bench]
    file mkdir $dir
    set c [corner::get tt]
    set h [file join $dir header.spice]
    set f [open $h w]; puts -nonewline $f [corner::header $c]; close $f
    set env [corner::env $c]
    dict set env SIGNOFF_HEADER $h
    dict set env SIGNOFF_NETLIST [file join $::root cells biquad.spice]
    dict set env SIGNOFF_DIR $dir
    dict for {k v} $env { set ::env($k) $v }
    set st [catch {exec tclsh [file join $::root benches run.tcl] $bench {*}$args 2>@1} out]
    set figs [dict create]
    foreach l [split $out \n] { if {[regexp {^(\w+) = (\S+)$} $l -> k v]} { dict set figs $k $v } }
    if {$st} { puts "$bench at tt: $out" }
    return [list $st $figs $dir]
}
source [file join $::root benches corner.tcl]
lassign [bench_run ac -code 7] ::ac_st ::ac ::ac_dir
lassign [bench_run filter -code 7] ::fl_st ::fl ::fl_dir
puts "ac at tt, code 7: $::ac"
test ac-tt "the ac bench runs at tt, code 7, from its nodeset" -body {
    list $::ac_st [dict get $::ac code] [expr {[dict get $::ac op_iterations] > 0}]
} -result {0 7 1}
test ac-fit "lp_q from the phase within 3% of the Q of a second-order fit of the same response up to 2 f90" -body {
    set rows [bench::acdata [file join $::ac_dir ac.dat] {lpm lpp bpm bpp}]
    set band [lmap r $rows { expr {[lindex $r 0] <= 2 * [dict get $::ac f90_hz] ? $r : [continue]} }]
    lassign [bench::fit2 $band] h0 f0 q
    puts [format "ac at tt, code 7: lp_q %.4f, the fit's Q %.4f (f0 %.3f Hz, H0 %.4f); f90 %s Hz" [dict get $::ac lp_q] $q $f0 $h0 [dict get $::ac f90_hz]]
    list [near [dict get $::ac lp_q] $q 0.03] [near [dict get $::ac f90_hz] $f0 0.03]
} -result {1 1}
test ac-filter "fc, Q, the 1 Hz gain and bp's peak within 1% of the filter bench's at the same code" -body {
    set r {}
    foreach k {lp_fc_hz lp_q f90_hz bp_f0_hz} { lappend r [near [dict get $::ac $k] [dict get $::fl $k] 0.01] }
    foreach k {lp_gain_1hz_db bp_gain_db} { lappend r [expr {abs([dict get $::ac $k] - [dict get $::fl $k]) < 0.1}] }
    set r
} -result {1 1 1 1 1 1}

# --- the walk against a code's own power-up (review W2) --------------------------------------------
# The trim's walk reaches code 15 from code 7 by Newton, a code at a time; its op there (the
# nodeset benches/calibrate.tcl writes) against code 15's own power-up to 400 ms: at tt the
# power-up's state itself, at ss_slowrc_0c the op that Newton finds from it (there the start-up's
# diode string wanders within the power-up's tolerance, review C11). Both power-ups run at once.
source [file join $::root benches prove.tcl]
set ::net [file join $::root cells biquad.spice]
set prove::workdir [file join $::work own]
set ::own_runs [prove::runall [list \
    [prove::job tt powerup tt $::net -code 15 -set tstop=0.4 -set tstart=0.35] \
    [prove::job ss_slowrc_0c powerup ss_slowrc_0c $::net -code 15 -set tstop=0.4 -set tstart=0.35]]]
proc own_state {c} {
    lassign [dict get $::own_runs $c] st figs text
    if {$st} { error "the power-up at $c failed: [string trim $text]" }
    lassign [nodeset::wrdata [file join $prove::workdir $c state.dat]] names rows
    return [nodeset::last_state $names $rows]
}
proc furthest {a b} {
    set w 0.0; set wn ""
    dict for {k v} $a { set d [expr {abs($v - [dict get $b $k])}]; if {$d > $w} { set w $d; set wn $k } }
    return [list $w $wn]
}
test walk-own "at tt, the walk's op at code 15 lies within 0.1 mV of code 15's own power-up at every node" -body {
    set own_tt [own_state tt]
    lassign [furthest $own_tt [nodeset::read [nodeset::path filter $::net tt 15]]] w wn
    puts [format "walk against own power-up at tt, code 15: %.4g mV at %s (%d nodes)" [expr {$w * 1e3}] $wn [dict size $own_tt]]
    list [dict size $own_tt] [expr {$w < 1e-4}]
} -result [list [dict size [nodeset::read [nodeset::path filter $::net tt 7]]] 1]
test walk-own-ss0 "at ss_slowrc_0c, the walk's op at code 15 lies within 0.1 mV at every node of Newton's op from code 15's own power-up" -body {
    set c ss_slowrc_0c
    set ns [file join $::work own_ss0.nodeset]
    nodeset::write $ns [own_state $c] "from code 15's own power-up at $c (tests/trim.test)"
    set h [file join $::work hdr_$c.spice]
    set f [open $h w]; puts -nonewline $f [corner::header [corner::get $c]]; close $f
    set dir [file join $::work own_op]
    set e [dict merge [corner::env [corner::get $c]] [dict create SIGNOFF_HEADER $h SIGNOFF_NETLIST $::net SIGNOFF_DIR $dir]]
    set keep {}
    dict for {k v} $e { if {[info exists ::env($k)]} { dict set keep $k $::env($k) }; set ::env($k) $v }
    set st [catch {exec tclsh [file join $::root benches run.tcl] op -code 15 -nodeset $ns 2>@1} out]
    dict for {k v} $e { if {[dict exists $keep $k]} { set ::env($k) [dict get $keep $k] } else { unset ::env($k) } }
    if {$st} { error "the op from the own power-up failed: $out" }
    set op [nodeset::op_nodes [file join $dir op.nodes]]
    set walk [nodeset::read [nodeset::path filter $::net $c 15]]
    set w 0.0; set wn ""
    dict for {k v} $walk { set d [expr {abs($v - [dict get $op $k])}]; if {$d > $w} { set w $d; set wn $k } }
    puts [format "walk against Newton from the own power-up at %s, code 15: %.4g mV at %s (%d nodes)" $c [expr {$w * 1e3}] $wn [dict size $walk]]
    list [dict size $walk] [expr {$w < 1e-4}]
} -result [list [dict size [nodeset::read [nodeset::path filter $::net tt 7]]] 1]

cleanupTests
