# Planted case: pair_id_n's layout without the dummy at the right end of its row (the
# dummy's instance deleted; its tie to the ring stays), so that the row's right-end gate
# is a unit's. Drawn flat as cell lc_no_right_dummy.
tile_pair lc_src -type n -style interdigitated -w 2.0 -l 4.0 -fingers 2 -units 2
load lc_src
set best -Inf
foreach inst [lsearch -all -inline -glob [cellname list childinst lc_src] dummy_*] {
    select cell $inst
    set x [lindex [box values] 0]
    if {$x > $best} { set best $x; set chosen $inst }
}
select cell $chosen
delete
select top cell
flatten lc_no_right_dummy
load lc_no_right_dummy
