* Planted case: a schematic that names a device model the kit does not have.
.subckt bad_model A B
XM1 A B A B sg13_lv_nmosx w=1u l=1u
.ends
