* Planted case: a garbled subcircuit line.
.subckt garbled A B
XM1 A B A B sg13_lv_nmos w=1u l=
.ends
