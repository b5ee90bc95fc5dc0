# The hand analysis

The hand analysis sizes the Tow-Thomas biquad from its target fc of 20 Hz and predicts what
the benches will measure. It is Tcl code (design/, run by `make sizes`), and this note gives
the circuit it sizes and the choices it makes. Figures are from `make sizes` on the
committed technology fit, at the commit that split the analysis by subject.

## The circuit

OTA2, OTA3 and OTA4 are current-biased. Each has a PMOS input pair in weak inversion fed by a
PMOS tail, NMOS diode loads, and on each side an NMOS series chain that mirrors the diode's
current divided by M. The chains' top units are cascodes that hold the mirror's output at the
diode's Vds, while the diode's own top units are diode-connected. Side a's chain feeds a PMOS
diode whose PMOS mirror sources the output, and side b's chain sinks it. So gm is the pair's
gm over M, and the output branches carry I_d / M.

OTA1 is built of the same slices. Its voltage combiners raise the pair's gm by
A_vc = 1 + gmB/gmA, which is 2 in weak inversion, and every one of its currents, the
combiners' too, comes from the trimmed bias line.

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

| gain | units a side | C | worst noise | THD at 5 mV | area |
|---|---|---|---|---|---|
| 2.0 | 88 | 53.1 pF | 89.7 uVrms | -52.0 dB | 208,100 um2 |
| 2.4 (chosen) | 48 | 29.0 pF | 89.8 uVrms | -49.9 dB | 157,200 um2 |

At the former 20.5 pF (34 units) the worst noise is 101.0 uVrms, over the row. It read
89.5 uVrms at four MOS corners with typical C at the calibrated code.

| corner | code | fc | noise | lowest fc | noise there |
|---|---|---|---|---|---|
| tt | 7 | 20.00 Hz | 74.6 uVrms | 19.14 Hz | 77.3 uVrms |
| ss_slowrc_0c | 9 | 20.30 | 70.6 | 19.21 | 73.7 |
| ss_slowrc_70c | 9 | 20.00 | 80.4 | 19.22 | 83.0 |
| ss_fastrc_0c | 5 | 20.95 | 73.1 | 18.84 | 79.7 |
| ss_fastrc_70c | 5 | 20.74 | 83.0 | 18.86 | 89.8 |
| ff_slowrc_0c | 10 | 20.63 | 65.3 | 19.25 | 68.9 |
| ff_slowrc_70c | 9 | 19.38 | 78.3 | 19.27 | 78.7 |
| ff_fastrc_0c | 5 | 19.75 | 71.9 | 18.94 | 74.4 |
| ff_fastrc_70c | 5 | 20.07 | 81.0 | 18.85 | 85.5 |
| ff_lowr_highc_70c | 7 | 20.08 | 76.1 | 19.07 | 79.4 |
| ss_highr_lowc_0c | 7 | 20.96 | 73.1 | 19.06 | 78.9 |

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
| drawn cells | 39,700 um2 |
| devices priced by kind | 19,500 um2 (long PMOS 12,200, short NMOS 6,400, short PMOS 900) |
| cap array, 8 x 12 units and a dummy ring (cap_int as drawn) | 69,600 um2 |
| rppd resistor | 6,900 um2 |
| varactors, two drawn cells | 900 um2 |
| total, times 1.15 | 157,200 um2 |

This is over the area row (120,000 um2). The devices alone come to 68,200 um2 with routing,
which leaves 51,800 um2 for the cap array, about 2 x 24 units, where the worst noise is near
120 uVrms. So no C holds both rows with today's drawn cells, and the area budget is listed as
pending until the rows are folded and the floorplan is drawn.

## What moved with C

The OTAs' currents grow with C at a fixed fc, so the VDD current, the DAC unit and the charge
pump's current grow with it. The reference keeps its 20 nA, with fewer columns (15) a side.

| figure | at 20.5 pF | at 29.0 pF |
|---|---|---|
| fc, Q, LP gain at tt, code 7 | 20.0 Hz, 0.711, 7.78 dB | 20.0 Hz, 0.712, 7.74 dB |
| gm1 to gm4 at tt, code 7 | 6.28, 2.56, 2.56, 3.61 nS | 8.81, 3.62, 3.62, 5.08 nS |
| VDD current at tt, code 7 | 96 nA | 118 nA |
| VDD current at most (code 15) | 155 nA | 196 nA |
| trim span at tt | 4.96 | 4.88 |
| THD at 5 mV, tt | -49.9 dB | -49.9 dB |
| DAC unit at tt | 0.98 nA | 1.38 nA |
| charge pump current at tt | 1.96 nA | 2.76 nA |
| largest load on lp, bp | 1.71 pF, 0.46 pF | 2.40 pF, 0.54 pF |

The vctrl range stays vcm +- 0.25 V. The gate-current share is now worst at ff_slowrc_70c
(87.8% of it at code 0), because the slow RC corner gives the smallest OTA currents at the
highest gate current.
