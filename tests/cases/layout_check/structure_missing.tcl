# Declarations for the layout check's exit-status cases: the clean centroid case and a
# cell that is never built.
declare lc_cc4 -rings p -dummies ends -devices {A {g GA d DA} B {g GB d DB}} -centroid {{A B}}
declare lc_missing -rings p -dummies ends
