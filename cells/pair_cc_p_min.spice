* pair_cc_p_min: matched PMOS pair at the kit's smallest finger, common centroid, two rows
* A B over B A with a dummy at each end of each row
* and a row of dummies below and above them (12 dummy fingers in all). Each device: 2 units of 1 finger, each
* W = 0.15 um, L = 0.13 um. Dummies: gate, drain and source on the rail VDD; the substrate
* is tied to VSS by the outer ring.
.subckt pair_cc_p_min GA GB DA DB S VDD VSS
XA DA GA S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=2
XB DB GB S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=2
XDUM VDD VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=12
.ends
