# Declarations of the layout check's planted cases (tests/layout_check.test). Each case
# cell is declared as the cell it was drawn from, so that it fails for its own reason only;
# lc_id_as_cc, an interdigitated pair, is declared as a centroid pair; lc_missing is
# declared and never built; lc_undeclared is built and not declared here.
set pair_devices {A {g GA d DA} B {g GB d DB}}
declare lc_ring_open       -rings p -dummies ends -devices $pair_devices
declare lc_ntap_nmos       -rings p -dummies ends -devices $pair_devices
declare lc_no_right_dummy  -rings p -dummies ends -devices $pair_devices
declare lc_no_left_dummy   -rings p -dummies ends -devices $pair_devices
declare lc_cc_right        -rings p -dummies ends -devices $pair_devices -centroid {{A B}}
declare lc_cc_left         -rings p -dummies ends -devices $pair_devices -centroid {{A B}}
declare lc_cc4             -rings p -dummies ends -devices $pair_devices -centroid {{A B}}
declare lc_id_as_cc        -rings p -dummies ends -devices $pair_devices -centroid {{A B}}
# lc_nested: rings and dummies only. Magic drops the labels of the cells it flattens on
# input, so the inner pair's nets GA, GB, DA, DB have no names in the top cell and its
# devices can't be chosen by name.
declare lc_nested          -rings {n p} -dummies ends
declare lc_garbled         -rings p -dummies ends
declare lc_missing         -rings p -dummies ends
# a cell whose file holds a second top cell; an empty cell; lc.bad (a copy of lc_cc4.gds
# under a name with a dot) is built and can't be declared
declare lc_two             -rings p -dummies ends -devices $pair_devices -centroid {{A B}}
declare lc_empty           -rings p -dummies ends
# the guard ring cut in two (tests/cases/empty_lvs/ring_two_pieces.tcl)
declare guard_ring         -rings p -dummies none
# the mirror tiler's planted case: a 1:1 row whose output is off centre
declare lc_mirror_off      -rings p -dummies ends -devices {A {g IN via IN} O1 {g IN via OUT1}} -centroid {{A O1}}
# the stack tiler's planted cases: its left end dummy missing; its stack right of its diode
declare lc_stack_no_dummy  -rings p -dummies ends
declare lc_stack_off       -rings p -dummies ends -devices {D {g IN via IN} N {g IN via OUT}} -centroid {{D N}}
# the cap arrays' planted cases: a dummy of cap_4x4's ring deleted; an A/B array whose
# columns run B A B A
declare lc_cap_ring        -rings p -dummies none -caps {A {t A b VSS} D {t VSS b VSS}} -capring D
declare lc_cap_b_off       -rings p -dummies none -caps {A {t C1 b VSS} B {t C2 b VSS} D {t VSS b VSS}} \
    -capring D -centroid {{A B}}
# the varactor's planted case: its left end dummy missing
declare lc_varactor_no_dummy -rings {n p} -dummies ends
