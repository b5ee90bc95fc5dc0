* alpha with a device of the kit's 3.3 V NMOS
.subckt alpha A B S VDD VSS
XP1 A A S VDD sg13_lv_pmos w=0.3u l=10u
XH1 B A S VSS sg13_hv_nmos w=2u l=0.5u
.ends
