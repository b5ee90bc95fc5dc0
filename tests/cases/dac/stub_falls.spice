* The bias and the DAC as ideal sources, for the dac bench's own tests: I(LINE) = 1 nA (4 + code),
* less 1.001n from code 8 up, so that the step to code 8 just falls (by 1 pA), and 10 pA to VSS beside the units.
.subckt bias LINE UN0 UB0 UB1 UB2 UB3 T1 T2 T3 T4 COMB VDD VSS
Vl VDD LINE 0.3
Rn UN0 VSS 1meg
Rb0 UB0 VSS 1meg
Rb1 UB1 VSS 1meg
Rb2 UB2 VSS 1meg
Rb3 UB3 VSS 1meg
.ends
.subckt dac LINE UN0 UB0 UB1 UB2 UB3 B0 B1 B2 B3 VDD VSS
Bu LINE UN0 I = 1n * (4 + (v(B0) > 0.6) + 2 * (v(B1) > 0.6) + 4 * (v(B2) > 0.6) + 8 * (v(B3) > 0.6)) - 1.001n * (v(B3) > 0.6)
Bl LINE VSS I = 10p
.ends
