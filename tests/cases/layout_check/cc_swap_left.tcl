# Planted case: a centroid pair of four units a device (pair_cc_n's tiler and sizes) whose
# lower row has its last two units swapped: A B A B over B A A B. A's units sit at
# positions 0 and 2 below and 1 and 2 above, B's at 1 and 3 and 0 and 3, so A's centroid
# lies half a unit step (4.38 um at L = 4 um, two fingers) left of B's. Drawn as cell
# lc_cc_left.
swap_lower_units 2 3
tile_pair lc_cc_left -type n -style centroid -w 2.0 -l 4.0 -fingers 2 -units 4
