* alpha with each kind at its class limit: PMOS at L 4.995 and 5 um, NMOS at L 0.995 and 1 um
.subckt alpha A B S VDD VSS
XP1 A A S VDD sg13_lv_pmos w=1u l=4.995u
XP2 B A S VDD sg13_lv_pmos w=2u l=5u
XN1 A B S VSS sg13_lv_nmos w=4u l=0.995u
XN2 B B S VSS sg13_lv_nmos w=3u l=1e-6
.ends
