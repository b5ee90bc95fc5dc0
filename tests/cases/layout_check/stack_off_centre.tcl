# Planted case: a small division stack (W = 2 um, L = 0.13 um, two diode columns of 4 gates,
# a stack of 8) whose parts run diode, diode, stack, stack instead of the tiler's diode,
# stack, stack, diode, so that the stack sits right of the diode. By hand: a strip of four
# gates is 0.38 + 4 x 0.13 + 3 x 0.18 + 0.38 = 1.82 um wide, the parts Act.b (0.21 um) apart,
# a pitch of 2.03 um; the diode's parts 0 and 1 against the stack's 2 and 3 put the diode's
# centroid two pitches, 4.06 um, left of the stack's. Drawn as cell lc_stack_off.
proc stack::parts {G sd ss} {
    return [list [list $sd {S IN}] [list $sd {IN S}] [list [expr {$ss / 2}] {S n1}] [list [expr {$ss / 2}] {OUT n1}]]
}
tile_stack lc_stack_off -w 2.0 -l 0.13 -columns 2 -diode 4 -stack 8
