# Planted case: the guard ring with an NMOS finger group drawn inside it, so that the
# layout holds devices that the ring's schematic lacks. Drawn flat as cell guard_ring.
guard_ring gr_src -w 10.0 -h 10.0
flatten guard_ring
load guard_ring
draw::finger_group n 2.0 1.0 2 3.0
