* a second definition of gamma
.subckt gamma G D VSS
X1 D G VSS VSS sg13_lv_nmos w=2u l=2u
.ends
