* alpha with a MIM and an rppd beside its PMOS
.subckt alpha A B S VDD VSS
XP1 A A S VDD sg13_lv_pmos w=0.3u l=10u
XC1 A VSS cap_cmim w=20u l=20u m=4
XR1 A B VSS rppd w=0.5u l=50u
.ends
