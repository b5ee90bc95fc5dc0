# The noise and THD models of the hand analysis against closed forms, and the noise at
# every corner against the calibration rule.
source [file join [file dirname [file normalize [info script]]] hand.tcl]

test noise-integral "the noise integral against the closed form (white and 1/f parts)" -body {
    set g1 6e-9; set g2 2.5e-9; set g3 2.5e-9; set g4 3.5e-9; set c 20e-12
    set r [dict create ota1 {gm 6e-9} ota2 {gm 2.5e-9} ota3 {gm 2.5e-9} ota4 {gm 3.5e-9} c_f $c]
    set s1 1e-12; set s2 2e-12; set s3 3e-12; set s4 4e-12; set k1 5e-12
    set parts [dict create ota1 [list $s1 [list $k1 1.0]] ota2 [list $s2 {}] ota3 [list $s3 {}] ota4 [list $s4 {}]]
    set pi 3.14159265358979
    set white [expr {($s1 + ($g3 * $g3 * $s3 + $g4 * $g4 * $s4 + $g4 * $g4 * $s2) / ($g1 * $g1)) * 99.5}]
    set rising [expr {$s2 * pow(2 * $pi * $c / $g1, 2) * (pow(100, 3) - pow(0.5, 3)) / 3}]
    set flick [expr {$k1 * log(200)}]
    set hand [expr {sqrt($white + $rising + $flick) * 1e6}]
    expr {abs([size::noise_integral $r $parts] / $hand - 1) < 0.005}
} -result 1

test noise-hd3 "the tanh pair's third harmonic, gm v^3 / (48 (n UT)^2), against a DFT" -body {
    set gm 1e-9; set nut 0.033; set v 0.012
    set n 256; set pi 3.14159265358979
    set re 0.0; set im 0.0
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {2 * $pi * $k / $n}]
        set i [expr {$gm * 2 * $nut * tanh($v * sin($t) / (2 * $nut))}]
        set re [expr {$re + $i * cos(3 * $t)}]; set im [expr {$im + $i * sin(3 * $t)}]
    }
    set dft [expr {2 * sqrt($re * $re + $im * $im) / $n}]
    set hand [expr {$gm * pow($v, 3) / (48 * $nut * $nut)}]
    expr {abs($dft / $hand - 1) < 0.03}
} -result 1

test noise-worst-order "the worst corner is the one of the largest lowest-fc noise, in both orders" -body {
    set a {{tt 7 20.0 80.0 19.0 85.0} {ff_fastrc_70c 5 20.2 89.0 18.9 95.0} {ss_slowrc_0c 9 20.3 78.0 19.2 82.0}}
    list [size::noise_worst $a] [size::noise_worst [lreverse $a]]
} -result {{95.0 ff_fastrc_70c} {95.0 ff_fastrc_70c}}

test noise-worst-low-fc "the worst is read from the lowest-fc column, not the calibrated code's" -body {
    size::noise_worst {{a 7 20.0 99.0 19.0 85.0} {b 5 20.2 89.0 18.9 90.0}}
} -result {90.0 b}

size::load_tech [size::read_techfit $::fit]
size_committed

test noise-lower-fc-more-noise "at every corner the noise at the lowest fc is above the calibrated code's" -body {
    set bad {}
    foreach row [size::noise_corners] {
        lassign $row cn code fc nz fcl nzl
        if {!($fcl <= $fc && $nzl >= $nz)} { lappend bad $row }
    }
    set bad
} -result {}

test noise-every-corner "noise_corners gives the eleven corners of the specification" -body {
    set l {}
    foreach row [size::noise_corners] { lappend l [lindex $row 0] }
    expr {$l eq [size::corner_names] && [llength $l] == 11}
} -result 1

test noise-thermal-over-c "the white part at a corner falls as C rises, at a fixed fc (thermal power about 1/C)" -body {
    set p [lindex [size::calibrated tt] 0]
    set parts [size::noise_parts $p]
    set white {}
    dict for {k v} $parts { dict set white $k [list [lindex $v 0] {}] }
    set n1 [size::noise_integral $p $white]
    set s [committed_sizes]
    size::size_for [expr {2 * [dict get $s design cap_unit units_per_integrator]}]
    set p2 [lindex [size::calibrated tt] 0]
    set parts2 [size::noise_parts $p2]
    set white2 {}
    dict for {k v} $parts2 { dict set white2 $k [list [lindex $v 0] {}] }
    set n2 [size::noise_integral $p2 $white2]
    size_committed
    set r [expr {pow($n1 / $n2, 2)}]
    list [expr {$r > 1.6 && $r < 2.4}] [format %.2f $r]
} -match glob -result {1 *}

cleanupTests
