# Planted case: a small division stack (W = 2 um, L = 0.13 um, two diode columns of 4 gates,
# a stack of 8) without the dummy at the left end of its row (the dummy's instance deleted;
# its tie to the ring stays), so that the row's left-end gate is the first diode column's.
# By hand: the one-finger dummy is 0.38 + 0.13 + 0.38 = 0.89 um wide, the first column starts
# Act.b (0.21 um) after it, at 1.10 um, and its first gate one contact column (0.38 um)
# further, at 1.48 um. Drawn flat as cell lc_stack_no_dummy.
tile_stack lc_stack_src -w 2.0 -l 0.13 -columns 2 -diode 4 -stack 8
drop_left_dummy lc_stack_src
flatten lc_stack_no_dummy
load lc_stack_no_dummy
