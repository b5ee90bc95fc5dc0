# Planted case: pair_id_n's layout without the dummy at the left end of its row (the
# dummy's instance deleted; its tie to the ring stays), so that the row's left-end gate
# is a unit's. Drawn flat as cell lc_no_left_dummy.
tile_pair lc_src -type n -style interdigitated -w 2.0 -l 4.0 -fingers 2 -units 2
drop_left_dummy lc_src
flatten lc_no_left_dummy
load lc_no_left_dummy
