* stand-in bias and dac for the start bench's own tests: the same jump to 10.1% over the op's
.subckt bias LINE UN0 UB0 UB1 UB2 UB3 T1 T2 T3 T4 COMB VDD VSS
XP1 pg pg VDD VDD sg13_lv_pmos w=4u l=1u ng=1
Rpg pg VSS 1T
Iload VDD VSS dc 100n pwl(0 0 1m 0 20m 0 20.001m 110.1n 1 110.1n)
RLINE LINE VSS 1T
.ends
.subckt dac LINE UN0 UB0 UB1 UB2 UB3 B0 B1 B2 B3 VDD VSS
RLINE LINE VSS 1T
RUN0 UN0 VSS 1T
RUB0 UB0 VSS 1T
RUB1 UB1 VSS 1T
RUB2 UB2 VSS 1T
RUB3 UB3 VSS 1T
RB0 B0 VSS 1T
RB1 B1 VSS 1T
RB2 B2 VSS 1T
RB3 B3 VSS 1T
.ends
