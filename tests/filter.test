# The low-pass algebra of the hand analysis against hand calculations.
source [file join [file dirname [file normalize [info script]]] hand.tcl]

test filter-fc-butterworth "the -3 dB frequency is f0 at Q = 1/sqrt(2), 0.6436 f0 at Q = 1/2" -body {
    list [format %.6f [size::fc_over_f0 [expr {1 / sqrt(2)}]]] [format %.4f [size::fc_over_f0 0.5]]
} -result {1.000000 0.6436}

test filter-lp-formulas "with no node conductance: w0 = sqrt(gm2 gm3) / C, Q = sqrt(gm2 gm3) / gm4, gain gm1 / gm3" -body {
    set g1 6e-9; set g2 2.5e-9; set g3 2.5e-9; set g4 3.5e-9; set c 20e-12
    lassign [size::lp $g1 $g2 $g3 $g4 $c $c 0 0] f0 q gain
    list [expr {abs($f0 / (sqrt($g2 * $g3 / ($c * $c)) / (2 * 3.14159265358979)) - 1) < 1e-9}] \
         [expr {abs($q / (sqrt($g3 * $g2) / $g4) - 1) < 1e-9}] [expr {abs($gain / ($g1 / $g3) - 1) < 1e-9}]
} -result {1 1 1}

test filter-lp-conductance "a conductance at lp lowers the gain to gm1 gm2 / (gm2 gm3 + gm4 gl) (hand calculation)" -body {
    set g1 6e-9; set g2 2.5e-9; set g3 2.5e-9; set g4 3.5e-9; set c 20e-12; set gl 0.5e-9
    lassign [size::lp $g1 $g2 $g3 $g4 $c $c 0 $gl] - - gain
    expr {abs($gain / ($g1 * $g2 / ($g2 * $g3 + $g4 * $gl)) - 1) < 1e-12}
} -result 1

test filter-lp-halved-c2 "halving C2 moves Q from 5/7 to 1.01 and the -3 dB frequency to about 36 Hz" -body {
    set g 2.5e-9; set c 20e-12
    lassign [size::lp $g $g $g [expr {$g * 7 / 5.0}] $c $c 0 0] f0 q - fc
    set s [expr {20.0 / $fc}]
    lassign [size::lp $g $g $g [expr {$g * 7 / 5.0}] $c [expr {$c / 2}] 0 0] f0h qh - fch
    list [format %.2f $qh] [format %.0f [expr {$fch * $s}]]
} -result {1.01 36}

test filter-lp-halved-c1 "halving C1 instead gives Q = 0.505 and 20 x 1.4142 x 0.6529 / 1.0100 = 18.28 Hz, which only lp_q sees" -body {
    set g 2.5e-9; set c 20e-12
    lassign [size::lp $g $g $g [expr {$g * 7 / 5.0}] $c $c 0 0] - - - fc
    set s [expr {20.0 / $fc}]
    lassign [size::lp $g $g $g [expr {$g * 7 / 5.0}] [expr {$c / 2}] $c 0 0] - qh - fch
    list [format %.2f $qh] [format %.1f [expr {$fch * $s}]]
} -result {0.51 18.3}

cleanupTests
