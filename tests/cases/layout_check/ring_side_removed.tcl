# Planted case: pair_id_n's layout with the right side of its ptap ring removed between
# the corners (tap, contacts and metal1), so that the ring is open. Drawn flat as cell
# lc_ring_open.
tile_pair lc_src -type n -style interdigitated -w 2.0 -l 4.0 -fingers 2 -units 2
set ring [lsearch -inline -glob [cellname list childinst lc_src] tap_ring_p_*]
load lc_src
select cell $ring
lassign [box values] x1 y1 x2 y2
select top cell
flatten lc_ring_open
load lc_ring_open
set rw [tap_ring_width]
box [draw::um [expr {$x2 - $rw}]] [draw::um [expr {$y1 + $rw}]] [draw::um $x2] [draw::um [expr {$y2 - $rw}]]
erase *
