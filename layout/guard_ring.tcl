# guard_ring: a ptap ring alone, as a cell of its own, labelled VSS on its metal1.
#   guard_ring NAME ?-w W? ?-h H?    (the inside of the ring, in um)
proc guard_ring {name args} {
    set o [dict create -w 10.0 -h 10.0]
    foreach {k v} $args {
        if {![dict exists $o $k]} { return -code error "guard_ring: unknown option '$k'" }
        if {![string is double -strict $v] || $v <= 0} {
            return -code error "guard_ring: $k '$v' is not a positive size"
        }
        dict set o $k $v
    }
    set ring [tap_ring p [dict get $o -w] [dict get $o -h]]
    draw::new_cell $name
    draw::place $ring 0 0
    set rw [tap_ring_width]
    draw::port VSS m1 [expr {-$rw}] [expr {-$rw}] 0 0
    select top cell
    return $name
}
