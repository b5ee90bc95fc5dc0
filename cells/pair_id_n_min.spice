* pair_id_n_min: matched NMOS pair at the kit's smallest finger, interdigitated, one row A B
* with a dummy at each end. Each device: 1 unit of 2 fingers, each W = 0.15 um, L = 0.13 um.
* Dummies: gate, drain and source on the rail VSS.
.subckt pair_id_n_min GA GB DA DB S VSS
XA DA GA S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
XB DB GB S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
XDUM VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
.ends
