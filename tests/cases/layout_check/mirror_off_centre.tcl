# Planted case: a 1:1 NMOS mirror row (W = 2 um, L = 2 um, two fingers a unit, drawn as
# one-finger half-units, the counts being odd) whose slots hold A B A B instead of the
# tiler's A B B A, so that the output's half-units sit one slot right of the reference's.
# By hand: a one-finger unit is sd + L + sd = 0.38 + 2 + 0.38 = 2.76 um wide, the slots
# Act.b (0.21 um) apart, a pitch of 2.97 um; A's slots 0 and 2 against B's 1 and 3 put A's
# centroid one pitch, 2.97 um, left of B's. Drawn as cell lc_mirror_off.
proc mirror::slots {ratio split rows} {
    return {{0 a} {1 a} {0 b} {1 b}}
}
tile_mirror lc_mirror_off -type n -ratio {1 1} -w 2.0 -l 2.0 -fingers 2
