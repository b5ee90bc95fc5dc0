# Planted case: pair_id_n's layout whose ring is ntap instead of ptap. An n-well painted
# over each side of the ptap ring (NW.e beyond it on both edges) turns its tap into ntap;
# the NMOS devices inside stay out of the well. Drawn flat as cell lc_ntap_nmos.
lassign [flat_pair_ring lc_src lc_ntap_nmos] x1 y1 x2 y2
set rw [tap_ring_width]
set e $rules::nw_ntap_enc
foreach side [list \
        [list $x1 $y1 $x2 [expr {$y1 + $rw}]] [list $x1 [expr {$y2 - $rw}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $rw}] $y2] [list [expr {$x2 - $rw}] $y1 $x2 $y2]] {
    lassign $side a b c d
    draw::rect nwell [expr {$a - $e}] [expr {$b - $e}] [expr {$c + $e}] [expr {$d + $e}]
}
