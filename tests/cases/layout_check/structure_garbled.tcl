# Declarations for the layout check's exit-status cases: the clean centroid case and a
# cell whose file holds text, not a layout.
declare lc_cc4 -rings p -dummies ends -devices {A {g GA d DA} B {g GB d DB}} -centroid {{A B}}
declare lc_garbled -rings p -dummies ends
