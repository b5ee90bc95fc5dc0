# Planted case: a small varactor (W = 1 um, L = 2 um) without the dummy at the left end of
# its row (the dummy's instance deleted; its tie to the ring stays), so that the row's
# left-end gate is the varactor's own. By hand: the one-finger dummy is 0.38 + 2 + 0.38 =
# 2.76 um wide, the varactor starts Act.b (0.21 um) after it, at 2.97 um, and its gate one
# contact column (0.38 um) further, at 3.35 um. Drawn flat as cell lc_varactor_no_dummy.
varactor lc_varactor_src -w 1.0 -l 2.0
drop_left_dummy lc_varactor_src
flatten lc_varactor_no_dummy
load lc_varactor_no_dummy
