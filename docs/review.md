# The project's review table

One row for each finding of the design review of the architecture, first round (R1 to R11),
naming the test or run that is to show its fix, and its state here. A row is open until that
test or run has landed and passes. Cases of the second review of the plan are in "Second
review of the plan" (doc folder), with their rows at the end of this table.

| ID | finding | shown by | state |
|---|---|---|---|
| R1 | trim_span can't pass with N0 = 5 | the hand analysis's span prediction with IC compression and leakage (>= 4.3, IC < 0.05 at code 15), its comparison with the trim bench, and spec row trim_span at tt | open: hand analysis (build step 3), DAC and trim bench (steps 6, 8) not built |
| R2 | C sized from kT/C under-reads the noise row about 9x in power | size.tcl's integral of the row's own input-referred density (OTA2 term, flicker) at the worst corner, compared with .noise at tt; spec row noise at 11 corners | open: build steps 3 and 8 |
| R3 | noise stretch and area stretch collide at a 5 dB gain | size.tcl's table of gain, C, noise, area and THD, choosing gm1/gm3 in 1.8 to 2.5 | open: build step 3 |
| R4 | OTA1 has no tail, so the trim doesn't reach it | every OTA1 current from the trimmed bias (<= 20 nA a branch); size.tcl's VDD current at tt, ff 0 C, ff 70 C; spec rows core_current and lp_gain_1hz at 11 corners | open: build steps 3, 7, 8 |
| R5 | gate tunnelling into bp and lp exceeds what the OTAs drive | size.tcl's gate-current budget (< 10% of the smallest OTA output current at ff 70 C) and its offset; op at ff 70 C; a varactor bench at the vctrl ends | open: build steps 3, 5, 8. A first study ran (second review, case 3): 94.7 pA at ff 70 C, vctrl = vcm + 0.3 V, for a 10 x 10 um varactor |
| R6 | the halved-cap fault can't hit one integrator | [[fault]] halving cap_unit_b, failing spec:lp_fc, its build leaving the calibration table alone | open: cap arrays (step 5), biquad (step 10) |
| R7 | the FFT checks its arguments, not the record | tests of checks/fft.tcl: 8.6 Hz record with nominal parameters, 4095 rows, uneven steps, a -40 dB third harmonic | open: build step 9 |
| R8 | start-up is never gated | spec row startup at 11 corners, and the start-up-removed fault failing it | open: bias and start bench (steps 7, 8), fault (step 10) |
| R9 | the "no code fits" calibration test would pass | tests of benches/calibrate.tcl with both caps x4, failing at every corner | open: build step 9 |
| R10 | the biquad would be extracted many times a CI run | one `signoff sim` call for all corners; faults that rebuild only what they touch; the stage times in docs/ci-budget.md | open: the stage times of this step are recorded (CI budget, "Stage times"); the biquad and its calibration are not built |
| R11 | build steps 4 to 6 of the first plan were many sessions each | each issue's landing in about three hours | open: build steps 1 (skeleton and pair tiler) and 2 (the layout check) have landed; the other ten have not |
| S1 | lp drives no stated load, and no bench loads it | the largest load of lp and bp stated, allowed for in size.tcl, attached in every filter bench | open: biquad and benches not built (pending brief:review2:lp_load) |
| S2 | Q is never checked with mismatch, and the trim can't correct it | a gm-ratio mismatch budget in size.tcl; lp_q at each of 40 mismatch samples at its own calibrated code | open: not built (pending brief:review2:q_mismatch) |
| S3 | the vctrl range is never simulated, and its gate current can break the offset budget | gate current and lp offset at both vctrl ends at ff 70 C with the (1 + gm4/gm2) factor | open: a study ran and the case holds; the varactor is not drawn (pending brief:review2:vctrl_range) |

## The layout check's planted cases (build step 2)

The plan's section 5 asks the layout check to fail each case below for its own reason.
Each is a small layout that the project draws (tests/cases/layout_check, built by Magic in
tests/layout_check.test) or a planted fault; the reason is the line that the check printed
in that test's run, compared there in full. The figures in the centroid and dummy lines were
worked out by hand from the pair tiler's geometry (the test file gives the sums) and agree
with the printed ones to the nanometre.

