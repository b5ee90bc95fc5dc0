* alpha with a MOS of m = 0
.subckt alpha A B S VDD VSS
XP1 A A S VDD sg13_lv_pmos w=0.3u l=10u m=0
.ends
