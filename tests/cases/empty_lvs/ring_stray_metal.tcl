# Planted case: the guard ring with a stray piece of metal1 inside it, joined to nothing
# and labelled with nothing. Drawn flat as cell guard_ring.
guard_ring gr_src -w 10.0 -h 10.0
flatten guard_ring
load guard_ring
draw::rect m1 4.0 4.0 6.0 4.5
