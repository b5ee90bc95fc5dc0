# Planted case: a centroid pair of four units a device (pair_cc_n's tiler and sizes) whose
# lower row has its first two units swapped: B A B A over B A A B. A's units sit at
# positions 1 and 3 below and 1 and 2 above, B's at 0 and 2 and 0 and 3, so A's centroid
# lies half a unit step (4.38 um at L = 4 um, two fingers) right of B's. Drawn as cell
# lc_cc_right.
swap_lower_units 0 1
tile_pair lc_cc_right -type n -style centroid -w 2.0 -l 4.0 -fingers 2 -units 4
