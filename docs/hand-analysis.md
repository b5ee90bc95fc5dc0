# The hand analysis

The hand analysis sizes the Tow-Thomas biquad from its target fc of 20 Hz and predicts what
the benches will measure. It is Tcl code (design/, run by `make sizes`), and this note gives
the circuit it sizes and the choices it makes. Figures are from `make sizes` on the
committed technology fit and drawn table, at the commit that wrote the block netlists.

## The circuit

OTA2, OTA3 and OTA4 are current-biased. Each has a PMOS input pair in weak inversion fed by a
PMOS tail, NMOS diode loads, and on each side an NMOS series chain that mirrors the diode's
current divided by M. The chains' top units are cascodes that hold the mirror's output at the
diode's Vds, while the diode's own top units are diode-connected. Side a's chain feeds a PMOS
diode whose PMOS mirror sources the output, and side b's chain sinks it. So gm is the pair's
gm over M, and the output branches carry I_d / M.

OTA1 is built of the same slices. Its two voltage combiners drive the pair's gates: each is
a long NMOS follower (gate on its input, drain at vdd) over a chain of short units whose gate
is on the other input, and the two chains share one source, which a cascoded NMOS mirror
sinks. So the pair sees A_vc times the input. The seed's A_vc = 1 + gmB/gmA ignores the
follower's body effect: its body is on vss, so its source sees gm + gmb = I / UT, and in weak
inversion A_vc = (gmA + gmB) / (gmA + gmbA) = 1/nA + r/nB. With one current in both
(r = 1) that is 1.57 at tt, and the first netlist measured gm1 at 0.77 of the prediction. A
PMOS source of two columns from the line now feeds each combiner's output, so the chain
carries 5/3 of the follower's current and A_vc is 2.06 at tt (2.0 to 2.1 over the corners,
from each corner's fitted n). Every one of OTA1's currents comes from the trimmed bias line:
the combiner source (6 columns) feeds the sink's diode, the sink takes 10, and the injection
2 a side.

The headroom budget does not yet see where OTA1's pair sits. It takes every pair's common
source at vcm plus the pair's Vsg, but OTA1's gates are the combiners' outputs, which the
power-up finds 0.12 V (tt) to 0.17 V (ss 0 C) under vcm. At the ss 0 C corners the NMOS
division's input rises to 0.74 V, and OTA1's pair is left with 8 to 11 mV of |Vds| (126 mV
at tt), against the budget's 0.12 V (project review table, B11).

Ratios are made by device count at equal current density. OTA2, OTA3, OTA4 and OTA1 are
built of 5, 5, 7 and 6 slices: the tails, the pairs and the NMOS diodes are one column a
slice, and the NMOS stacks are 210 j / g units in series, so that every OTA's division runs at
one density. Then gm4/gm3 = 7/5 (Q) and gm1/gm3 = 2 x 6/5 (the gain ratio 2.4).

The bias is an rppd constant-gm reference: a PMOS pair 1:K in weak inversion, each device in
its own n-well tied to its source, over a cascoded NMOS 1:1 mirror, with a start-up branch.
One column of the reference's NMOS diode is a DAC unit (N0 = 4, then 1, 2, 4 and 8 units),
steered by NMOS pairs into the PMOS bias line or to vdd. The line's PMOS diode feeds every
tail and OTA1's combiners by count.

The resistor is counted as the kit's model counts it. The rppd subcircuit and its model each
widen W by 6 nm, so a 0.5 um wide segment carries 0.5/0.512 of its squares' plain resistance,
and each head adds rzspec/W, 70 ohm. With 80 segments that is 12,765 squares for the same fc
where the plain count gave 12,510, about 2% fewer ohms than intended.

