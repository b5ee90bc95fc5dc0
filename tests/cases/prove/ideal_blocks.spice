* Test netlist for the ota and filter benches: the blocks replaced by ideal elements of known
* value, so that each bench's figures can be checked by hand. gm of OTA1 to OTA4: 8, 3, 3 and
* 4 nS; tails 10, 20, 30 and 40 nA from the bias; OTA1 draws 1 nA of its own, OTA2 and OTA3 2 nA
* each, OTA4 4 nA.
.subckt bias LINE UN0 UB0 UB1 UB2 UB3 T1 T2 T3 T4 COMB VDD VSS
I1 VDD T1 10n
I2 VDD T2 20n
I3 VDD T3 30n
I4 VDD T4 40n
RL LINE VSS 1g
.ends
.subckt dac LINE UN0 UB0 UB1 UB2 UB3 B0 B1 B2 B3 VDD VSS
.ends
.subckt ota_vc INP INN OUT TAIL COMB LINE VDD VSS
G1 VSS OUT INP INN 8n
RT TAIL VSS 1
IS VDD VSS 1n
.ends
.subckt ota_cb INP INN OUT TAIL VDD VSS
G1 VSS OUT INP INN 3n
RT TAIL VSS 1
IS VDD VSS 2n
.ends
.subckt ota_cb7 INP INN OUT TAIL VDD VSS
G1 VSS OUT INP INN 4n
RT TAIL VSS 1
IS VDD VSS 4n
.ends
* The Tow-Thomas of the plan with these gm and C1 = C2 = 20 pF; VDD draws 100 nA.
.subckt biquad vdd vss inp inn vcm lp bp vctrl b0 b1 b2 b3
G1 vss bp inp inn 8n
G2 vss lp bp vcm 3n
G3 vss bp vcm lp 3n
G4 vss bp vcm bp 4n
C1 bp vss 20p
C2 lp vss 20p
IS vdd vss 100n
.ends
