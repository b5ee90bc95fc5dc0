* alpha with a length that is not a number
.subckt alpha A B S VDD VSS
XP1 A A S VDD sg13_lv_pmos w=0.3u l=ten
.ends
