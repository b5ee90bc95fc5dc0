* The bias and the DAC as ideal sources, with a node that has no solution (its current source
* flips sign at 0.5 V), so that every op of the dac bench fails.
.subckt bias LINE UN0 UB0 UB1 UB2 UB3 T1 T2 T3 T4 COMB VDD VSS
Vl VDD LINE 0.3
Rn UN0 VSS 1meg
.ends
.subckt dac LINE UN0 UB0 UB1 UB2 UB3 B0 B1 B2 B3 VDD VSS
Bu LINE UN0 I = 4n
Bx VSS x I = v(x) > 0.5 ? -1m : 1m
Rx x VSS 1g
.ends
