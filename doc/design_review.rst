Second review of the plan
=========================

Cases found by reading the plan and the specification, entered here where they held for the
plan. Each names what shows it and its state. The block is not built yet, so none of them is
fixed; each stands as a row of the pending list until the part it names lands.

Case 1: the lp output drives no stated load
-------------------------------------------

Port lp is the C2 node itself, driven by about 2.5 nS (20 pF at 20 Hz), and no bench loads
it. From the plan's own Q = sqrt(gm3 gm2 C1 / C2) / gm4, a 10 pF load (an ADC input with its
pad and trace) makes C2 = 30 pF: Q = 0.714 x sqrt(20/30) = 0.58, under the 0.6 limit, and the
-3 dB frequency falls to about 13 Hz (natural frequency 16.3 Hz, times 0.80 for Q = 0.58).
The trim restores fc but not Q, since one bias scales every gm. A 1 pF sampling input at
1 kS/s is also about 1 nS of conductance, comparable to the OTAs' gm.

Held by arithmetic on the plan's transfer function; nothing was simulated, as there is no
block yet.

Rule for the biquad and its benches: the datasheet states the largest capacitance and DC
load current on lp and bp; the hand analysis sizes C and the gm ratios with that load; every
filter bench (op, ac, trim, noise, psrr, thd, start, cal) attaches it; where a realistic ADC
load does not fit, a buffer is added within the 1.0 uA of row core_current.

State: the hand analysis (its run at the commit that split it by subject, on the committed
technology fit) states the largest load that keeps Q inside 0.6 to 0.8 with its 3-sigma
mismatch spread at the eleven corners and codes 0, 7 and 15: 2.40 pF on lp, 0.54 pF on bp, and
1.62 pA of DC current on lp (what the gate currents leave of the 10% share).
A 10 pF ADC input does not fit, so a buffer is needed; it is not designed, and no bench
attaches a load yet (pending row brief:review2:lp_load).

Case 2: Q is never checked with mismatch, and the trim can't correct it
-----------------------------------------------------------------------

Only the offset and fc_yield rows use mismatch samples, and the hand analysis has no
mismatch budget for the gm ratios. A sample with gm2 and gm3 6% high and gm4 8% low gives
Q = 0.714 x sqrt(1.06 x 1.06) / 0.92 = 0.82, over the 0.8 limit. The shared trim moves every
gm together, so calibration brings fc into 18 to 22 Hz while Q stays at 0.82, and the sample
counts as good in fc_yield.

Held by arithmetic; nothing was simulated.

Rule for the hand analysis and the benches: size.tcl carries a gm-ratio mismatch budget
(tail and division-mirror areas from the kit's mismatch data) that keeps Q within 0.6 to 0.8
at the budgeted spread; the cal bench reports lp_q for each of the 40 mismatch samples at the
sample's own calibrated code, and any sample out of the row is listed as pending.

State: the hand analysis carries the budget (A_VT and A_beta from the kit's mismatch file,
each device's area; the tails, the NMOS division and the PMOS output mirror of each OTA):
sigma of Q is 2.6% to 3.7%, and Q lies in 0.6301 to 0.7876 at 3 sigma over the eleven
corners (the same run). The cal bench's lp_q at each sample's own code is not built (pending row brief:review2:q_mismatch).

Case 3: the vctrl range is never simulated, and its gate current can break the offset budget
--------------------------------------------------------------------------------------------

Every corner sets vctrl = vcm, where the varactor's oxide sees no voltage, while the
datasheet is to allow vcm +- 0.3 V. Gate current at lp moves lp by (1 + gm4/gm2) I / gm3,
about 2.4 I / 2.5 nS, since the current at lp also shifts bp, which OTA4 passes on.

Shown by the study deck of the varactor's gate current (design study "varactor gate
current", run on the kit's models: one sg13_lv_pmos of 10 x 10 um, gate at vcm, source,
drain and well at vctrl, ngspice 45 operating points):

======  =====  ========  =============================  ===================
corner  temp   vcm       worst gate current             lp offset, 2.4 I/gm
======  =====  ========  =============================  ===================
tt      27 C   0.55 V    9.4 pA at vctrl = vcm + 0.3 V  9.0 mV
ff      70 C   0.50 V    94.7 pA at vctrl = vcm + 0.3 V 91 mV
ff      0 C    0.50 V    34.1 pA at vctrl = vcm + 0.3 V 33 mV
ss      0 C    0.60 V    0.9 pA at vctrl = vcm + 0.3 V  0.9 mV
======  =====  ========  =============================  ===================

At vctrl = vcm the current is zero. The same deck, at tt with the well at 1.2 V, gives
640 pA, against the plan's 0.6 nA. The case holds and is worse than the reviewer's estimate
(36 pA at ff 70 C): the gate current at ff 70 C is 4.7 times the 20 pA budget (10% of a
0.2 nA OTA output current).

Rule for the varactor and the datasheet: the hand analysis budgets gate current and lp offset
at both ends of the vctrl range at ff 70 C with the 2.4 factor, and the varactor's area, or
the datasheet's vctrl range, is set from that result; the op bench runs at both vctrl ends at
ff 70 C.

State: the hand analysis budgets the gate current of every gate on bp and lp at both ends of
the vctrl range, at the eleven corners and code 0, with an area and an edge term fitted on
the kit's models. The varactor is 1 x 20 um and vctrl stays within vcm +- 0.25 V, where bp
takes 87.8% of its 10% share at ff_slowrc_70c, code 0, and lp moves 14.4 mV; at vcm +- 0.3 V
the share is passed and lp would move 36.4 mV (the same run).

The varactor is drawn (cell varactor, a gate of 1 x 20 um between two dummies) and its bench
runs on signoff's extraction of the cell (tests/varactor.test, at the commit that drew it),
with NODE at the corner's vcm:

=============  ============  ================
vctrl - vcm    C, tt         C, ff 70 C
=============  ============  ================
-0.25 V        64.1 fF       66.2 fF
-0.125 V       60.2 fF       61.8 fF
0              57.3 fF       58.8 fF
+0.125 V       55.4 fF       61.9 fF
+0.25 V        67.3 fF       131.8 fF
=============  ============  ================

In strong inversion (NODE at 0, vctrl at 1.2 V) C is 253.0 fF at tt and 257.7 fF at ff 70 C,
0.722 and 0.706 of Cox W L (350.5 and 365.1 fF from the kit's toxo of 1.9704 nm, times 0.96
at ff). At ff 70 C the gate current is -7.10 pA at vcm + 0.25 V, against the hand analysis's
-6.57 pA (+8.2%, inside the prediction's 20%), and 0.59 pA at vcm - 0.25 V. With the pairs'
gate currents and the smallest OTA current of the hand analysis, bp takes 94.0% of its share
at ff_slowrc_70c, code 0, and the varactor's current alone moves lp by (1 + gm4/gm2) I / gm3
= 14.2 mV there (11.8 mV at ff_fastrc_70c), so the range vcm +- 0.25 V holds and stays. The
op bench does not run at the vctrl ends yet (pending row brief:review2:vctrl_range).

At the commit that wrote the block netlists the integrators shrank to 24.1 pF (the project's
review table, B1 and B2), the OTAs' currents with them, and at vcm + 0.25 V the drawn
varactor took 1.056 of bp's share at ff_slowrc_70c. The range is now the widest whose gate
current at 1.2 times the fit's holds the share: vcm +- 0.2 V, where the extracted varactor
takes 42.4% of bp's share and moves lp 5.96 mV at ff_slowrc_70c (tests/varactor.test).
