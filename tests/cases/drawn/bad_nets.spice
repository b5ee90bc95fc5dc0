* alpha with a MOS of three nets
.subckt alpha A B S VDD VSS
XP1 A A S sg13_lv_pmos w=0.3u l=10u
.ends
