* pair_cc_n: matched NMOS pair, common centroid, two rows A B over B A with a dummy at each end of each row
* and a row of dummies below and above them (16 dummy fingers in all).
* Each device: 2 units of 2 fingers, each finger W = 2 um, L = 4 um (4 fingers in parallel).
* Dummies: gate, drain and source on the rail VSS.
.subckt pair_cc_n GA GB DA DB S VSS
XA DA GA S VSS sg13_lv_nmos w=2u l=4u ng=1 m=4
XB DB GB S VSS sg13_lv_nmos w=2u l=4u ng=1 m=4
XDUM VSS VSS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=16
.ends
