* alpha: a long PMOS pair, one of two fingers, a short NMOS of m = 3 and a dummy of each.
.subckt alpha A B S VDD VSS
XP1 A A S VDD sg13_lv_pmos w=0.3u l=10u ng=2
XP2 B A S VDD sg13_lv_pmos w=0.3u
+ l=10u
XN1 S B VSS VSS sg13_lv_nmos w=2u l=0.13u m=3
XPD VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=10u m=2
XND VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u m=4
.ends
