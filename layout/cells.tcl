# The cells that `make layout` builds, one line a cell: name, then the call that draws it.
# Sizes: W = 2 um, L = 4 um, two fingers a unit and two units a device, until the hand
# analysis sets them (design/sizes.tcl). The two cells named _min are drawn at the kit's
# smallest W and L (dog-bone columns, widened gate heads, one-finger units), so that the
# sign-off judges the tiler at its limits too.
set layout_cells {
    pair_id_n  {tile_pair pair_id_n -type n -style interdigitated -w 2.0 -l 4.0 -fingers 2 -units 2}
    pair_cc_n  {tile_pair pair_cc_n -type n -style centroid       -w 2.0 -l 4.0 -fingers 2 -units 2}
    pair_id_p  {tile_pair pair_id_p -type p -style interdigitated -w 2.0 -l 4.0 -fingers 2 -units 2}
    pair_cc_p  {tile_pair pair_cc_p -type p -style centroid       -w 2.0 -l 4.0 -fingers 2 -units 2}
    guard_ring {guard_ring guard_ring -w 10.0 -h 10.0}
    pair_id_n_min {tile_pair pair_id_n_min -type n -style interdigitated -w 0.15 -l 0.13 -fingers 2 -units 1}
    pair_cc_p_min {tile_pair pair_cc_p_min -type p -style centroid -w 0.15 -l 0.13 -fingers 1 -units 2}
}
