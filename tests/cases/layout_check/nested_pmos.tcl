# Clean case: a PMOS centroid pair (pair_cc_p's tiler and sizes) placed one level down in
# a cell of its own, so that its ring's n-well and its devices lie in different cells two
# levels below the top. Drawn as cell lc_nested; it must pass.
tile_pair lc_inner -type p -style centroid -w 2.0 -l 4.0 -fingers 2 -units 2
draw::new_cell lc_nested
draw::place lc_inner 0 0
