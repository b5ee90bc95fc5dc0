* pair_cc_p: matched PMOS pair, common centroid, two rows A B over B A with a dummy at each end of each row
* and a row of dummies below and above them (16 dummy fingers in all).
* Each device: 2 units of 2 fingers, each finger W = 2 um, L = 4 um (4 fingers in parallel).
* Dummies: gate, drain and source on the rail VDD; the substrate is tied to VSS by the outer ring.
.subckt pair_cc_p GA GB DA DB S VDD VSS
XA DA GA S VDD sg13_lv_pmos w=2u l=4u ng=1 m=4
XB DB GB S VDD sg13_lv_pmos w=2u l=4u ng=1 m=4
XDUM VDD VDD VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=16
.ends