| part | devices | unit |
|---|---|---|
| NMOS chains (diodes, stacks, reference, DAC) | W 2 um L 0.13 um, in series | short units keep the threshold their halo gives them, so a chain leaks far less than one long device |
| PMOS mirrors, tails, bias line | W 0.3 um L 10 um | long, because at low oxide voltage most gate current flows at the gate's edges |
| input pairs of OTA2 to OTA4 | W 0.3 um L 1 um | |
| OTA1's input pair | W 2 um L 10 um | |
| the reference's pair | W 4 um L 1 um | |

## Corners and the calibrated code

The analysis runs at the eleven corners of the specification, with each corner's MOS corner,
temperature, rppd and cap_cmim corners and vcm. cap_cmim is 0.9 times typical at bcs and 1.1
times at wcs. The trim puts fc at the code nearest 20 Hz in log, so at a corner fc can be
left as low as 20 Hz / sqrt(r), where r is the step between the two codes around 20 Hz. A
step is (N0 + k + 1) / (N0 + k), 10/9 from code 5 up, but the fast RC corners find 20 Hz
between codes 4 and 5, a step of 9/8, so fc can sit at 18.85 Hz there rather than 18.97 Hz.
We integrate the noise at both points. The noise at
the lowest fc is the budget, because a lower fc means lower gm at the same C.

## Noise, C and the gain

The noise row integrates the input-referred density of LP from 0.5 Hz to 100 Hz. OTA2's
noise is referred through abs(s C1 + gm4) / gm1, which rises as f^2 above about 28 Hz, so the
integral holds much more than kT/C suggests. Each device's white noise is the fit's floor at
its corner (the PMOS units at about 1.8 times 2 q I) and its flicker the fit's coefficient at
its corner. The flicker coefficient is about 24% higher at ss 70 C than at tt, so the worst
corner is ss_fastrc_70c: slow MOS at 70 C with the small cap_cmim corner.

C and the gain ratio are chosen together. For each gain option we take the smallest array
whose worst noise is 90 uVrms or less, a tenth under the row, and then the option of least
area. The noise stretch (50 uVrms) is out of reach at any C, because the flicker part alone
is 52 uVrms at the worst corner.

The array's unit count a group is a multiple of 4, so that its A B B A columns fill a shape
of 8 columns: 38 units (76 in all) would fit only 4 columns of 19 rows.

| gain | units a side | C | worst noise | THD at 5 mV | area |
|---|---|---|---|---|---|
| 2.06 | 64 | 38.6 pF | 89.4 uVrms | -51.4 dB | 182,800 um2 |
| 2.47 (chosen) | 40 | 24.1 pF | 87.5 uVrms | -49.4 dB | 151,300 um2 |

With A_vc taken as 2 at every corner the choice was 48 units (29.0 pF) at a gain of 2.4;
counted at each corner's n, the gain is 2.47 at tt and the worst corner moves to
ff_fastrc_70c.

| corner | code | fc | noise | lowest fc | noise there |
|---|---|---|---|---|---|
| tt | 7 | 20.00 Hz | 76.8 uVrms | 19.14 Hz | 79.7 uVrms |
| ss_slowrc_0c | 9 | 20.31 | 68.9 | 19.21 | 72.1 |
| ss_slowrc_70c | 9 | 20.05 | 77.5 | 19.22 | 80.3 |
| ss_fastrc_0c | 5 | 20.94 | 71.7 | 18.84 | 78.3 |
| ss_fastrc_70c | 5 | 20.78 | 80.2 | 18.86 | 87.2 |
| ff_slowrc_0c | 10 | 20.58 | 68.9 | 19.25 | 72.8 |
| ff_slowrc_70c | 9 | 19.47 | 79.5 | 19.27 | 80.2 |
| ff_fastrc_0c | 5 | 19.68 | 76.3 | 18.94 | 78.9 |
| ff_fastrc_70c | 5 | 20.14 | 82.6 | 18.85 | 87.5 |
| ff_lowr_highc_70c | 7 | 20.16 | 77.2 | 19.07 | 80.9 |
| ss_highr_lowc_0c | 7 | 20.97 | 71.6 | 19.06 | 77.5 |

## Area

