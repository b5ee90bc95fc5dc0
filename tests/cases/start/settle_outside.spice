* stand-in biquad for the start bench's own tests: the reference draws 20.73 nA through 3.365 Mohm
* (the hand analysis's at tt), and the rest of the VDD current jumps at 20 ms to a total of
* 121.12 nA against an op of 110.1 nA; lp sits 0 V above vcm and bp at vcm
.subckt bias VDD VSS
Rr VDD rs 3.365e6
Ir rs VSS 20.73n
.ends
.subckt biquad vdd vss inp inn vcm lp bp vctrl b0 b1 b2 b3
Xbias vdd vss bias
Iload vdd vss dc 89.37n pwl(0 0 1m 0 20m 0 20.001m 100.3900n 1 100.3900n)
Vd vcmd vcm 0
Elp lp vss vcmd vss 1
Ebp bp vss vcm vss 1
Rin inp vss 1T
Rinn inn vss 1T
Rvctrl vctrl vss 1T
Rb0 b0 vss 1T
Rb1 b1 vss 1T
Rb2 b2 vss 1T
Rb3 b3 vss 1T
.ends
