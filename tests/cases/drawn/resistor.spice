* alpha with a resistor element
.subckt alpha A B S VDD VSS
XP1 A A S VDD sg13_lv_pmos w=0.3u l=10u
R1 A B 10k
.ends
