# Planted case: an interdigitated pair at pair_id_n's sizes (A B A B, one row), which the
# case's declarations present as a centroid pair. A's centroid lies one unit step (8.76 um)
# left of B's. Drawn as cell lc_id_as_cc.
tile_pair lc_id_as_cc -type n -style interdigitated -w 2.0 -l 4.0 -fingers 2 -units 2
