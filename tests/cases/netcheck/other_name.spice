* Planted case: a file whose subcircuit is not named after the file.
.subckt pair_x A B
XM1 A B A B sg13_lv_nmos w=1u l=1u
.ends
