# Declarations for the layout check's exit-status cases: a ring type that does not exist.
declare lc_cc4 -rings x -dummies ends
