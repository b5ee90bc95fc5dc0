# Declarations for the layout check's nested case with its centroid pair: the PMOS
# centroid pair one level down (nested_pmos.tcl), its devices chosen by the inner cell's
# net names GA, GB, DA, DB.
declare lc_nested -rings {n p} -dummies ends -devices {A {g GA d DA} B {g GB d DB}} -centroid {{A B}}
