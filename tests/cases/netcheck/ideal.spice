* Planted case: a cell with a simulator resistor on its output, which netcheck refuses.
.subckt ideal out in VSS
XM out in VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
Rload out VSS 1meg
.ends
