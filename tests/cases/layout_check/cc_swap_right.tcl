# Planted case: a centroid pair of four units a device (pair_cc_n's tiler and sizes) whose
# lower row has its first two units swapped: B A B A over B A A B. A's units sit at
# positions 1 and 3 below and 1 and 2 above, B's at 0 and 2 and 0 and 3, so A's centroid
# lies half a unit step (4.38 um at L = 4 um, two fingers) right of B's. Drawn as cell
# lc_cc_right.
rename pair::sequence pair::sequence_of_tiler
proc pair::sequence {style units row} {
    set s [pair::sequence_of_tiler $style $units $row]
    if {$row == 0} { set s [lreplace $s 0 1 [lindex $s 1] [lindex $s 0]] }
    return $s
}
tile_pair lc_cc_right -type n -style centroid -w 2.0 -l 4.0 -fingers 2 -units 4
