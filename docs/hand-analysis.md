# The hand analysis

The hand analysis sizes the Tow-Thomas biquad from its target fc of 20 Hz and predicts what
the benches will measure. It is Tcl code (design/, run by `make sizes`), and this note gives
the circuit it sizes and the choices it makes. Figures are from `make sizes` at the commit
that made the OTAs' divisions plain series chains, on the committed technology fit and drawn
table, unless a row names another run.

## The circuit

OTA2, OTA3 and OTA4 are current-biased. Each has a PMOS input pair in weak inversion fed by a
PMOS tail, and on each side an NMOS current division: a diode of g columns, each a chain of
42 short units in series, and one chain of 210 j / g units (j = 6). Every gate of both sits
on the diode's drain, which is the pair's drain, so the chain divides the diode's current by
M = 30 with no cascode. Side a's chain feeds a PMOS diode whose PMOS mirror sources the
output, and side b's chain sinks it. So gm is the pair's gm over M, and the output branches
carry I_d / M.

Without a cascode the chain's current follows its drain. Side b's drain sits at the output
(vcm), but side a's sits near vdd under the PMOS diode, and at ff 70 C and code 0, where the
chain's current is least, the hand analysis puts OTA4's side a 12.3% over its ratio
(ff_slowrc_70c), against the mirror_error budget's 5%. OTA2's diode and stack alone in
ngspice at that point (mos_ff, 70 C, 1.04 nA into the diode) give +16.3% with the drain at
1.08 V and +1.5% at 0.5 V.
The budget is listed as pending (brief:sizes:mirror_error). At vcm the hand's ratio reads
1 to 7% above the simulated one (OTA2's diode and stack alone: 1.079 of 1/30 by hand against
1.006 at ff_fastrc_70c and 1.2 nA, 1.008 against 0.963 at tt, 0.998 against 0.987 at
ss_slowrc_0c and 5.8 nA), and the diode's drain within 4 mV (0.118 V by hand against 0.122 V
at ff_fastrc_70c, 0.393 V against 0.397 V at ss_slowrc_0c).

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

## Headroom

Each pair's |Vds| is its common source less the division's input, which sits at the diode
chain's Vgs, and each tail's is vdd less the common source. OTA2 to OTA4 take their gates at
vcm, and their pairs sit in wells on their own common source. OTA1's gates are the
combiners' outputs, which sit under vcm by the follower's Vgs, and its pair sits in an n-well
on vdd. Both devices carry a body effect, and we count it with the fit's own law read from
the body: I = Is F((Vg - VT0) / (n UT) - Vs / UT) with Vg and Vs taken from the bulk. So a
source lifted vs over the body needs its gate n vs higher. The follower carries half the
sink less the injection (3 of the combiner source's 6 columns), and its output is
vo = (vcm - Vg0) / n, where Vg0 is the gate voltage that carries that current with the
source on the body. For OTA1's pair, counted down from vdd, vdd - v_cs = (vdd - vo - Vsg0) / n.

The headroom budget takes the least of every pair's and every tail's |Vds| at both ends of
the vcm range (0.5 and 0.6 V), at every corner and code. Its worst is 0.305 V, OTA1's pair
at ss_fastrc_0c, code 15, vcm 0.5 V, against 0.12 V. The tails' least is 0.330 V (OTA2 to
OTA4 at the same corner and code, vcm 0.6 V).

The hand levels against the schematic, with the bound of tests/headroom.test (25%), are in
the table below. OTA1 alone ran with ss_slowrc_0c's code-15 line current (18.4 nA into the
line's 11-column diode) at vcm 0.5 V. The filter rows are the filter's op on the schematic
at the commit that made the OTAs' divisions plain series chains (power-up, then op), as the
least over the four OTAs. The follower's drop reads 14% high, which puts OTA1's source and
its pair's |Vds| about 25 mV low.

