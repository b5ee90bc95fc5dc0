# Planted case, first half: a clean centroid pair drawn as cell lc_two. The test then
# appends the structures of another built case (lc_undeclared, a guard ring) to its GDS
# file, so that the file holds a second top cell beside lc_two.
tile_pair lc_two -type n -style centroid -w 2.0 -l 4.0 -fingers 2 -units 4
