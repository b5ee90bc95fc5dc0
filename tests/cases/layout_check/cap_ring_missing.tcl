# Planted case: cap_4x4's array (four by four A units in a ring of dummies, at the unit of
# design/sizes.tcl) with the second dummy of the ring's bottom row deleted (its plates'
# bridges and straps stay), so that the array has a hole at row 1, column 2, one pitch
# (the unit's side and gap) right of the array's origin. Drawn flat as cell lc_cap_ring.
source [file join [file dirname $here] design sizes.tcl]
set unit [dict get $sizes design cap_unit]
tile_caparray lc_cap_src -rows 4 -cols 4 -pattern A -side [dict get $unit side] -gap [dict get $unit gap]
load lc_cap_src
set dummies {}
foreach inst [lsearch -all -inline -glob [cellname list childinst lc_cap_src] cap_unit_d*] {
    select cell $inst
    lassign [box values] x y
    lappend dummies [list $inst $x $y]
}
select cell [lindex [lsort -real -index 2 [lsort -real -index 1 $dummies]] 1 0]
delete
select top cell
flatten lc_cap_ring
load lc_cap_ring
