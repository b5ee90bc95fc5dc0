# Planted case: an A/B array of two rows of four columns at the unit of design/sizes.tcl
# whose columns run B A B A instead of the interleave's A B B A (its first two columns
# swapped), so that A's columns 2 and 4 against B's 1 and 3 put A's MIM-area centroid one
# pitch (the unit's side and gap) right of B's. Drawn as cell lc_cap_b_off.
source [file join [file dirname $here] design sizes.tcl]
set unit [dict get $sizes design cap_unit]
tile_caparray lc_cap_b_off -rows 2 -cols 4 -pattern BABA -nets {A C1 B C2} \
    -side [dict get $unit side] -gap [dict get $unit gap]
