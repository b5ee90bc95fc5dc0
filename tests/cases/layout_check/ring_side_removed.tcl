# Planted case: pair_id_n's layout with the right side of its ptap ring removed between
# the corners (tap, contacts and metal1), so that the ring is open. Drawn flat as cell
# lc_ring_open.
lassign [flat_pair_ring lc_src lc_ring_open] x1 y1 x2 y2
set rw [tap_ring_width]
box [draw::um [expr {$x2 - $rw}]] [draw::um [expr {$y1 + $rw}]] [draw::um $x2] [draw::um [expr {$y2 - $rw}]]
erase *
