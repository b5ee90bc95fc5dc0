# Planted case: the guard ring cut through its bottom and its top side, so that it falls
# into two pieces of which only one carries the VSS label. Drawn flat as cell guard_ring.
guard_ring gr_src -w 10.0 -h 10.0
flatten guard_ring
load guard_ring
set rw [tap_ring_width]
# a 1 um gap across each horizontal side, cutting tap, contacts and metal1
foreach y [list [expr {-$rw}] 10.0] {
    box [draw::um 4.5] [draw::um [expr {$y - 0.1}]] [draw::um 5.5] [draw::um [expr {$y + $rw + 0.1}]]
    erase *
}
