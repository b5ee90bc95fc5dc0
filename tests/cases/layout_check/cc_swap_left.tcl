# Planted case: a centroid pair of four units a device (pair_cc_n's tiler and sizes) whose
# lower row has its last two units swapped: A B A B over B A A B. A's units sit at
# positions 0 and 2 below and 1 and 2 above, B's at 1 and 3 and 0 and 3, so A's centroid
# lies half a unit step (4.38 um at L = 4 um, two fingers) left of B's. Drawn as cell
# lc_cc_left.
rename pair::sequence pair::sequence_of_tiler
proc pair::sequence {style units row} {
    set s [pair::sequence_of_tiler $style $units $row]
    if {$row == 0} { set s [lreplace $s 2 3 [lindex $s 3] [lindex $s 2]] }
    return $s
}
tile_pair lc_cc_left -type n -style centroid -w 2.0 -l 4.0 -fingers 2 -units 4
