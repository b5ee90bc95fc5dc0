.subckt cap_int C1 C2 VSS
X0 C1 VSS cap_cmim l=20u w=20u
X1 C2 VSS cap_cmim l=20u w=20u
R1 C1 C2 1k
.ends
