# The project's review table

One row for each finding of the design review of the architecture, first round (R1 to R11),
of its review of build steps 4 to 8 (T1 to T5) and of its review of build steps 8 to 10 (U1
to U5), naming the test or run that is to show its fix, and its state here. A row is open
until that test or run has landed and passes. Cases of the second review of the plan are in
"Second review of the plan" (docs folder), rows S1 to S3. What the hand analysis found is in
rows H1 to H5, below the table; what build step 4 found (the mirror, stack and charge pump
tilers) in rows M1 to M6; what the repair of the hand analysis found in rows N1 to N6; what
drawing the passives found (cap arrays, resistor, varactor) in rows P1 to P6 and VR1 to VR3;
what writing the block netlists found in rows B1 to B11; the rows V1, V2 and W1 to W5 are those of the shared design review on the working point; what the trim, the calibration and the ac bench found in rows C1 to C14.
Figures marked "make sizes" are from its run at the commit that split the analysis by
subject, on the committed fit and drawn table.

| ID | finding | shown by | state |
|---|---|---|---|
| R1 | trim_span can't pass with N0 = 5 | the hand analysis's span prediction with IC compression and leakage (>= 4.3, IC < 0.05 at code 15), its comparison with the trim bench, and spec row trim_span at tt | predicted (make sizes): span 4.92 at tt (4.64 to 4.92 over the eleven corners), input pairs at IC 0.034 at most at code 15 (OTA1, ss_fastrc_70c), N0 = 4; the DAC alone (dac bench, schematic) spans 4.737 at tt and 4.671 at ff 70 C against 4.75, monotonic at both (B6); open: the trim bench (step 8), pending brief:predict:span_thd |
| R2 | C sized from kT/C under-reads the noise row about 9x in power | size.tcl's integral of the row's own input-referred density (OTA2 term, flicker) at the worst corner, compared with .noise at tt; spec row noise at 11 corners | predicted (make sizes): 87.5 uVrms at the worst of the eleven corners (ff_fastrc_70c at its lowest calibrated fc, 18.85 Hz; 76.8 at tt's code) with C = 24.1 pF an integrator at a gain of 2.47 (B1, B2), each device's noise from the fit at its own corner; open: .noise at tt (pending brief:predict:noise) |
| R3 | noise stretch and area stretch collide at a 5 dB gain | size.tcl's table of gain, C, noise, area and THD, choosing gm1/gm3 in 1.8 to 2.5 | printed by make sizes (gain 2.06 and 2.47, each at its least C for 90 uVrms, units in fours): gain 2.47 (8.01 dB with the OTAs' conductances) and 24.1 pF chosen, 87.5 uVrms, THD -49.4 dB, 151,300 um2 on drawn figures (gain 2.06 needs 38.6 pF, 182,800 um2); the noise stretch is out of reach at any C; no C holds the area row with the noise row (U4, pending brief:sizes:area) |
| R4 | OTA1 has no tail, so the trim doesn't reach it | every OTA1 current from the trimmed bias (<= 20 nA a branch); size.tcl's VDD current at every corner; spec rows core_current and lp_gain_1hz at 11 corners | every OTA1 branch from the bias line, 15.4 nA at most (make sizes: the combiner's diode, ff_fastrc_70c, code 15); the netlist (ota_vc) takes its pair's tail, its combiners' sink feed and their injection from the line, and its gm follows the code: 3.25, 7.79, 12.4 nS at codes 0, 7, 15 at tt (ota bench), 1.19, 1.03, 0.95 of the prediction; VDD current of the filter 107.7 nA at tt, code 7 (filter bench, 0.98 of 110.1 nA); open: the op bench at 11 corners (step 8) and ss 0 C (B4) |
| R5 | gate tunnelling into bp and lp exceeds what the OTAs drive | size.tcl's gate-current budget (< 10% of the smallest OTA output current at every corner) and its offset; op at ff 70 C; a varactor bench at the vctrl ends | predicted (make sizes): budgeted at the eleven corners, code 0, both vctrl ends, with the gate's area and edge terms; varactor 1 x 20 um and vctrl within vcm +- 0.25 V (bp at 87.8% of its share at ff_slowrc_70c, code 0, where the slow RC leaves the smallest OTA currents; lp offset 14.4 mV there); the fit's gate current compared with simulation at ff 70 C (tests/sizes_sim.test); the varactor bench at both vctrl ends on the extracted cell holds the share (VR1); open: op bench at ff 70 C |
| R6 | the halved-cap fault can't hit one integrator | [[fault]] halving cap_unit_b, failing spec:lp_fc, its build leaving the calibration table alone | planted: tests/faults/halved_cap.patch halves cap_unit_b's MIM (and the contact over it) in the layout and C2's unit in the schematic; its build (make layout netlists) leaves cal/codes.csv alone. A capacitor moves no node at DC, so the nodesets are named without capacitor values (benches/nodeset.tcl) and the patched netlist starts from the nominal ones. Caught or not: signoff's faults check at the commit that wrote it (CI budget, build step 8, second half) |
| R7 | the FFT checks its arguments, not the record | tests of checks/fft.tcl: 8.6 Hz record with nominal parameters, 4095 rows, uneven steps, a -40 dB third harmonic | open: build step 9 |
| R8 | start-up is never gated | spec row startup at 11 corners, and the start-up-removed fault failing it | the bias's start bench (schematic, bias and DAC at code 7, every node at 0 V, a 1 ms VDD ramp, 1 s): the VDD current is within 10% of its op before the ramp ends at tt, ff_fastrc_70c and ss_slowrc_0c (in the band from 0.45, 0.32 and 0.88 ms; settle_ms 0 from the ramp's end; 440 points, 5 to 10 s a run); the start-up-removed fault is planted but not caught (B10); open: the biquad's start bench under signoff at 11 corners (step 8) |
| R9 | the "no code fits" calibration test would pass | tests of benches/calibrate.tcl with both caps x4, failing at every corner | tests/calibrate.test caps-x4: the committed calibration's printout with every fc scaled by the hand's factor for both caps times 4 with the benches' loads (0.2593) fails at each of the 8 corners that are run, each named (tt: code 15 gives 8.10 Hz); a trim run at tt on a copy of the netlist whose C1 and C2 units have four times the area gave 8.18 Hz at code 15. The three ss 0 C corners have no nodeset and are not run (pending brief:calibration:ss0) |
| R10 | the biquad would be extracted many times a CI run | one `signoff sim` call for all corners; faults that rebuild only what they touch; the stage times in docs/ci-budget.md | open: the stage times of this step are recorded (CI budget, "Stage times"); the biquad and its calibration are not built |
| R11 | build steps 4 to 6 of the first plan were many sessions each | each issue's landing in about three hours | open: build steps 1 (skeleton and pair tiler), 2 (the layout check), 3 (the hand analysis) and 4 (mirror, stack and charge pump) and 5 (the passives) have landed; the others have not |
| S1 | lp drives no stated load, and no bench loads it | the largest load of lp and bp stated, allowed for in size.tcl, attached in every filter bench | stated by make sizes and in the biquad netlist's head: 2.00 pF on lp, 0.44 pF on bp, 3.37 pA DC on lp (Q inside 0.6 to 0.8 at 3 sigma at every corner); the ota and filter benches attach it (the filter's fc and Q compared with the hand analysis's at that load); a 10 pF ADC input needs a buffer (not designed); open (pending brief:review2:lp_load) |
| S2 | Q is never checked with mismatch, and the trim can't correct it | a gm-ratio mismatch budget in size.tcl; lp_q at each of 40 mismatch samples at its own calibrated code | budget holds (make sizes): sigma of Q 3.1% at tt, code 7, Q 0.6293 to 0.7876 at 3 sigma over the eleven corners; the 3-sigma copy gives lp_q 0.7825 at tt, code 7 (benches/prove.tcl qmm); the cal bench prints lp_q at each sample's own code: 0.645 to 0.793 over the 36 of 40 samples that give a value (signoff's cal runs in the CI run of the commit that wrote the trim bench); 4 samples give none (pending stretch:fc_yield) |
| S3 | the vctrl range is never simulated, and its gate current can break the offset budget | gate current and lp offset at both vctrl ends at ff 70 C with the (1 + gm4/gm2) factor | budgeted (make sizes): vcm +- 0.25 V for a 1 x 20 um varactor; at +- 0.3 V the gate current would pass the share and move lp 36.4 mV at ff_slowrc_70c (the factor's own 37.0 mV); the varactor bench on the extracted cell holds the range (VR1); open: the op bench at both ends (pending brief:review2:vctrl_range) |
| T1 | NMOS diodes and mirrors at IC < 0.05 sit within a few UT of Vgs = 0 at ff 70 C | the stack's division ratio at tt, ff 70 C, ss 0 C within 10% of the hand analysis; each OTA's gm and Q at codes 0, 7, 15 | division ratio of cell stack_n (OTA2's cascoded division, M = 30) by the stack bench (tests/stack.test, build step 4), schematic / signoff's extracted netlist against make sizes: tt -2.9% / -0.8% at code 0, -2.1% / -1.4% at code 15; ff 70 C -1.7% / -0.7%, -1.6% / -0.5%; ss 0 C -1.5% / -0.4%, -1.4% / -1.1% (bound 10%). At ff 70 C, code 0, the stack's output (37 pA) is 6.2 times its devices' Vgs = 0 current (6.0 pA simulated, 3.6 pA by the hand analysis: 10.5 times), 7.4 times on the extracted netlist. Every NMOS mirror output is held at its diode's Vds (the cascoded rows mirror_n_bias, chargepump). The rule's IC 0.3 and 4 UT are out of reach (H4, pending brief:sizes:ic_ndiode_code0 and vgs_ndiode_ut_ff70); the OTAs' gm and Q are build step 7 Each OTA's gm at codes 0, 7, 15 (ota bench, schematic): at tt 1.10 to 1.24, 0.98 to 1.03, 0.95 to 0.97 of the hand analysis; at ff_fastrc_70c 1.06 to 1.12, 1.01 to 1.03, 1.00 to 1.02; at ss_slowrc_0c no operating point (B4); Q 0.701 at tt, code 7 with the load (1.016 of the prediction taken with the load; filter bench) |
| T2 | the start-up-removed fault can't fail spec:startup | the faults check's zero-state operating point, and the start row | the zero state checked at tt and ss_slowrc_0c by benches/zero_state.tcl (the reference's loop cut at its NMOS mirror's output, a current drawn from pg swept from 1 fA: where the loop rests from zero), since ngspice's Newton diverges from nodesets at zero current on these chains: with the start-up the loop rests at 20.25 and 16.39 nA (hand i_ref 20.7 and 17.4); without its kick at the same currents, since its least return below 10% of i_ref is still 3.7 times the current given (a hand value of 3.69 at tt): the reference has no zero-current state at either corner, and the fault can't be caught (B10); a 30 Mohm leak planted on pg makes the state (0.17 nA at tt) and is caught |
| T3 | the mirror row's centroid rule can't hold for odd unit counts | the layout check passing each mirror row, and its planted off-centre case failing | holds (build step 4): tile_mirror makes every count even, drawing each unit as two halves where a count is odd, and fills its slots by an interleave and its point reflection; the layout check passes mirror_n_124 (1:2:4), mirror_p_ota (1:1, A B B A), mirror_p_bias (11:6:5:5:7:6 in four rows) and mirror_n_bias (cascoded, eight devices: both the bottom and the cascode gates checked) with every output's centroid on the reference's within 5 nm, and fails the planted row A B A B (lc_mirror_off: 2.970 um) (tests/layout_check.test) |
| T4 | step 8 can't run without step 9's calibration table | step 8's landing with every bench run | the calibration comes first in the issue: `make build` runs benches/calibrate.tcl (the trim bench by signoff sim at every corner with a nodeset) and writes build/cal/codes.csv; the committed cal/codes.csv holds 8 corners, and op, start and ac read it (-code cal), failing at a corner it lacks (tests/trim.test cal-missing-corner); signoff's [[rebuilt]] compares the two tables |
| T5 | the plan's CI would run the full sign-off three times | the stage times in docs/ci-budget.md | holds: `make build` builds only (layouts, netlists, the layout check), CI's build stage runs it, and the sign-off runs once, inside `make test` (CI budget, "Stage times", build step 4) |
| U1 | the THD bench's 0.2 ms step limit breaks its point share | the thd bench's point count at 11 corners, and the quarter-step comparison outside CI within 0.5 dB | open: the thd bench is build step 9. The hand analysis's budget thd_bench_min now counts the bench as planned, 0.25 s of settling and 4096 points at 5 kHz at a 0.3 ms step, 3,564 points a corner: 21.1 minutes at 11 corners on 2 cores for 4,557 device units (make sizes), inside its 30; pending brief:sizes:thd_bench_min removed |
| U2 | the 20,000-point share of the ac-type runs is about half of what they need | the trim bench's 16 codes in one ngspice session, the calibration reading its table, narrow sweeps, each bench's point count | the trim bench runs its 16 codes in four ngspice sessions of four codes (bench::chains), and ngspice keeps a nodeset in its circuit, so each code is a circuit of its own, loaded with source: about 13 s a code at tt, of which some 8 s read the netlist and 3 s the op's first load, 0.6 s the 58 ac points; 1,023 to 1,065 points a corner (95 to 137 op iterations, 928 ac points). Calibration reads the trim's printout (one signoff sim call); ac sweeps 1 to 80 Hz at 30 points a decade (58 points, 62 to 68 points with the op). The cal bench is not built (pending brief:bench:cal) |
| U3 | CI can't end within 60 minutes as planned, and the biquad is extracted more than once | the table of points and minutes for every bench, fault and extraction in the CI budget, with the whole CI on 2 cores against 60 minutes | the points and minutes of every bench, the two new faults and the calibration's signoff sim are in the CI budget (build step 8, second half); the biquad is not extracted yet (no layout). `.ci/run` on 2 cores is estimated there, over 60 minutes |
| U4 | folding the MOS rows recovers no area, so the area row is passed | make layout's box of each cell, the estimate from drawn figures, then the PMOS rows drawn lower | estimate done here: make layout prints each cell's box (LAYOUT AREA, equal to signoff's CELL.area_um2 for all 13 cells), design/drawn.csv keeps them with each cell's gate area by kind (tests/drawn.test compares it with a fresh layout), and make sizes counts the drawn blocks at their boxes and the rest at the drawn ratios (47.4 for long PMOS, 12.7 for NMOS chains): 156,400 um2 (N5), 151,300 um2 at C = 24.1 pF (B2); open: the rows drawn lower and the floorplan (build step 10), pending brief:sizes:area and stretch:area |
| U5 | noise is not budgeted at the small-C corners or at the lowest calibrated fc | size.tcl's noise at all 11 corners with each corner's C, at the calibrated code and at the lowest fc the calibration rule can leave, and C chosen again with margin | holds (make sizes): at the former 20.5 pF the worst is 101.0 uVrms (ss_fastrc_70c, fc 18.85 Hz), over the row; C = 29.0 pF brought it to 89.8 uVrms, a 10.2% margin (now 24.1 pF and 87.5 uVrms with A_vc counted, B1, B2), with every other budget but the listed area met; tests/noise.test, tests/bias.test (bias-calibrated-low) and tests/size.test (size-noise-margin); the .noise comparison waits for the noise bench (brief:predict:noise) |
| V1 | the filter's operating point is slow, not unique, and missing at ss 0 C | the power-up (benches/nodeset.tcl) at the 11 corners writes nodesets; the op-based benches start Newton from them with no shunt; the op proved steady; figures independent of the analyses' order | at tt, code 7: 4 Newton iterations from the nodeset (1,610 by source stepping with the shunts), 24 s a run of the op bench of which about 15 s parse the deck; lp 1.92 mV under vcm (9.6 mV over with the shunts, B7), steady over 50 ms within 0.025 mV and 0.005% (steady bench); ac alone and ac after an op give the same fc, Q and gains (tests/nodeset.test order-independent). Nodesets hold at 8 corners within 400 ms (338 to 456 points); at the ss 0 C corners, since the varactors' dummies sit on vss (C10), Newton from the power-up's state converges, and its op is the nodeset where the start-up's string wanders (C11): at 400 ms at code 7, 800 ms at code 0 |
| V2 | CI grows with every source-stepped op | each op-based bench prints op_iterations; the CI budget by measured stages on 2 cores | no source-stepped op is left in the filter's benches (the bias and dac benches of the bias block keep theirs); `.ci/run` on a clean clone took 33 min 45 s on 8 cores, about 58 min on 2 cores by its stages (CI budget, build step 8) |
| W1 | a nodeset written from one netlist is read by benches on another | nodesets named by netlist (top subcircuit and a CRC of its subcircuits in name order), corner and code; a bench fails on a nodeset that misses a node or names one the circuit lacks | signoff's copy of the schematic (subcircuits reordered, .ends named) finds the schematic's nodeset (tests/nodeset.test tag-copy); a nodeset without xf.xbias.pg and one with a node the circuit lacks fail the op bench (op-nodeset-short, op-nodeset-long), so do a garbled and a missing file; the ota proof's top level has its own (circuit ota) |
| W2 | one power-up a corner gives no start for the other codes | at tt and ss_slowrc_0c, Newton from code 7's nodeset against each code's own power-up at codes 0 and 15 | Newton from one code's op reaches the next only with the DAC's inverters started on their new rail: from code 7's op with code 6's levels it fails, with bn_0 moved it converges in 16 iterations at tt. A power-up stepped through the codes (one transient, each code held, snapshots by wrnodev) collapses at tt as bit 0 switches (timestep too small at the bias resistor's inner node, with edges of 10 us, 1, 10 and 100 ms, Gear or trapezoidal, reltol 1e-4 or 1e-3), so the trim bench walks instead: codes 0 and 7 from their power-ups, the others from a neighbour's op with the code's levels (benches/nodeset.tcl -compose). At tt the walk's op at code 15 lies within 0.041 mV of code 15's own power-up at every node (tests/trim.test walk-own); at abstol 1 fA Newton failed at ff_slowrc_0c, code 0, from the power-up's state and at ss_slowrc_70c, code 13, from code 12's op, and converged in 4 and 5 iterations at 10 fA, so the op-based decks now use 10 fA. with the walk in four chains (bench::chains), the op at code 15 lies within 0.030 mV of code 15's own power-up at tt (lp) and within 0.057 mV of Newton's op from it at ss_slowrc_0c (xf.xbias.sp_4; tests/trim.test walk-own and walk-own-ss0, in the CI run of the commit that made the chains); the mismatch samples start from the nominal nodeset at tt's code 8 (the op bench's offset row) |
| W3 | the point shares leave 5 minutes for everything else | the whole `.ci/run` budgeted from its measured stages; the power-up stops when every node holds | a node holds when it stays within 0.1 mV of its last value over the last 50 ms; the power-up runs to 400 ms, and where a node still moves, to 800 ms and 1.6 s; a corner listed as not holding runs its first length only (the three ss 0 C corners, about 210 s each); the whole `.ci/run` by stages in the CI budget, with what gives way past 55 minutes |
| W4 | the startup row has no independent reference | the start bench against the checked op (Newton from the nodeset), its end state against the hand analysis, currents through 0 V sources | the start bench solves its op from the nodeset on a second circuit (ngspice applies a nodeset to the first step of a uic transient too, where it stopped the power-up at once), and run.tcl fails a run whose VDD or reference current (the drop across res_ref over the corner's R) lies outside 1.25 of the hand analysis's, or whose lp or bp ends over 50 mV from vcm (tests/nodeset.test start-*); at tt 107.90 nA at the end against an op of 107.90 nA, i_ref 20.51 nA (0.989 of the hand's), lp -1.93 mV, bp +1.21 mV; signoff's run: settle_ms 0 at the 8 corners with a nodeset (453 to 554 points, the reference 0.974 to 1.007 of the hand analysis's), no value at the ss 0 C corners; at tt a run at reltol 1e-5 (872 points) moves no figure more than 0.12% (lp_end_mv -1.9236 against -1.9259 mV) |
| W5 | the check of a nodeset op, and the fallback, need an op found without a nodeset | no rshunt, no noopiter, no fallback; the op proved steady by a transient from it | the steady bench runs 50 ms from the op and fails past 0.1 mV or 0.1%, or when its transient does not come to 50 ms in 200 points (tests/nodeset.test steady-*): steady at tt and the five ff corners (0.050 mV and 0.0084% at worst), not proved at ss_slowrc_70c and ss_fastrc_70c (9.14 ms in 200 points, pending brief:steady:ss_70c); ngspice's transient op can't be switched off, so run.tcl stops ngspice when it says it starts one (op-no-convergence: from a nodeset of zeros at tt the run ends in 14 s) |

## Found by the hand analysis (build step 3)

Each finding comes from design/size.tcl's runs on the committed fit, or from the comparison
of its predictions with simulation (tests/sizes_sim.test), and is mended where it says so.

| ID | finding | shown by | state |
|---|---|---|---|
| H1 | the kit's LV devices carry a current per um of W that grows with W: a 10-unit NMOS chain of W 14 um carries 3.3 times the current a um of one of W 1 um (tt; 2.7 at ff 70 C, 4.1 at ss 0 C) | the first sizing's division (a diode of W 7 um against a stack of W 1 um) simulated 2.4 to 3 times off its W ratio | mended: every composite is whole units of one fitted unit (design/techfit.sp fits each unit used), ratios by count; the division now within 2.5% |
| H2 | at low oxide voltage a PMOS gate's tunnelling current flows mostly at its edges (ff 70 C, +0.1 V: 0.44 pA a um of gate width against 0.003 pA/um2) | a PMOS output mirror of 84 short units lost 24% of its current at ff 70 C, code 0, in simulation | mended: the fit parts gate current into area and edge terms (10 x 10 and 10 x 1 um devices); PMOS mirrors use a long unit (0.3 x 10 um); the mirror now +2.1%, gate currents within 15% |
| H3 | a chain's Vgs = 0 current is not 1/N of a short chain's: a drain-junction term stays (ff 70 C: 1.1 pA a NMOS column, 0.75 pA a PMOS one) | leakage predicted 41% and 27% low at ff 70 C | mended: the fit adds a 40-unit NMOS and a 4-unit PMOS chain; leakage now +19% and -1% |
| H4 | the plan's rule for NMOS diodes (IC 0.3 or more at code 0, 4 UT at ff 70 C) is out of reach at these currents: the OTAs' output branches carry gm n UT, 30 to 80 pA | three sizing runs, below | listed: brief:sizes:ic_ndiode_code0, vgs_ndiode_ut_ff70; every NMOS mirror output is held at its diode's Vds instead |
| H5 | the sizes that matching and the ff 70 C leakage ask for hold 4,607 device units (4,653 with the 4-gate tails of build step 4, M2; 4,557 with the reference's 15 columns of the repair); a transient costs 14.2 us a device and point (design/study/sim_cost.tcl, 2,500 units, 2,008 points in 71 s) | size.tcl's budget thd_bench_min | at the first plan's 9,600 points a corner the thd bench took about 58 minutes at 11 corners on 2 cores; at the planned 3,564 points (U1) it is 21.1 minutes, inside the budget's 30, and the pending row is gone. One way out if the bench runs over, not taken: OTA2 and OTA4 share their input (bp), so that one pair and its diodes feed both outputs' chains |

The attempts at H4, each a run of design/size.tcl with the choices named (figures at ff 70 C,
code 0, for the worst NMOS diode):

| attempt | choices | Vgs of the diode | IC at tt, code 0 | what else it did |
|---|---|---|---|---|
| 1 | plain series division, M = 14 (diode W 7, stack W 1) | 3.3 UT | 0.0005 | mirror errors to 18%; W ratio later found unusable (H1) |
| 2 | the chains' top halves as cascodes, the outputs held at the diode's Vds, M = 14 | 2.9 UT | 0.0003 | mirror errors 5.8% |
| 3 | one NMOS unit (W 2, L 0.13 um), M = 30, stacks of 210 x 6 / g units, diodes g columns of 42; C then chosen for the noise with the PMOS noise floor (20.5 pF) | 3.0 UT | 0.0004 | every other budget met; mirror errors 3.9%, Q 0.627 to 0.789 at 3 sigma (the design committed) |
| (probe) | as 3 at 14.5 pF, with stacks of 210 x 3 / g units | 2.2 UT | | Q at 3 sigma out |

### Predicted figures against simulation

tests/sizes_sim.test simulates each kind of figure that the hand analysis predicts at this
step, at the point named in design/sizes.tcl (`pred`), and fails outside the bound. The
figures of its run at build step 4 (the table the test prints; the tail now 4 gates, M2):

| point | figure | predicted | simulated | bound |
|---|---|---|---|---|
| OTA2's input device at its bias, tt | I_D, gm | 2.43 nA, 76.0 nS | -10.6%, -9.7% | 20% |
| OTA2's sink chain at its bias, tt | I_D, gm | 83.6 pA, 2.28 nS | -13.2%, -13.4% | 20% |
| OTA2's tail at the line's bias, tt | I_D, gm | 4.87 nA, 113 nS | +7.7%, +8.4% | 20% |
| the cascoded division (OTA2), tt / ff 70 C / ss 0 C | I_out / I_in | 0.0328, 0.0329, 0.0327 | -2.5%, -1.8%, -1.3% | 10% |
| the bias line into OTA2's tail at its output voltage, tt | ratio | 0.454 | +0.0% | 10% |
| OTA2's PMOS output mirror, ff 70 C, code 0 | ratio | 0.987 | +2.1% | 10% |
| OTA2's sink chain, Vgs = 0, ff 70 C | leakage | 6.20 pA | +18.8% | 20% |
| OTA2's tail, Vgs = 0, ff 70 C | leakage | 9.51 pA | +0.1% | 20% |
| the varactor at vctrl = vcm + 0.25 V, ff 70 C | gate current | -6.57 pA | +14.1% | 20% |
| OTA2's input device at its code-15 bias, ff 70 C | gate current | -1.79 pA | -0.8% | 20% |

The division stack's own bench (tests/stack.test, cell stack_n, schematic and extracted, codes
0 and 15) is in row T1.

The whole filter's fc, Q, gain, current and noise are predicted (sizes.tcl, `predicted`) and
wait for the netlists (pending brief:predict:*).

## Found at build step 4 (the mirror, stack and charge pump tilers)

| ID | finding | shown by | state |
|---|---|---|---|
| M1 | a charge pump's NMOS steering switch, on with its gate at vdd over a channel at 0.4 V, tunnels gate current into the current it switches, mostly at the gate's edges (the fit's edge term, per um of W) | the cp bench at tt on the schematic, W 2 L 10 um switches: i_dn 1.10 nA against i_up 1.96 nA at vout 0.4 V (56.7%), 10.4% at 0.6 V, 0.8% at 0.8 V; 0.86 nA found flowing in through the gate | mended: the switch is W 0.3 L 0.13 um; size.tcl's budget cp_leak_share (steering channels off and gates on, against I_cp) predicts 1.29% at ff 70 C (a W 2 L 0.13 um switch: 7.7%); signoff's cp bench on the extracted cell: 1.22% at worst (ff_slowrc_70c, vout 0.4 V) over 33 points; stretch row cp_mismatch met. With the repair's C the pump carries 2.76 nA at tt: cp_leak_share 1.13% (make sizes), the cp bench 0.84% at worst (ff_slowrc_70c, vout 0.4 V), by the sign-off run of the repair's commit |
| M2 | a unit of three gates in series can't be halved, so a device of odd count in the bias line (11, 5, 7 columns) could not be centred | tile_mirror's refusal ("a chain of 3 gates in series doesn't halve") on the first sizes | mended: the tails' and the line's chains are 4 gates (make sizes, build step 4): every budget still met (span 4.96, noise 89.5 uVrms, Q 0.6285 to 0.7876 at 3 sigma, 4,653 device units) |
| M3 | four rows of PMOS put P+ Activ more than 20 um from an n-well tie (LU.a) | signoff drc on mirror_p_bias: 20 LU.a places | mended: the row machinery draws an ntap bar between the rows of a PMOS array, a tap piece apart from the ring; drc passes |
| M4 | a cascode row drawn under its bottom row's slots left its 2-gate strips 2.2 um apart, so the layout check split it into rows without end dummies | make check-layout on chargepump's NMOS row | mended: the cascode row has its own pitch, centred on the bottom row; its dummies hug it |
| M5 | the drawn PMOS bias row (mirror_p_bias) is 22,889 um2, about all of the area estimate's devices (23,600 um2 for 4,653 units), and the eight division stacks take about 12,200 um2 more | signoff's figures mirror_p_bias.area_um2 and stack_n.area_um2 | the estimate is rebuilt on the drawn figures (U4, N5): 156,400 um2, over the row; listed: stretch:area, brief:sizes:area |
| M6 | with an odd column count (OTA2's five), the stack's diode can't be centred in one row: the middle column's bottom chain sits left of the stack and its cascode right, so the diode's bottom gates' centroid lies about 8.8 um left of the stack's (by the tiler's geometry: the split column 43.9 um from the centre, one column in five) | layout/tile_stack.tcl's geometry | mended: the tiler splits the middle column's chain in halves either side of the stack, and stack_n declares the diode's and the stack's centroids as a pair (make check-layout) |

## Found at the repair of the hand analysis

The hand analysis was run at every corner of the specification with the fit's noise at each
corner (U5), and its area rebuilt on drawn figures (U4). Each row comes from make sizes on
the committed fit and drawn table, unless it names another run.

| ID | finding | shown by | state |
|---|---|---|---|
| N1 | the worst noise corner is ss_fastrc_70c, not the ff 70 C corner that U5 named: the fit's flicker coefficient is about 24% higher at ss 70 C than at tt, about 14% higher at ss than at ff | the fit's noise rows at the five MOS corners (tests/techfit.test), the noise table of make sizes | mended: C chosen at that corner (U5) |
| N2 | the trim's calibration rule in size.tcl picked the code nearest 20 Hz in Hz, not in log | reading; tests/bias.test (bias-cal-log: 18.9 and 21.1 Hz are as far in Hz, 21.1 is nearer in log) | mended |
| N3 | the gate-current share is worst at the slow RC corners (ff_slowrc_70c), where the OTAs' currents are smallest, not at ff_fastrc_70c | the gate_current_share budget at the eleven corners | holds at vcm +- 0.25 V (87.8% of the share) |
| N4 | at ff 70 C the long NMOS unit passes 2.69 nA at Vgs = 0, more than the fit's 1 nA noise bias, so the noise bias search found nothing and the fit stopped | design/fit.tcl at ff 70 C | mended: the deck sweeps below 0 V for that bias (vgs_nz -0.036 V); the analysis does not read that unit's noise |
| N5 | on drawn figures the block is 156,400 um2, over the area row, and no C holds both the area and the noise rows: the devices alone take 68,200 um2 with routing, which leaves room for about 2 x 24 cap units, where the worst noise is near 120 uVrms | make sizes' area with design/drawn.csv; the area and noise at 34, 42 and 48 units a side (137,500 um2 and 101.0 uVrms; 149,700 and 93.8; 156,400 and 89.8) | listed: brief:sizes:area, stretch:area; the estimate prices OTA1's 2 um wide pair at the 0.3 um rows' ratio, which is high |
| N6 | the fast RC corners (ss_fastrc_0c, ss_fastrc_70c, ff_fastrc_0c, ff_fastrc_70c) calibrate at code 5 with 20 Hz between codes 4 and 5, a step of 9/8, so the calibration can leave fc at 18.84 to 18.86 Hz there, under the 18.97 Hz that a 10/9 step gives | the noise table of make sizes (fc_low); tests/bias.test (bias-calibrated-low) | counted: the noise budget is taken at each corner's own lowest fc; lp_fc's window (18 Hz) still holds |

## Found drawing the passives

The cap arrays, the varactor and the reference resistor were drawn by hand and judged by
signoff. Each row names the run that shows it; the varactor's rows VR1 to VR3 come from
tests/varactor.test, which runs the varactor bench on signoff's extraction of the cell.

| ID | finding | shown by | state |
|---|---|---|---|
| P1 | the hand analysis's cap array, 10 x 10 slots for 2 x 48 units, can't be drawn as columns of one group with a common centroid: with 10 columns no split into two groups of 5 has equal column sums | the tiler's rule (columns A B B A, so a multiple of 4) in design/area.tcl's cap_shape and layout/caparray.tcl | mended: 8 rows of 12 columns (no empty slot), the estimate now takes the tiler's shape and the drawn border of cap_2x2 (cap_int's box 69,590 um2, make layout) |
| P2 | Magic refuses paint of a parent cell over a contact of its child (mimcc), so the top plates can't be strapped across the units | Magic's DRC on a first draft ("This layer can't abut or partially overlap between subcells") | mended: each unit carries its TopMetal1 plate 0.1 um past the MIM, and the tiler joins plates only in the gaps between them |
| P3 | neighbouring A and B columns couple C1 to C2 by 79.2 fF (0.27% of C), and C1 has 25 fF more wiring to VSS than C2, since both edge columns of A B B A ... A B B A are A, beside the ring's VSS plates | checks/cap_figures.tcl on signoff's extraction of cap_int (C1 29.267 pF, C2 29.241 pF, ratio 1.00087), the same figures from an ngspice AC run of that netlist within 0.2% (tests/cap_figures.test) | holds: C1/C2 within 0.5% of 1; the coupling stays in the biquad's extracted netlist |
| P4 | the extraction of a MIM array takes seconds, not the minutes that signoff's help names for 256 units | `signoff extract` of cap_int (140 units) on 2 cores: 2.0 s | counted in the CI budget |
| P5 | Magic writes rppd without EXTBlock (111/0), and neither the kit's deck nor the layout check would notice: the deck reports nothing on res_ref without it (Rppd.d measures only an EXTBlock that is there), and the layout check judges rings around gates only, so a segment outside the ring would pass too | the deck on a res_ref drawn without EXTBlock (no item); tests/resistor.test (extblock) | mended for EXTBlock: res_seg and tile_resistor set the cell property MASKHINTS_EXTBLOCK, which the kit's GDS output writes as 111/0, the tiler's one block over all 82 bodies; tests/resistor.test checks every body 0.18 um inside it. The ring around the segments is checked by no one (not a pending row: the layout check leaves resistors alone by design). res_ref passes drc, lvs and pex (at its first commit, before P6 was mended: 80 segments of 0.5 x 78.19 um, 12,510.4 squares against the sizes' 12,510, +0.003%, box 83.48 x 81.03 um, 6,764 um2 against the estimate's 6,758, wiring 728 fF); lvs drops the shorted dummies and fails the fault res_dummy_open that leaves them open ("rppd: 3 in the layout, 1 in the schematic") |
| P6 | the kit's rppd is 2.3% under squares times rsh: its subcircuit widens W by 6 nm and its r3_cmc model by xw = 6 nm again, so 0.5 um counts as 0.512 um, and each head adds rzspec / W = 70 ohm | tests/resistor.test: R at tt by an ngspice .op of signoff's extracted netlist and of the schematic | at the resistor's commit 3.188 MOhm on both, 2.0% under the sizes' r_tt_ohm (3.252 MOhm); mended: the fit reads the widening (rppd dw, 0.012 um) and rzspec (35 ohm um) from the kit's model file, the hand analysis counts the squares at W + dw and two heads a segment (the sizes' segments, 80), and sizes 12,765 squares for the same fc; res_ref simulates 3.251 MOhm at tt, the sizes' r_tt_ohm 3.250 MOhm (tests/resistor.test, resistance-sizes) |
| VR1 | the vctrl range vcm +- 0.25 V holds the 10% share on the drawn varactor: at ff 70 C and vcm + 0.25 V its gate current is -7.10 pA, against the hand analysis's -6.57 pA (+8.2%); with the hand analysis's pairs and smallest OTA current, bp takes 94.0% of its share at ff_slowrc_70c, code 0, and the varactor alone moves lp 14.2 mV there (11.8 mV at ff_fastrc_70c) | the varactor bench at ff 70 C, judged by checks/varactor.tcl (the top end within 20% of the hand analysis's) | holds; the range stays; the op bench at both ends waits for the biquad (pending brief:review2:vctrl_range) |
| VR2 | at the bottom of the range the extracted varactor's gate current is 0.59 pA against the hand analysis's 0.91 pA at ff 70 C (-35%), while the schematic gives 0.90 pA: the extraction sets pre_layout = 0, which shortens the modelled gate overlap that carries the fit's edge term | the same run, and the bench on cells/varactor.spice | counted: the top end sets the share, and there the hand analysis is 8% low |
| VR3 | the varactor tunes almost nothing: over the range its C moves from 55.4 to 67.3 fF at tt and 58.8 to 131.8 fF at ff 70 C, 0.04% and 0.25% of an integrator's 29.0 pF; its C reaches 0.706 of Cox W L (365.1 fF at ff) only in strong inversion, outside the range | the same run (C at five points of the range, and in strong inversion and accumulation) | not mended: a change of 1% in C (290 fF) needs about 25 times the varactor's swing at tt (4 times at ff 70 C), and its gate current grows with its area past the share; the 4-bit trim is what tunes fc |

## Found writing the block netlists (build step 7)

Each finding comes from the netlists' schematic-level benches (benches/prove.tcl, parts ota,
filter and qmm, and the dac and bias parts), run outside signoff on headers written from
the specification's corners, at the commit that wrote this table, or from the hand
analysis's run at that commit.

| ID | finding | shown by | state |
|---|---|---|---|
| B1 | the seed's A_vc = 1 + gmB/gmA ignores the combiner follower's body effect: its body is on vss, so its source sees gm + gmb = I / UT and in weak inversion A_vc = 1/nA + r/nB, 1.57 at tt with one current in both devices | the first ota_vc netlist: gm1 6.80 nS against 8.81 predicted (0.77), gm2 to gm4 at 0.96 | mended: a PMOS source of two line columns feeds each combiner's output, so the chain carries 5/3 of the follower's current (A_vc 2.06 at tt); the hand analysis counts A_vc from each corner's fitted n; gm1 now 1.03 of the prediction at tt, code 7 |
| B2 | with A_vc counted the noise search picked 38 units a group, whose 76 units the A B B A columns fit only as 4 columns of 19 rows | make sizes at that commit | mended: the search takes unit counts in multiples of 4 (8 columns always fit); C = 40 units, 24.1 pF, 10 rows of 8, worst noise 87.5 uVrms at ff_fastrc_70c; cap_int, res_ref (12,737 squares) and mirror_n_bias (18 columns) redrawn from the sizes |
| B3 | ngspice's op of the block fails: gmin stepping always, and source stepping after a failed first Newton iteration; after a failed op ngspice ran its 10 us transient op and printed its state as figures (lp at 6 mV, pg above vdd) | the filter bench at tt; the ota bench at ss 0 C | mended in the benches: gmin stepping and the first iteration are skipped and 1 Tohm ties each node to ground (rshunt; about 1 pA a supply on ideal blocks, tests/prove.test); benches/run.tcl fails a run whose output says source stepping failed |
| B4 | at ss_slowrc_0c (vcm 0.6 V) no op is found for ota_cb: either the pair and its tail lack headroom or ngspice misses a point that exists | the power-up at the three ss 0 C corners (filter and ota circuits) and Newton from its state | settled: the power-up reaches a working point at the three ss 0 C corners (lp and bp within 2 mV of vcm at 400 ms, the tails 0.96 of the hand analysis's at ss_slowrc_0c), every tail with 0.34 V or more; Newton failed from it because of the varactors' dummies (C10), and with their gates on vss it converges in 4 to 8 iterations; the start-up's string wanders within the model's numbers (C11). OTA1's pair keeps only 8 to 11 mV (B11) |
| B5 | the bias has two operating points that differ in the start-up's PMOS string and the kick chain's inner nodes: the first op of a session gives the DAC's units 1.55% more current at tt (0.8% at ff 70 C) than every later op | the dac bench | counted: the dac bench solves one op before its codes, so all sit on one state; the ota and filter benches sit on the first; a transient start decides which state a start-up reaches (bias part start); restated at the working point: the benches now start from the power-up, so its state is the one they use (op bench at tt: 107.90 nA); which of the dac bench's two states it equals was not run |
| B6 | the DAC's off switches leak by gate-edge tunnelling at their channel's 1 V, 3.3 times (tt) and 5.2 times (ff 70 C) what the hand analysis counts at 0.6 V | the dac bench at code 0: 14.2 and 105 pA against 4.3 and 20.4 pA | listed: brief:netlist:dac_leak, tests/misses rows dac-ff_fastrc_70c-span and dac-leak-ff70 (the DAC's span 4.671 at ff 70 C) |
| B7 | lp sits 9.6 mV above vcm at tt, code 7 (bp 1.8 mV under) with the inputs at vcm: the OTAs' systematic output offsets, which the hand analysis does not count (it counts gate currents only) | the filter bench's op at tt, code 7 | open: near the offset row's 10 mV (stretch); its 40 samples are build step 9 |
| B8 | the hand analysis counts two combiner sources on the bias line; the netlist draws one (6 columns) and the two injection sources (2 a side) | cells/ota_vc.spice | counted as is: the line's gate area and the estimate's two combiner sources are 2 columns high, a conservative price |
| B9 | at C = 24.1 pF the OTAs' currents are smaller, and the drawn varactor at vcm + 0.25 V took 1.056 of bp's 10% share (lp 1.011) at ff_slowrc_70c, code 0; the hand analysis put it at 0.982 with the fit's gate current, 8% under the extraction's | tests/varactor.test on signoff's extraction, run by CI at the commit that wrote B1 to B8 | mended: the range is the widest whose gate current at 1.2 times the fit's (its tolerance) holds the share: vcm +- 0.2 V, share 0.786 by hand at worst (ff_slowrc_0c); on the drawn varactor bp takes 0.424 and lp 0.379 at ff_slowrc_70c, the top end's gate current -2.52 pA (hand -2.72 pA) and lp moves 5.96 mV |
| B10 | the reference has no zero-current state at tt or ss_slowrc_0c, with or without its start-up's kick: at 1 fA given its loop returns 0.30 nA at tt, and its least return below 10% of i_ref is 3.72 times at tt (3.67 at ss 0 C), a gain near K exp(-I R / n UT) (3.69 by hand), so leakage alone starts it | benches/zero_state.tcl on the design, on the fault's copy and on a planted 30 Mohm leak on pg (tests/bias_bench.test) | listed: the fault startup_removed is planted and run by signoff's faults check, and not caught (pending brief:fault:startup_removed, biquad:faults:startup_removed; tests/misses bias_bench.test fault-caught); the state the plan feared exists only with a leak of that size on pg |
| B11 | OTA1's PMOS pair has 11 mV of \|Vds\| at ss_slowrc_0c and ss_highr_lowc_0c and 8 mV at ss_fastrc_0c (126 mV at tt): its gates are the combiners' outputs, 0.174 V under vcm at ss 0 C, while the NMOS division's input sits at 0.736 V; the hand analysis takes OTA1's common source from vcm, as for OTA2 to OTA4 (OTA2's pair has 116 mV there) | the power-up's end state at the three ss 0 C corners and tt (the node voltages, labelled by reading each state file) | mended by C14: the divisions are plain series chains, and the hand analysis counts OTA1's common source from the combiners' level |

## Found at build step 8, second half (trim, calibration and ac)

Each finding comes from the trim, ac and cal benches and the calibration, run on the schematic
by `signoff sim` and by benches/run.tcl on headers from benches/corner.tcl, at the commit that
wrote them.

| ID | finding | shown by | state |
|---|---|---|---|
| C1 | ngspice keeps a nodeset in its circuit and applies it at every op (INITFIX), and `reset` or `alterparam` reads the whole netlist again; so one session can't start each code from its own nodeset without reading the circuit again, about 8 s a code, and every op also costs about 3 s in its first load | rusage of an op run twice and of `source` and `reset` at tt: 7.4 s of subcircuit expansion a reading, 3.1 s of load for 5 iterations (70 ms an iteration past the first) | the trim bench reads a circuit a code, in four sessions side by side (bench::chains), since signoff's faults check runs the trim at one corner after another; its cost is in the CI budget; pending brief:ci:two_cores |
| C2 | Newton from one code's state fails at the next code when the DAC's inverters start on the wrong rail | op at code 6 from code 7's nodeset: fails; with b0 and bn_0 at code 6's levels, 16 iterations (tt) | mended: nodeset::compose sets the levels, the inverses and the switched bits' own nodes; tests/trim.test compose-* |
| C3 | a power-up stepped through the codes collapses as a bit switches ("timestep too small" at the bias resistor's inner node, tt, code 15 to 14) | the stepped power-up with edges of 10 us, 1, 10 and 100 ms, Gear and trapezoidal, reltol 1e-4 and 1e-3: each stops where the bit's level passes mid-rail | not mended: the codes are reached by the walk (C2) instead; the cause is not found |
| C4 | at abstol 1 fA Newton fails from a good start | op at ff_slowrc_0c, code 0, from the power-up's state, and at ss_slowrc_70c, code 13, from code 12's op: no op at 1 fA, 4 and 5 iterations at 10 fA | mended: the op-based decks take abstol 10 fA (the power-up's), itl1 500 |
| C5 | a stuck op ran for 20 minutes without the transient op's note reaching run.tcl | the first calibration: the trim at ss_slowrc_70c, ss_fastrc_70c and ff_fastrc_0c ran into signoff's 20-minute limit | mended: every op-based deck sets `optran 1 0 0 1n 1n 0`, so ngspice's transient op ends at once, and run.tcl fails a run whose output names it |
| C6 | the second-order fit's Q over the whole sweep is 0.888 against the phase's 0.712 at tt, code 7 | bench::fit2 on the ac bench's response, 1 to 80 Hz; 0.727 up to 2 f90, 0.715 from 9 to 27 Hz | the ac bench's Q is the phase method's (|H(f90)| / |H(1 Hz)|); tests/trim.test compares it with the fit up to 2 f90 within 3% (past 2 f0 the OTAs' own poles and zeros bend the response) |
| C7 | a copy of the netlist with each integrator's units at m = 160 gives no op at tt, code 0, from the nominal nodeset (abstol 1 fA), while units of four times the area at m = 40 do | the caps-times-4 probe of review R9 | not explained; the probe used the larger units. The kit's MIM capacitor has 55 mohm in series, 0.34 mohm at m = 160 |
| C8 | signoff runs a fault's build with OMP_NUM_THREADS = 1, so `nproc` gave the power-ups of trim_msb's build one job | the fault's build log: `-jobs 1` | mended: the Makefile's JOBS counts the cores without OMP_NUM_THREADS |
| C9 | at ss_highr_lowc_0c Newton from the power-up's state at code 7 finds no op at 10 fA either | the power-up to 1.6 s (holds, 0.057 mV) and the op from it | mended by C10 |
| C10 | at the three ss 0 C corners Newton finds no op from the power-up's state because of the varactors' dummies: with their gate, source, drain and well all on vctrl (four such devices on one source's node) Newton runs out of iterations (500 or 5,000, the kit's tolerances or ours, gmin 1e-15 to 1e-10); without the varactors it converges in 4 iterations, with one varactor in 6, with one dummy a varactor in 5 to 8, with the dummies' gates on vss in 5 to 8; with OTA1's pair 54 or 79 mV further from its division (its well on vdd) it still fails, so that squeeze (B11) is not the cause | op from the power-up's state at ss_slowrc_0c (400 ms) and from the states at ss_fastrc_0c and ss_highr_lowc_0c, on copies of the netlist changed one thing at a time; the ota bench's own circuit, which has no varactor, converges in 6 iterations at ss_slowrc_0c | mended: the varactor's dummies have gate, source and drain on vss (the ptap ring, reached in metal2 over the ntap ring: row::block -dummy_ring outer) and their well on vctrl; the cell passes drc, lvs and pex in signoff and the layout check; at ss_slowrc_70c and ss_fastrc_70c the steady run from the op now reaches 50 ms in 21 points (it stopped at 9.14 ms in 200 before) |
| C11 | at ss 0 C the start-up's kick chain and diode string, off, carry currents under the benches' abstol of 10 fA: they drift 0.10 to 0.16 mV over 50 ms at 0.4, 0.8, 1.6 and 6.4 s of power-up, and at reltol 1e-5 as at 1e-4 (kick_c0_19 0.157 mV at 400 ms, 3,148 points, 22.7 minutes), so no power-up holds them to 0.1 mV; Newton, whose current tolerance they are under, leaves them near where its start puts them (within 0.26 mV of the state), and a transient from that op moves them again (sp_3 0.323 mV over 50 ms at ss_slowrc_0c, code 11; sp_2 0.229 mV at ss_fastrc_0c, code 6) while the VDD current holds within 0.006% | the power-up at ss_slowrc_0c and ss_fastrc_0c to 6.4 s and at reltol 1e-5 to 400 ms; the op from the states; the steady bench at the calibrated codes (tests/nodeset.test) | in part: where a window moves, Newton runs from the end state (the circuit's op bench, the state as its nodeset), and where its op lies within 1 mV of the state at every node the op is written as the nodeset (benches/nodeset.tcl, tests/nodeset.test newton-*): for the filter's own nodes this is Newton's check; for the string's nodes it says only that Newton left them there. The op is not proved steady at the ss 0 C corners (listed misses; pending brief:steady:ss_0c); the mend is a start-up whose off branch leaves no node to leakage (the bias block, build step 10) |
| C12 | with the ss 0 C corners running, the ac bench's lp_gain_1hz there was -11.77 dB (ss_slowrc_0c, code 11), -8.37 (ss_fastrc_0c) and -8.06 (ss_highr_lowc_0c) against the row's 0 to 10 dB, and bp's gain -14.6 dB against 5.4 at tt: OTA1's pair had 6 to 9 mV of \|Vds\| (the op bench's least pair headroom), so gm1 fell about tenfold (B11) | signoff's op and ac benches at the 11 corners on the schematic, before the change; the ac bench at ss_slowrc_0c, code 7, on a copy with the pair's well on VDD (6.86 dB, bp 4.04 dB) | mended: the pair's well on VDD; at the calibrated codes lp_gain_1hz is 4.64 dB (ss_slowrc_0c), 6.23 (ss_fastrc_0c), 6.35 (ss_highr_lowc_0c), 8.61 at tt (8.22 before) and 9.03 at most (ss_fastrc_70c), the pair's headroom 38 to 49 mV at ss 0 C (signoff sim op and ac) |
| C13 | with OTA1's pair well on VDD, the trim's walk at ff_slowrc_0c takes 224 Newton iterations from code 0's op to code 1 (44 before), and from the trim's own op at code 0, which the calibration wrote as code 0's nodeset (bp 1.1 uV off the power-up's start), Newton found no op at code 1 in 500 | the trim bench in signoff's faults check (its clean copy's spec), after the calibration; the trim at ff_slowrc_0c again from the power-up's nodesets: 357 iterations in all, 224 the most | mended in part: the calibration keeps the power-up's nodesets of the walk's starts (codes 0 and 7), so the trim bench under signoff walks from what the calibration walked from (tests/calibrate.test walk-starts); the step from code 0 to code 1 at ff_slowrc_0c stays slow to converge |
| C14 | at vcm 0.5 V the pairs' drains sat two stacked diode Vgs up (0.77 V, ss 0 C), so no code fit at ss_slowrc_0c | rows *_vcm_low (vcm_end bench) | mended: plain series divisions, drains at 0.39 V; figures in signoff/pending |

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
| lc_varactor_no_dummy | a varactor of 1 x 2 um without its left dummy | the left-end gate (x 3.350 um) is not a dummy (gate NODE, source and drain VCTRL VCTRL) | fails for its reason |
| varactor_short fault | tests/faults/varactor_short.patch straps the varactor's NODE track to its VCTRL track in the layout only | signoff's faults check: caught by lvs:varactor, the ports NODE and VCTRL are shorted | caught |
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

