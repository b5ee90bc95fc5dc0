* two plates of unequal size, and wiring
.subckt cap_int C1 C2 VSS
X0 C1 VSS cap_cmim l=20u w=20u
X1 C1 VSS cap_cmim l=20u w=20u m=2
X2 C2 VSS cap_cmim l=10u
+ w=10u
X3 VSS VSS cap_cmim l=20u w=20u
Cw0 C1 C2 10f
Cw1 C1 VSS 0.2p
Cw2 VSS C2 1e-13
.ends
