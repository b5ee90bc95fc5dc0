* beta: a unit placed twice, once active and once with drain, gate and source on one net;
* gamma, defined here, has no file of its own.
.subckt unit D G S B
X1 D G S B sg13_lv_nmos w=2u l=2u ng=1
.ends
.subckt gamma G D VSS
Xu D G VSS VSS unit
.ends
.subckt beta G D VSS
Xa D G VSS VSS unit
Xb VSS VSS VSS VSS unit
Xc n1 G VSS VSS unit
Xd D G n1 VSS unit
.ends