| case | what is planted | reason printed | state |
|---|---|---|---|
| lc_ring_open | pair_id_n with the right side of its ptap ring erased | the ptap guard ring is not one closed loop (1 piece of ptap, none closed) | fails for its reason |
| guard_ring (cut in two) | the ring cut through its top and bottom sides; extraction sees one net (step 1's miss 2) | the ptap guard ring is not one closed loop (2 pieces of ptap, none closed) | fails for its reason |
| lc_ntap_nmos | pair_id_n with its ring turned into ntap by an n-well over the ring only | no ptap guard ring: the cell holds no ptap; 10 NMOS gates sit in an ntap ring (NMOS needs ptap) | fails for its reason |
| lc_no_right_dummy | pair_id_n without its right dummy | the right-end gate (x 40.010 um) is not a dummy (gate GB, source and drain DB S) | fails for its reason |
| lc_no_left_dummy | pair_id_n without its left dummy | the left-end gate (x 5.350 um) is not a dummy (gate GA, source and drain S DA) | fails for its reason |
| lc_cc_right | four-unit centroid pair, first two units of the lower row swapped | A lies 4.380 um right of B's | fails for its reason |
| lc_cc_left | the same, last two units swapped | A lies 4.380 um left of B's | fails for its reason |
| lc_id_as_cc | an interdigitated pair declared as a centroid pair | A lies 8.760 um left of B's | fails for its reason |
| lc_garbled | a text file named as the cell's GDS | not a layout of lc_garbled: Magic read no cell lc_garbled | fails, exit 1 |
| lc_missing | declared, never built | declared ... but not built | fails, exit 1 |
| lc_undeclared | built, not declared | built ... but not declared | fails, exit 1 |
| lc_two, lc_empty, lc.bad | a second top cell in the file; an empty cell; a name with a dot | holds other top cells than lc_two: lc_undeclared; the cell is empty; its name is not letters, digits and _ only | fail for their reasons |
| lc_cc4, lc_nested | clean twins: the four-unit centroid pair as drawn; a PMOS centroid pair one level down | PASS | pass |
| no_guard_ring fault | tests/faults/no_guard_ring.patch drops the ring placement from the pair tiler | signoff's faults check: the command exited with 2 and printed 'guard ring' | caught |
| nested centroid | the PMOS centroid pair one level down, its devices declared by the inner nets' names | device A (gate GA, drain DA) has no gate in the layout (Magic drops the labels of cells flattened on input) | miss, listed in tests/misses; such a cell is checked for rings and dummies only |

Beside these, tests/layout_check.test holds small layouts written as .mag and .ext text, each
just inside and just past a limit: a ring gap of one grid step (open) and two ring pieces
meeting edge to edge (closed), a ring closed only at a corner point (open), a ring with a bar
across it (two holes), centroids one step apart (pass) and one and a half steps apart (fail)
in each direction, the row ends with the extraction's devices in both orders, an end dummy
one grid step shorter or longer than the units, and a missing or garbled .mag, .ext or
declaration.

### Found by probing the check

A probe of the check, by small layouts written as .mag and .ext text and by cells drawn in
Magic, found the wrong verdicts below. Each is mended, and each has its test in
tests/layout_check.test (the tests named probe-*, and the planted cases lc_two, lc_empty and
lc.bad).

| finding | was | now |
|---|---|---|
| the tiler's rings were Magic's ptap and ntap types, which the kit's Magic writes with the Substrate marker (40/0) and, for ntap, nBuLay (32/0) under the whole n-well: a buried n+ layer under every PMOS pair of step 1 | signoff's drc and lvs passed them | tap_ring paints psd and nsd (p+ and n+ ties alone); the check takes both kinds as tap; signoff's drc, lvs and pex pass the seven cells again |
| a cell with a capacitor or resistor device | can't be checked (a device on no gate) | devices that are no 1.2 V MOS are left alone; a thick-oxide gate is named |
| rings of one type nested, or a third ring outside | the outer ring taken for the inner one, a false reason | the innermost closed loop that holds everything is the ring |
| two groups side by side at one height; an end dummy far away; an upper row joined through a staggered dummy | passed | rows break where neighbours' facing edges are over 2 um apart; a gate joins a row only when its centre and the row's first gate's lie within each other's height |
| a tile turned a quarter (horizontal gates) | each gate a row of its own | rows run up a column of horizontal gates (from the extraction's l and w) |
| NMOS and PMOS in one ring | passed | each gate's nearest closed tap loop must be of its type |
| a tap bar between two rows | "encloses 6 of 12" | "not one loop: it has 2 holes" |
| a pair whose two declarations choose the same gates | passed | fails, naming the shared gates |
| an L-shaped dummy with a unit's box; a dummy 20 nm higher | passed | a dummy's gate must have the unit's length, width, height and area |
| a GDS file with a second top cell; an empty cell; a cell name with a dot | the stray cell ignored; "Magic wrote no .ext"; Tcl's own load called | each fails with its own reason; names are letters, digits and _ |

What the check does not judge: a ring's contacts and metal, or its tie to a rail (a ptap
loop without contacts passes); the diffusion and contacts of a device, only its gates, for
the enclosure; a dummy's diffusion and contacts (its gate's shape is compared with the
nearest unit's); symmetry of an interdigitated pair (A B A B puts A one step left of B by
its nature); the direction of a square gate (W = L), which is taken as vertical; the
centroid of a pair placed one level down (the listed miss).