The blocks that are drawn count at their drawn boxes: mirror_p_bias once, mirror_p_ota once
for each OTA, stack_n for each side of OTA2 and OTA3, and mirror_n_bias once. A device that is
not drawn yet counts at its gate area times the box-to-gate ratio of the drawn cells of its
kind. The cap array is priced by its shape (columns A B B A, a multiple of 4, nearest a
square) with the border of the drawn cap_2x2, the varactors at the drawn cell, and the
resistor by its squares, and the sum is taken 1.15 times for the routing between blocks.

| kind | measured on | box over gate area |
|---|---|---|
| long PMOS | mirror_p_bias, mirror_p_ota | 47.4 |
| short NMOS (chains) | stack_n | 12.7 |
| short PMOS | pair_cc_p | 12.2 |
| long NMOS | pair_cc_n | 10.2 |

One ratio a kind is a coarse price. The long PMOS ratio comes from rows of 0.3 um wide units,
so OTA1's 2 um wide pair is priced high. The drawn NMOS chains run from 12.7 (stack_n) to
64.2 (mirror_n_bias, whose cascoded columns are short), and the undrawn NMOS are priced at the
stack's ratio.

| part | area |
|---|---|
| drawn cells | 40,500 um2 |
| devices priced by kind | 23,200 um2 (long PMOS 14,500, short NMOS 7,000, short PMOS 1,000, long NMOS 800) |
| cap array, 10 x 8 units and a dummy ring (cap_int as drawn) | 60,000 um2 |
| rppd resistor | 6,900 um2 |
| varactors, two drawn cells | 900 um2 |
| total, times 1.15 | 151,300 um2 |

This is over the area row (120,000 um2). The devices alone come to 73,300 um2 with routing,
which leaves 46,700 um2 for the cap array, about 2 x 20 units, where the worst noise is near
120 uVrms. So no C holds both rows with today's drawn cells, and the area budget is listed as
pending until the rows are folded and the floorplan is drawn.

## What moved with C

The OTAs' currents grow with C at a fixed fc, so the VDD current, the DAC unit and the charge
pump's current grow with it. The reference keeps its 20 nA, with fewer columns (15) a side.

| figure | at 20.5 pF | at 29.0 pF | at 24.1 pF, A_vc counted |
|---|---|---|---|
| fc, Q, LP gain at tt, code 7 | 20.0 Hz, 0.711, 7.78 dB | 20.0 Hz, 0.712, 7.74 dB | 20.0 Hz, 0.711, 8.01 dB |
| gm1 to gm4 at tt, code 7 | 6.28, 2.56, 2.56, 3.61 nS | 8.81, 3.62, 3.62, 5.08 nS | 7.59, 3.01, 3.01, 4.24 nS |
| VDD current at tt, code 7 | 96 nA | 118 nA | 110 nA |
| VDD current at most (code 15) | 155 nA | 196 nA | 183 nA |
| trim span at tt | 4.96 | 4.88 | 4.92 |
| THD at 5 mV, tt | -49.9 dB | -49.9 dB | -49.4 dB |
| DAC unit at tt | 0.98 nA | 1.38 nA | 1.15 nA |
| charge pump current at tt | 1.96 nA | 2.76 nA | 2.30 nA |
| largest load on lp, bp | 1.71 pF, 0.46 pF | 2.40 pF, 0.54 pF | 2.00 pF, 0.44 pF |

The vctrl range is now vcm +- 0.2 V. It is the widest whose gate current, taken 1.2 times
the fit's (the fit's tolerance; the drawn varactor passed 8% more than the fit at ff 70 C),
holds the 10% share at both ends: at 24.1 pF the OTAs' currents are smaller, and at
vcm + 0.25 V the drawn varactor took 1.056 of bp's share at ff_slowrc_70c. At +- 0.2 V the
share is 78.6% by hand at worst (ff_slowrc_0c, code 0), and 42.4% on the drawn varactor
(tests/varactor.test). The reference keeps its 20 nA with 18 columns a side.
