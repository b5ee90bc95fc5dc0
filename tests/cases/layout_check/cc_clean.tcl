# Clean twin of the swapped-unit cases: the same centroid pair of four units a device, as
# the tiler draws it (A B B A over B A A B). Drawn as cell lc_cc4; it must pass.
tile_pair lc_cc4 -type n -style centroid -w 2.0 -l 4.0 -fingers 2 -units 4