| run | figure | hand | simulated |
|---|---|---|---|
| OTA1 alone, ss_slowrc_0c, code 15, vcm 0.5 V | vcm - vo (the follower's drop) | 0.196 V | 0.171 V |
| | v_cs - vo (OTA1's pair) | 0.388 V | 0.389 V |
| | OTA1's pair \|Vds\| | 0.309 V | 0.331 V |
| filter, ss_slowrc_0c, code 11, vcm 0.5 V | least pair \|Vds\| | 0.316 V | 0.338 V |
| | least tail \|Vds\| | 0.443 V | 0.439 V |
| | OTA1's tail \|Vds\| | 0.509 V | 0.485 V |
| filter, ss_slowrc_0c, code 11, vcm 0.6 V | least pair \|Vds\| | 0.389 V | 0.411 V |
| | OTA1's tail \|Vds\| | 0.436 V | 0.412 V |
| filter, ss_slowrc_70c, code 11, vcm 0.5 V | least pair \|Vds\| | 0.369 V | 0.369 V |
| filter, tt, code 8, vcm 0.55 V | least pair \|Vds\| | 0.440 V | 0.444 V |
| | OTA1's tail \|Vds\| | 0.489 V | 0.466 V |

## Ratios and units

Ratios are made by device count at equal current density. OTA2, OTA3, OTA4 and OTA1 are
built of 5, 5, 7 and 6 slices: the tails, the pairs and the NMOS diode columns are one a
slice, and the NMOS stacks are 210 j / g units in series, so that every OTA's division runs at
one density. Then gm4/gm3 = 7/5 (Q) and gm1/gm3 = 2 x 6/5 (the gain ratio 2.4).

The bias is an rppd constant-gm reference: a PMOS pair 1:K in weak inversion, each device in
its own n-well tied to its source, over a cascoded NMOS 1:1 mirror, with a start-up branch.
One column of the reference's NMOS diode is a DAC unit (N0 = 4, then 1, 2, 4 and 8 units),
steered by NMOS pairs into the PMOS bias line or to vdd. The line's PMOS diode feeds every
tail and OTA1's combiners by count.

The resistor is counted as the kit's model counts it. The rppd subcircuit and its model each
widen W by 6 nm, so a 0.5 um wide segment carries 0.5/0.512 of its squares' plain resistance,
and each head adds rzspec/W, 70 ohm. Together they take about 2% off the plain count's ohms,
so the design takes 13,210 squares in 80 segments for its fc.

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
its corner. Every unit of a division chain counts in its flicker, as one device of the whole
chain's area. The flicker coefficient is about 24% higher at ss 70 C than at tt, so the worst
corner is ss_fastrc_70c, slow MOS at 70 C with the small cap_cmim corner, with ff_fastrc_70c
0.1 uVrms under it.

C and the gain ratio are chosen together. For each gain option we take the smallest array
whose worst noise is 90 uVrms or less, a tenth under the row, and then the option of least
area. C is never cut under the drawn array (cap_int, 40 units a side): a smaller array that
holds the target would redraw the array, the reference and its resistor, for less margin on
a noise row that no bench measures yet. The noise stretch (50 uVrms) is out of reach at any array the search tries (up to 600
units a side). The flicker part alone is 46.0 uVrms at the worst corner, and no C lowers it.

The array's unit count a group is a multiple of 4, so that its A B B A columns fill a shape
of 8 columns: 38 units (76 in all) would fit only 4 columns of 19 rows.

| gain | units a side | C | worst noise | THD at 5 mV | area |
|---|---|---|---|---|---|
| 2.06 | 60 | 36.2 pF | 89.6 uVrms | -51.3 dB | 174,000 um2 |
| 2.47 (chosen) | 36 | 21.7 pF | 89.2 uVrms | -49.3 dB | 143,500 um2 |

The search takes gain 2.47 at 36 units, and the design keeps the drawn 40 units (24.1 pF),
whose worst noise is 85.9 uVrms at ss_fastrc_70c at its lowest calibrated fc (18.86 Hz).

| corner | code | fc | noise | lowest fc | noise there |
|---|---|---|---|---|---|
| tt | 7 | 20.00 Hz | 75.7 uVrms | 19.14 Hz | 78.5 uVrms |
| ss_slowrc_0c | 9 | 19.94 | 69.0 | 19.27 | 71.0 |
| ss_slowrc_70c | 9 | 19.99 | 76.5 | 19.28 | 78.8 |
| ss_fastrc_0c | 5 | 20.56 | 71.8 | 18.84 | 77.3 |
| ss_fastrc_70c | 5 | 20.73 | 79.2 | 18.86 | 85.9 |
| ff_slowrc_0c | 10 | 20.37 | 68.4 | 19.25 | 71.6 |
| ff_slowrc_70c | 9 | 19.89 | 76.5 | 19.28 | 78.5 |
| ff_fastrc_0c | 5 | 19.46 | 75.9 | 18.94 | 77.7 |
| ff_fastrc_70c | 5 | 20.62 | 79.4 | 18.87 | 85.8 |
| ff_lowr_highc_70c | 7 | 20.59 | 74.3 | 19.08 | 79.3 |
| ss_highr_lowc_0c | 7 | 20.59 | 71.7 | 19.06 | 76.5 |

The table takes gm1 at the hand analysis's value. At ss_slowrc_0c, code 11, vcm 0.6 V, the
schematic's own gm1 gives 66.6 uVrms (a .noise run on the ac bench's circuit, outside the
project's benches, at the commit that made the OTAs' divisions plain series chains).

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
| short NMOS (chains) | stack_n | 10.7 |
| short PMOS | pair_cc_p | 12.2 |
| long NMOS | pair_cc_n | 10.2 |

One ratio a kind is a coarse price. The long PMOS ratio comes from rows of 0.3 um wide units,
so OTA1's 2 um wide pair is priced high. The drawn NMOS chains run from 10.7 (stack_n) to
64.5 (mirror_n_bias, whose cascoded columns are short), and the undrawn NMOS are priced at the
stack's ratio.

| part | area |
|---|---|
| drawn cells | 39,600 um2 |
| devices priced by kind | 22,200 um2 (long PMOS 14,500, short NMOS 5,900, short PMOS 1,000, long NMOS 800) |
| cap array, 10 x 8 units and a dummy ring (cap_int as drawn) | 60,000 um2 |
| rppd resistor | 7,100 um2 |
| varactors, two drawn cells | 900 um2 |
| total, times 1.15 | 149,300 um2 |

This is over the area row (120,000 um2). The devices alone come to 71,000 um2 with routing,
which leaves 49,000 um2 for the cap array. At 15.7 pF (26 units a side) the whole comes to
132,700 um2 and the worst noise to 100.9 uVrms. So no C holds both rows with today's drawn
cells, and the area budget is listed as pending until the rows are folded and the floorplan
is drawn.

## Figures of the chosen design

| figure | value |
|---|---|
| fc, Q, LP gain at tt, code 7 | 20.0 Hz, 0.706, 8.00 dB |
| gm1 to gm4 at tt, code 7 | 7.63, 3.03, 3.03, 4.26 nS |
| VDD current at tt, code 7 | 106 nA |
| VDD current at most (ff_fastrc_70c, code 15) | 177 nA |
| trim span at tt | 4.85 |
| THD at 5 mV, tt | -49.3 dB |
| DAC unit at tt | 1.11 nA |
| charge pump current at tt | 2.22 nA |
| reference | 20 nA, 18 columns a side |
| largest load on lp, bp | 2.25 pF, 1.52 pF |

The vctrl range is vcm +- 0.2 V. It is the widest whose gate current, taken 1.2 times the
fit's (the fit's tolerance; the drawn varactor passed 8% more than the fit at ff 70 C), holds
the 10% share at both ends at every corner, code 0. At +- 0.2 V the share is 79.6% by hand
at worst (bp, ff_slowrc_0c, code 0).
