# goanna-tiles

A layout library on IHP SG13G2 for the analog front ends of wearable EMG and EOG monitors.
Leaf cells are drawn with Magic's `box` and `paint` on the kit's layers (no PCell, no kit
cell); Magic 8.3 Tcl procedures tile them into matched structures with dummies and guard
rings. The library is proved on a trimmable, sub-microwatt Gm-C Tow-Thomas biquad (1.2 V,
sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) that is to meet its specification over corners
and mismatch, pass DRC and LVS, and still work after extraction.

## Commands

    make build         builds every layout (build/gds/), writes and checks every netlist
                       (build/netlists/), checks every layout's structure, writes the
                       filter's nodesets (build/op/) and runs the calibration
                       (build/cal/codes.csv); no sign-off
    make test          the project's tests, then `signoff run signoff/biquad.toml` (the one
                       sign-off of a CI run), then prints signoff/pending
    make               make build, then the sign-off
    make check-layout  the layout check alone: guard rings, dummies and centroids of every
                       built cell against layout/structure.tcl
    make sizes         the hand analysis: writes design/sizes.tcl and prints its tables and
                       budgets (make techfit: the technology fit it reads)
    make netlists      cells/netlist.tcl writes the schematics that the sizes set, then
                       every schematic goes through ngspice
    make drawn         after make layout, writes design/drawn.csv: each built cell's box
                       beside its schematic's gate area (W L ng m over the active devices)
                       by kind, a PMOS long from L = 5 um and an NMOS from 1 um; the area
                       estimate reads it
    tclsh benches/run.tcl BENCH    the one bench driver (cp, stack, varactor, op, start, trim, ac, cal), as signoff runs it
    make nodesets      the filter's power-up at every corner, code 7: the nodesets (build/op/)
    make nodesets-vcm  the same at the slow corners with vcm and vctrl at 0.5 V, at each corner's code
    make calibrate     benches/calibrate.tcl: the trim bench at every corner (signoff sim), the
                       code nearest 20 Hz at each (build/cal/codes.csv) and a nodeset a code
    make cal           copies build/cal/codes.csv to cal/codes.csv, the committed table that
                       the benches read; commit it after a change that moves fc
    tclsh checks/cap_figures.tcl build/extracted/cap_int.spice
                       C1, C2 (MIM and wiring), their ratio and each plate's wiring, from
                       the netlist that `signoff extract signoff/biquad.toml cap_int` writes

Other targets: `make layout`, `make signoff`, `make clean`, and `make limits`, which copies
the locked specification from the shared lock. CI is `.ci/run`; it installs what is
absent, runs `make build`, then `make test` with an empty HOME, and ends with a line
`N passed, N failed`.

## Tools it needs

- the sign-off command `signoff`, the project's sign-off. Its last line is the verdict, and
  only a last line **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that fails is
  on the pending list;
- Magic 8.3 (layout, extraction), Netgen and KLayout (signoff's LVS and DRC), ngspice 45;
- tclsh 8.6 with tcltest and tcllib; make, patch;
- the IHP SG13G2 kit under `PDK_ROOT`; the Makefile sets `PDK=ihp-sg13g2`, and each ngspice
  deck gets a copy of the kit's `.spiceinit` beside it at run time.

## What is built

| cell | what | ports |
|---|---|---|
| pair_id_n, pair_id_p | NMOS / PMOS pair, interdigitated: one row A B A B, a dummy at each end | GA GB DA DB S, VSS (PMOS: VDD, VSS) |
| pair_cc_n, pair_cc_p | NMOS / PMOS pair, common centroid: A B over B A, a dummy at each end of each row, a row of dummies below and above | as above |
| pair_id_n_min, pair_cc_p_min | the same tiler at the kit's smallest W and L | as above |
| guard_ring | a ptap ring alone | VSS |
| mirror_n_124 | the mirror tiler's fixed proof cell: NMOS 1:2:4, W 2 um, L 2 um, two fingers a unit (drawn as one-finger halves) | IN OUT1 OUT2 S VSS |
| mirror_p_ota | the OTAs' PMOS output mirror 1:1 (chains of 4 gates of 0.3 x 10 um, drawn as halves: A B B A) | IN OUT1 S VDD VSS |
| mirror_p_bias | the bias line's PMOS mirror 11:6:5:5:7:6 (the line's diode; the tails of OTA1 to OTA4; OTA1's combiner source), four rows with ntap bars between them | IN OUT1..OUT5 S VDD VSS |
| mirror_n_bias | the reference's cascoded NMOS mirror 18:18:1:4:1:2:4:8 (its diode; its mirror; the start-up's column; the DAC's N0, b0 to b3 units), chains of 6 gates under 2 cascode gates, W 2 um, L 0.13 um | IN OUT1..OUT7 S VB VSS |
| stack_n | OTA2's series current-division stack (reference design, Fig. 4): a diode of 5 columns of 42 gates and the stack, one chain of 252 (M = 30), every gate on IN, W 2 um, L 0.13 um | IN OUT S VSS |
| chargepump_mirror_n, chargepump_mirror_p | the charge pump's two mirror rows built alone, so that the layout check judges their centroids (signoff judges them inside chargepump) | as mirror_n_bias / mirror_p_ota |
| chargepump | the loop's charge pump: a cascoded NMOS 1:1:1 row and a PMOS 1:1 row from ibias, a PMOS steering pair on the up current, an NMOS one on the down current, two CMOS inverters (upb, dnb), each a tiled cell, in one ptap ring | up dn ibias out vdd vss |
| cap_2x2, cap_4x4 | the cap tiler's proof cells: 2 x 2 and 4 x 4 cap_cmim units of 20 x 20 um (all A) inside a ring of dummy units and a ptap ring | A VSS |
| cap_int | the integrators' caps: C1 (units cap_unit_a) and C2 (cap_unit_b), 40 units each in 10 rows of 8 columns A B B A, inside a ring of dummy units and a ptap ring; top plates on TopMetal1, joined a column at a time and lifted to a TopMetal2 bus below (C1) or above (C2); every bottom plate and dummy on VSS | C1 C2 VSS |
| res_ref | the reference's rppd resistor at the squares of design/sizes.tcl: 80 segments of 0.5 x 79.78 um in a serpentine joined in metal1, a dummy segment shorted to VSS at each end, in a ptap ring | PLUS MINUS VSS |
| varactor | the PMOS varactor: one sg13_lv_pmos of W 1 um, L 20 um (design/sizes.tcl) in its own n-well, gate on NODE, source, drain and well on VCTRL, a dummy at each end with gate, source and drain on VSS (the ptap ring) in the same well, in an ntap ring on VCTRL inside a ptap ring | NODE VCTRL VSS |

The blocks are schematics only so far (cells/netlist.tcl writes them from design/sizes.tcl;
each file carries its subcells' definitions before its own, so that it stands alone); they are
not drawn yet.

| block | what | ports |
|---|---|---|
| ota_cb, ota_cb7 | the current-biased OTA (reference design, Fig. 4) of 5 slices (OTA2, OTA3) and 7 (OTA4, so gm4 / gm3 = 7/5 by count): a PMOS pair in its own n-well on TAIL over an NMOS series division on each side (stack_n, stack_n_ota4: 5 or 7 diode columns of 42 units, a chain of 252 or 180, M = 30), each pair drain one diode Vgs over VSS, side a through mirror_p_ota | INP INN OUT TAIL VDD VSS |
| ota_vc | OTA1, the voltage-combiner-biased OTA (Figs. 2 and 3) of 6 slices: two cross-coupled combiners (a long NMOS follower over a chain of short units gated by the other input, a common source sunk by mirror_n_comb, and a PMOS injection from LINE into each output) drive a PMOS pair (W 2 L 10 um, its n-well on VDD) over stack_n_ota1 (6 diode columns of 42 units, a chain of 210, M = 30) | INP INN OUT TAIL COMB LINE VDD VSS |
| bias | the rppd constant-gm reference (res_ref, a PMOS pair 1:8 each in its own n-well, mirror_n_bias), its start-up (six PMOS diodes and a kick chain of 20 units), and the bias line's mirror mirror_p_bias | LINE UN0 UB0..UB3 T1..T4 COMB VDD VSS |
| dac | the DAC's current steering: a switch pair a unit, into LINE or to VDD, N0's held on; an inverter a bit | LINE UN0 UB0..UB3 B0..B3 VDD VSS |
| biquad | the Tow-Thomas of the plan: bias, dac, OTA1 to OTA4, cap_int (C1 on bp, C2 on lp), a varactor on each; its head states the largest load on lp and bp | vdd vss inp inn vcm lp bp vctrl b0 b1 b2 b3 |

cells/netcheck.tcl runs every schematic in ngspice and refuses one that places an ideal
element (a source, or the simulator's own R, C, L).

Every tiler draws through one row machinery (layout/row.tcl): rows of units or series
strips with their metal2 tracks (columns down, gates up), a dummy at each end of each row,
metal3 straps that join a net's tracks, and the rings. NMOS cells sit in a ptap ring; PMOS
cells in an ntap ring that draws their n-well, inside a ptap ring that ties the substrate. A
ptap is a p+ substrate tie and an ntap an n+ well tie, painted as Magic's psd and nsd (its
ptap and ntap types would add the kit's Substrate marker and a buried nBuLay under the
well). Dummies have gate, drain and source on the ring's rail. The pairs keep their proof
sizes (W = 2 um, L = 4 um, two fingers a unit, two units a device); every other size comes
from design/sizes.tcl, and cells/netlist.tcl writes those cells' schematics from it (each
says so in its first line).

The resistor tiler, `tile_resistor NAME -squares S ?-w W? -segments N`, places N segments of
width W at a pitch of W + 0.5 um, each S W / N long on the 5 nm grid, joined in metal1 at
alternate ends; PLUS is the first segment's bottom head and MINUS the last one's free head.
It draws its segments from one leaf, `res_seg`: an rppd
body (Magic's pres) with a poly head at each end, one contact a head 0.20 um from the body
(Rppd.c asks exactly that from the salicide block, which Magic writes over the body alone)
and no contact bar (CntB.h1). Magic writes no EXTBlock over rppd, so the leaf and the
tiler set the cell property MASKHINTS_EXTBLOCK, which the kit's GDS output turns into
EXTBlock (111/0); the tiler's covers every segment, so that no gap is left between them.
The dummies are shorted to VSS, so signoff's lvs drops them, and the schematic lists only
the segments in series. The planted fault tests/faults/res_dummy_open.patch leaves the
dummies unconnected, and signoff's lvs must then fail res_ref. tests/resistor.test checks
the EXTBlock in the GDS and compares the resistance of signoff's extracted netlist at tt
with a hand calculation and with the hand analysis's.

The cap tiler, `tile_caparray NAME -rows R -cols C -pattern P -side S -gap G ?-nets {A NET B
NET}?`, places R x C units of one cap_unit drawing (cells cap_unit_a, cap_unit_b and
cap_unit_d) at the pitch S + G inside a ring of dummy units and a ptap ring. P is A, or one
letter A or B a column; columns A B B A give both groups one centroid. Each unit carries its
TopMetal1 plate 0.1 um past its MIM, and the tiler joins plates only in the gaps between
them, since Magic refuses a parent's paint over a child's MIM contact. A column's plates are
lifted through TopVia2 to its group's TopMetal2 bus, over the dummy row below (A) or above
(B); the ring's plates are joined in TopMetal1 and taken down to the ptap ring through via
stacks at both sides.

The mirror tiler (`tile_mirror`) makes every device's unit count even, drawing each unit as
two halves where a count is odd (a finger group halved, or a series chain halved, its halves
joined through a node of their own), fills the first half of its slots by an interleave and
the second by the point reflection of the first, so that every device's centroid sits at
the array's centre in x and y (design review T3).

The stack tiler, `tile_stack NAME ?-w W? ?-l L? -columns G -diode SD -stack SS`, draws the
division stack of the reference design's Fig. 4 in one row, every gate on IN: G diode
columns of SD gates in series from S to IN, and the stack, one chain of SS gates from S to
OUT, which carries I(IN) SD / (G SS). The stack's chain is split into two halves at the
row's centre, joined by a node of their own, and the diode's columns are shared equally
between the two sides. With an odd G the middle column is split the same way, a half beside
each half of the stack. The right half of the row is the mirror image of the left, so the
diode's and the stack's gate centroids meet at the centre, which the layout check judges. An
odd SS, and an odd SD with an odd G, are refused. Its ports are IN, OUT and S, and the ring's
VSS.

## Benches

`tclsh benches/run.tcl BENCH ?-code N|cal? ?-nodeset-code N | -nodeset FILE? ?-template FILE?
?-set NAME=VALUE ...?` (the one bench driver, which signoff runs as a command bench at each
corner and sample) fills in the template benches/BENCH.sp (or the one -template names),
writes it into $SIGNOFF_DIR (default build/bench/BENCH) with a copy of the kit's .spiceinit,
runs ngspice on one thread and prints each figure as `name = number`, in the bench's order.
Its fields are {header} (an .include of $SIGNOFF_HEADER, the corner's models, temperature
and parameters), {netlist} (an .include of $SIGNOFF_NETLIST, the extracted cell under
signoff, or the schematic a test names), {vdd} ($SIGNOFF_VDD, 1.2 V by default), {code}
(-code N, or -code cal: the corner's code in cal/codes.csv, a corner missing there failing the
run), {nodeset} (below) and each bench parameter, from $SIGNOFF_<NAME>, -set or the
bench's default. The deck prints its figures as lines `FIG name value`. The driver exits 1,
naming the cause, on an unknown bench, a header or netlist that is unset or missing, a field
with no value, ngspice missing or failing, or a figure missing, repeated or not a number.

### The working point

The filter's benches (op, start, trim, ac, filter, ota) start Newton from a nodeset: the state that the circuit reaches when it is powered up. `tclsh
benches/nodeset.tcl ?-circuit filter|ota? ?-netlist FILE? ?-corners all|A,B? ?-code N,..|cal?
?-set NAME=VALUE ...? ?-jobs N?` runs the circuit's power-up bench (powerup, or powerup_ota for
the ota bench's own top level) at each corner: every node at 0 V, VDD ramped in 1 ms with vcm,
vctrl and the code's levels in proportion, then run to 400 ms with steps of at most 1 ms.
-code cal takes each corner's code in cal/codes.csv; -set runs the power-up at a condition off
the corner's params (vcm=0.5) and puts it into the file's name. A node holds when it stays within 0.1 mV of its
last value over the last 50 ms. Where one does not, Newton runs from the end state (the
circuit's op bench, op or ota, with the state as its nodeset), and where that op lies within
1 mV of the state at every node, the op itself is written (at ss 0 C the start-up's off kick
chain and diode string carry currents under abstol and drift 0.1 to 0.16 mV over 50 ms at any
length of power-up; Newton leaves them near its start); otherwise the power-up runs again to
800 ms and then 1.6 s. The end state is written to build/op/CIRCUIT-NETLIST-CORNER-cCODE.nodeset
(with a condition, CORNER-vcm0.5-vctrl0.5; its
first line names the generator, the netlist, the corner and the code). NETLIST is the top
subcircuit and a CRC of the netlist's subcircuits without comments and in name order, so that
signoff's copy of a schematic, which orders the subcircuits its own way, finds the schematic's
nodeset, and an extraction (whose node names differ) gets its own. A capacitor's value moves
no node at DC, so the name leaves it out: a netlist that differs from another only in its
capacitors (a C element's value, the parameters of an instance of the kit's MIM capacitor)
shares its nodesets. `make build` writes the filter's at the 11 corners, code 7 (`make
nodesets`, `-code 7`), and at the slow corners ss_slowrc_0c and ss_slowrc_70c with vcm and
vctrl at 0.5 V, at each corner's committed code (`make nodesets-vcm`), for the vcm_end bench;
the two sets run at once.

ngspice keeps a nodeset in its circuit, and Newton from one code's state does not reach the
next code when the DAC's inverters start on the wrong rail (from code 7's state with code
6's levels it fails; with bn_0 set to its new rail it converges in 16 iterations at tt). The
other codes' nodesets therefore come from the trim bench's walk (below): each code's circuit
starts from the op of its neighbour, composed by `tclsh benches/nodeset.tcl -compose LISTING
-code N -vdd V -out FILE` (the listing's nodes; the levels b0..b3 and their inverses bn_K at the
code's logic; the drain ubK and the inverter's stack inK_* of each bit that switches taken
from a bit that already stands where it goes). benches/calibrate.tcl writes each code's op
from the trim's runs as that code's nodeset.

For a bench with a nodeset circuit, run.tcl needs -code N and $SIGNOFF_CORNER, includes the
nodeset of that netlist, corner and code (of code M with -nodeset-code M, or a file with
-nodeset), and then fails the run, naming the corner and code, when the nodeset file is
missing or garbled, when ngspice warns that it names a node the circuit lacks, when the op's
listing (op.nodes, ngspice's `print all`) holds a node that the nodeset misses, and when
ngspice finds no operating point from it. The decks set tight tolerances (reltol 1e-4, abstol
10 fA, vntol 0.1 uV), up to 500 Newton iterations (from code 3's op, code 2 takes 125 at tt),
the sparse solver's strictest pivoting (pivrel 1: at its default Newton crawls at the low
codes) and no gmin or source stepping. ngspice's last fallback, a transient from
zero whose end it takes for an op, can't be switched off: run.tcl stops ngspice as soon as it
says it starts one and fails the run. Each such bench also gets op_iterations, the Newton
iterations of its op (from ngspice's `rusage totiter`).

- op: a [[bench]] of signoff on cell biquad, the biquad at code N with its inputs at vcm and
  the largest load of the hand analysis: i_core_ua (VDD current of filter, bias and DAC),
  offset_mv (|lp - vcm|), v_lp, v_bp, v_line (the bias line), v_t1 to v_t4 (each OTA's tail
  node), v_rs (the reference resistor's low end), headroom_tail_v and headroom_pair_v (the
  least of the four OTAs' vdd - tail node, and of tail node - either pair drain); points is
  the op's iterations.
- steady: the op bench's circuit and op, then a transient of 50 ms from the op (no uic),
  stopped after 200 points: run.tcl adds steady_mv and steady_pct, the largest move of any
  node and of the VDD current over it against the op, and fails the run past 0.1 mV or 0.1%,
  or when the transient did not come to 50 ms (tran_end_ms). tests/nodeset.test runs it at
  every corner that has a nodeset.
- start: a [[bench]] of signoff on cell biquad: the power-up of the nodesets with the largest
  load, run to 1 s, then the op from the nodeset. settle_ms is the time after the ramp's end
  from which the VDD current stays within 10% of that op's (a current not in that band over
  the second half of the run prints none, and the run fails). run.tcl judges the end state
  against the hand analysis at the corner and code: the VDD current, and the reference current
  from the drop across res_ref (v_rs_end and the corner's R), each within 1.25 of the hand
  analysis's, and lp and bp within 50 mV of vcm (lp_end_mv, bp_end_mv); otherwise the run
  fails. Also points, i_vdd_end_na, i_vdd_op_na, i_ref_end_na.
- trim: a [[bench]] of signoff on cell biquad: lp's response at the 16 codes in four ngspice
  sessions side by side, a folder each (walk_cN, after the chain's first code), each code its
  own circuit (benches/trim_code.sp: its levels and nodeset) loaded with ngspice's source. Code
  7 starts from its power-up's nodeset and walks down to 4; 3 to 0, 8 to 11 and 12 to 15 each
  start from code 7's power-up nodeset at their first code's levels. In a chain each code
  starts from the op of the code before it, and every bit that switches on finds a bit already
  on to lend its nodes (bench::chains, nodeset::compose). When one session starts ngspice's
  transient op the others are stopped and the run fails. The responses and op listings are
  gathered into the bench's folder. Each ac runs from 1 Hz to 80 Hz at 30 points a decade (58
  points); fc_c0 to fc_c15 are 3 dB under the 1 Hz gain (bench::fc3db). monotonic is 1 when
  fc rises at every step up, least_step the least ratio of a step and least_step_code its
  upper code, span fc at code 15 over code 0; op_iterations (the sum over the codes),
  most_op_iterations, ac_points, points. Each code's op listing (op_cN.nodes, from the ac's op
  kept by keepopinfo) must name the start nodeset's nodes.
- ac: a [[bench]] of signoff on cell biquad at the corner's code (-code cal: cal/codes.csv),
  the largest load on lp and bp, 1 Hz to 80 Hz at 30 points a decade (bench::lp_bp):
  lp_gain_1hz_db; lp_fc_hz, 3 dB under the 1 Hz gain; f90_hz, where lp's phase has fallen 90
  deg from its DC value; lp_q = |H(f90)| / |H(1 Hz)|, since a second-order low-pass has
  |H(w0)| = Q H0 with its phase at -90 deg there; bp_f0_hz, where bp's phase falls through the
  multiple of 180 deg under its 1 Hz phase (its peak), and bp_gain_db there; code, ac_points,
  points. tests/trim.test compares lp_q once with the Q of a least-squares fit of the
  second-order response (bench::fit2) at tt.
- cal: a [[bench]] of signoff on cell biquad for row fc_yield, run in each of the 40 mismatch
  samples at tt (the header's seed holds the sample in every run): the search over the codes
  (bench::search: a bisection for the lowest code whose fc is at least 20 Hz, 4 runs of the ac
  bench over 16 codes, then the better of it and the code under it, nearest 20 Hz in log),
  each code's ac from the nominal nodeset of that code, then the steady bench at the code
  found. code, fc_hz, fits (1 when fc lies within the lp_fc row's limits), lp_q and
  lp_gain_1hz_db at that code (the second review's case 2), runs, points,
  steady_mv, steady_pct; it fails when the sample's op is not steady.
- vcm_end: a [[bench]] of signoff on cell biquad for the project's rows at the low end of vcm
  (lp_fc_vcm_low, lp_gain_1hz_vcm_low, lp_q_vcm_low, core_current_vcm_low in
  signoff/biquad.toml): at ss_slowrc_0c and ss_slowrc_70c with vcm and vctrl at 0.5 V (the
  rows' `at`, $SIGNOFF_VCM and $SIGNOFF_VCTRL), the calibration rule at that condition. It
  starts at the corner's committed code from the condition's power-up (make nodesets-vcm) and
  steps one code at a time toward 20 Hz, each code's ac from its neighbour's op
  (bench::step_search, nodeset::compose), until fc passes 20 Hz or the codes end, and takes
  the nearer of the last two codes in log; then the op bench at that code from its ac's op.
  code, lp_fc_hz, fits, lp_gain_1hz_db, lp_q, i_core_ua, headroom_pair_v, headroom_tail_v,
  runs, points.
- powerup, powerup_ota: the power-ups that benches/nodeset.tcl runs (window_points,
  i_vdd_na, and for the filter lp_mv and bp_mv at the end); each writes state.dat.

- cp: a [[bench]] of signoff on cell chargepump (extracted), at the 11 corners and vout 0.4,
  0.6 and 0.8 V: i_up_na, i_dn_na, mismatch_pct (the stretch row cp_mismatch).
- stack: the division stack's ratio and its Vgs = 0 current (tests/stack.test runs it on the
  schematic and on signoff's extracted netlist against the hand analysis).
- varactor: cell varactor's C at five points of the vctrl range about vcm (NODE at vcm, C from
  NODE's current at 1 kHz), its gate current at both ends, and its C in strong inversion and
  accumulation. It is a [[bench]] of signoff for `signoff sim`, but signoff's run leaves it out,
  as no row names it; tests/varactor.test runs it on signoff's extracted netlist at ff 70 C and
  tt, and checks/varactor.tcl judges it: C in strong inversion and accumulation within 0.55 to
  1.05 of Cox W L (the kit's model oxide), the gate current's sense, the top end's within 20%
  of the hand analysis's, and the share of bp's and lp's 10% budget (the lp offset is printed).
- dac: the bias and the DAC (subcircuits bias and dac of the netlist), the line's current at
  each of the 16 codes in one ngspice session, the bits altered between operating points:
  i_c0_na to i_c15_na, monotonic, span (code 15 over code 0), i_leak_pa (the line's current at
  code 0 above the N0 units' own) and points (17: the session's first operating point lands on
  the bias's other state, so it is solved once before the codes). Part dac of the proof
  (benches/prove_dac.tcl) judges it at tt and ff 70 C against the hand analysis;
  tests/dac_bench.test runs it.

- ota: the bias, the DAC and the four OTAs at code N, each OTA's + input on inp (ac 1), its
  output held at vcm, its own supply and its tail through 0 V sources: gm1_ns to gm4_ns,
  i1_na to i4_na, tail1_na to tail4_na, i_vdd_na.
- filter: the biquad at code N with the largest load of the hand analysis on lp and bp: op
  (i_vdd_na, v_lp, v_bp) and .ac from 0.5 to 200 Hz at 40 points a decade: lp_gain_1hz_db,
  lp_fc_hz (3 dB under the 1 Hz gain), f90_hz (LP phase -90 deg), lp_q = |H(f90)| / |H(1 Hz)|,
  bp_f0_hz (BP phase 0) and bp_gain_db there, each crossing interpolated in log f; points.

Both start from their circuit's nodeset; the ota bench's own top level has its own (circuit
ota), one a code, since Newton from code 7's nodeset does not reach codes 0 and 15.

### The calibration

`tclsh benches/calibrate.tcl ?-corners all|A,B? ?-out FILE? ?-sim FILE?` runs `signoff sim
signoff/biquad.toml trim --corner ... --samples 0` once for every corner that has a nodeset
(a corner listed as brief:nodeset:filter:CORNER prints PENDING and is left out), picks at
each corner the code whose fc is nearest 20 Hz in log (the first on a tie), prints it (`CAL
corner code N fc F Hz`), and writes the table (default build/cal/codes.csv; generated,
corner,code,fc_hz). It exits 1 and writes no table when at some corner no code puts fc
within the lp_fc row's 18 to 22 Hz, naming each such corner, or when signoff's printout lacks a
corner or is garbled. It then writes each code's op from the trim's run folders as that code's
nodeset (build/op/). `-sim FILE` reads a printout instead (the tests). The committed
cal/codes.csv is the table the benches read (`-code cal`); `make cal` copies a fresh one
there, and signoff's [[rebuilt]] compares the two.

### The schematic-level proof

`tclsh benches/prove.tcl PART... ?-jobs N?` runs benches through run.tcl on the schematic at
the specification's corners, outside signoff: benches/corner.tcl writes each corner's header
as signoff writes its own (the kit's corner libraries, .temp, vdd and the corner's params),
and each run has its own folder under build/prove, one ngspice thread, at most N at once. It
prints each figure beside the hand analysis's (design/sizes.tcl), `PROVE part corner code
figure sim hand ratio bound PASS|FAIL`, and exits 1 on a failed run or a ratio outside its
bound. Parts:

- ota: gm of each OTA at codes 0, 7, 15 at tt, ff_fastrc_70c and ss_slowrc_0c, bound 1.5, and
  the bench's VDD current;
- filter: at tt, code 7, the VDD current (1.5), lp_fc, lp_q, the 1 Hz gain, bp's f0 and gain
  (1.25), the hand analysis's f0, fc and Q taken with the load on C1 and C2;
- qmm: a copy of the netlist whose tails of OTA2 and OTA3 run high and OTA4's low, to the
  3-sigma point of the hand analysis's gm-ratio budget where Q is highest (the gates moved in
  two passes, the second scaled by what the first moved), and its lp_q inside 0.6 to 0.8;
- dac (benches/prove_dac.tcl): the line current at each code at tt and ff_fastrc_70c;
- bias and start (benches/prove_bias.tcl): below.

tests/prove.test runs the parts and checks the decks on ideal blocks of known value.

The bias's benches, and its parts of the proof:

- bias: the reference and the DAC at a code (`-code N`), the DAC's units steered into LINE
  through a 0 V source and the tails held at vcm: i_ref_na and i_refk_na (XP1's and XPK's
  currents), v_pg, v_su, v_line, i_line_na (the line diode's current), i_vdd_na. Its op runs
  source stepping alone, 2000 iterations a step, since Newton from zero fails on these chains
  and ngspice's transient fallback returns a state that is not an op (pg above VDD at
  ss_slowrc_0c).
- start_bias: the same from every node at 0 V, VDD ramped in 1 ms and run to 1 s, then the op:
  settle_ms is the time from the ramp's end after which the VDD current stays within 10% of
  the op's. A current not in that band over the second half of the run prints no settle_ms,
  and the run fails. Also points, i_vdd_op_na, i_ref_op_na and v_pg_end.
- zero: the reference's loop cut at its NMOS mirror's output, which an ideal buffer holds at
  pg while a test current drawn from pg is swept from 1 fA to 63 nA. i_ref_na is where the
  loop first returns no more than it is given (where it rests when started from zero),
  ratio_low its least return below i_low. It runs on the netlist that
  `tclsh benches/zero_state.tcl ?-netlist FILE?` writes (the bias with the ports pg and pgo),
  which runs it at tt and ss_slowrc_0c and exits 1, saying "zero-current state", where the
  loop rests under 10% of the hand analysis's i_ref, and 0 where it rests within 1.25 of it.
  ngspice can't hold the zero state by nodesets here: its Newton diverges from any start
  that is not already a solution, and its source stepping starts from zero supply.

benches/prove_bias.tcl holds the bias's parts of the schematic-level proof (prove::part_bias,
the eleven corners at code 7, and prove::part_start, tt, ff_fastrc_70c and ss_slowrc_0c);
tests/bias_bench.test runs them, zero_state.tcl on the design, on a planted leak and on the
startup_removed fault, and the measurements' own cases.

What is not built or not met yet is listed, a row each with its reason, in
`signoff/pending`; CI prints it. No release while it holds a row.

## The layout check

Extraction can't see a guard ring, a dummy or a centroid, and signoff's lvs drops shorted
dummies, so `make check-layout` (checks/layout_check.tcl, run by Magic) judges each cell of
build/gds against its declaration in layout/structure.tcl. It reads the cell flat, saves its
geometry and extracts its devices. It fails the cell when:

- a declared guard ring is not one closed loop of its tap type around every gate, every
  MIM of a cap array and the ring declared inside it, or a gate's nearest closed tap loop
  is of the wrong type (ptap around NMOS, ntap around PMOS);
- a row of gates does not end in a dummy at both ends (gate, source and drain on one net,
  its gate of the shape and height of the nearest unit's). A row is a run of gates side by
  side at one height whose facing edges are at most 2 um apart, across vertical gates or
  up a column of horizontal ones;
- a declared pair's gate-area centroids differ by more than one 5 nm grid step in x or y,
  or its two devices share a gate;
- in a cap array, the MIMs are not all one size, or not on one grid of one pitch in x and
  one in y that they fill as a rectangle (a missing unit is named by its row, column and
  the place of its MIM's lower-left corner in um), or a unit on the rectangle's border is
  not of the declared ring group, or a unit is of no declared group or of two, or a
  declared pair of groups has MIM-area centroids more than one grid step apart in x or y.
  Dummies inside the array are allowed.

Gates are the kit's 1.2 V MOS gates; another MOS kind fails the cell. A cap array is declared
with `-caps`, its groups of cap_cmim units each chosen by its top-plate net (`t`) and, where
given, its bottom plate's (`b`), and `-capring`, the group of the ring's dummies. Each MIM
must match one cap_cmim of the extraction, or the cell can't be checked. Resistors, and the
MIMs of a cell declared without `-caps`, are left alone. It prints `PASS cell` or `FAIL
cell: reason` a cell and a last line `N passed, N failed`, and exits 1 on any fail, a file
that is not a layout of its cell alone, a built cell that is not declared and a declared
cell that was not built. Its planted
cases are in tests/cases/layout_check; the planted fault tests/faults/no_guard_ring.patch
drops the rings from the row machinery, and signoff's faults check runs `make check-layout`
on it. A device is chosen by its gate net and a drain net, or by the net its series chain
reaches (`via`: the walk from that net through sources and drains over unlabelled nets), so
that a chain of half-units is one device. A pair placed one level down in another cell is
checked for rings and dummies only, not for its centroid (tests/misses); so is the charge
pump's. Three environment variables move its inputs and work folder: LAYOUT_CHECK_GDS (the
built cells, build/gds), LAYOUT_CHECK_STRUCTURE (layout/structure.tcl) and LAYOUT_CHECK_DIR
(build/layout_check).

## The hand analysis

`make sizes` (design/size.tcl, tclsh) sizes the biquad from fc = 20 Hz and writes
design/sizes.tcl, the generated sizes that the netlists and tilers read. It runs at every
corner of the specification, which it reads from signoff/biquad.limits.toml (MOS corner,
temperature, rppd and cap_cmim corners, vcm), with the technology fit that `make techfit`
writes to design/techfit.csv (design/fit.tcl runs design/techfit.sp, an ngspice 45 deck, at
tt 27 C and at ff and ss, each at 0 C and 70 C, and fits each unit device's slope factor,
specific current, threshold, Vgs = 0 current and drain factor, the gate current's area and
edge terms, and the noise at each corner, and reads the kit's mismatch, rppd and cap_cmim
constants from its model files).

Every device is whole units of one fitted unit: an NMOS chain unit of W 2 um at L 0.13 um
(short units in series keep the threshold the halo gives them, so they leak far less than
one long device), a long PMOS mirror unit (0.3 x 10 um) and the PMOS input units; ratios are
made by counts. Every NMOS mirror's output is held at its diode's Vds (the chains' top units
are cascodes), except in the OTAs' division stacks, which are plain series chains under one
gate. The circuit and the reasons for its sizes are in the project's design notes of the
hand analysis (docs folder).

The noise row holds at every corner at the calibrated code, so the noise is integrated at
each corner twice: at the code nearest 20 Hz in log, and at the lowest fc the calibration
rule can leave there, fc = 20 Hz / sqrt(r) where r is the step between the two codes around
20 Hz (a fractional code, found by secants). C and the gain ratio are chosen together: for
each gain option the smallest array whose worst noise is 90 uVrms or less (a tenth under the
row), then the option of least area, and C is never cut under the drawn array (cap_int,
40 units a side). The area estimate counts the drawn cells at their boxes
(design/drawn.csv, which `make drawn` writes from the built layouts) and prices each device
not drawn yet at its gate area times the box-to-gate ratio of the drawn cells of its kind.

It prints each device's size and bias; the predicted fc, Q, gain, current and sigma of Q at
codes 0, 7 and 15 of each corner; the table of the choice and the table of gain against C;
the noise at every corner; the gate current into bp and lp, the largest load and the area;
and its budgets: the whole current, the trim span, fc monotonic and within reach of 18 to
22 Hz, Q and gain with a 3-sigma mismatch spread, each mirror's ratio error, the gate
current's share, the inversion of pairs and diodes, headroom (every pair's and tail's |Vds|
at both ends of the vcm range, 0.5 and 0.6 V, at every corner and code, OTA1's pair counted
from the combiners' output level), start-up, the charge pump's
steering error, the thd bench's minutes on two cores, area, noise and THD. It also sizes the
charge pump (two of the reference's units) and predicts the division stack's ratio for its
bench. It exits 1 when a budget fails that signoff/pending does not list as
`brief:sizes:NAME`, when a listed one holds, and when the fit, the corners or the drawn
table are missing or garbled.

The code is split by subject, each file of design/ a part a designer can look for:

| file | what |
|---|---|
| device.tcl | the fit's reader and the device model (EKV, drain factor, Vgs = 0 current, gate current, mirrors) |
| ota.tcl | the OTAs' composites by slice count, the series division, each OTA at a corner |
| bias.tcl | the reference, the DAC, the start-up, the calibration rule, the charge pump |
| filter.tcl | the low-pass algebra and the whole block at one corner and code |
| noise.tcl | the noise and THD models, and the noise at every corner |
| budgets.tcl | the budgets, the mismatch of Q, the gate currents, the largest load, the points for tests/sizes_sim.test |
| area.tcl | the area estimate from the drawn cells |
| size.tcl | the corners, the choices, the choice of C and gain, the output (`make sizes`) |

Their tests are tests/device.test, filter.test, noise.test, bias.test, budgets.test and
size.test (limit cases, hand calculations, the committed sizes reproduced);
tests/sizes_sim.test simulates each kind of predicted figure at the point sizes.tcl names;
tests/techfit.test holds the fit's and tests/drawn.test the drawn table's.

In the technology fit, each unit's saturation sweep (|Vds| = 0.6 V) is fitted to the EKV
forward current I = Ispec ln^2(1 + exp((Vgs - VT0)/(2 n UT))) over IC 0.01 to 10. We take n
from the steepest slope of ln I, a first Ispec and VT0 where gm n UT/I falls to 1 - 1/e
(IC = 1), and then refine Ispec and VT0 by least squares on ln I. The steepest point is
already at IC 0.003 to 0.03, so n is corrected for its finite IC and the refinement repeated
until n settles. A fit whose residual is above 0.3 is refused. The noise of each unit is simulated at
I_D = 1 nA and |Vds| = 0.6 V, and both spectra are fitted to A f^-af + B on the relative
error. Where a unit passes more than 1 nA at Vgs = 0 (nlong at ff 70 C), the deck finds that
bias below 0 V. The rows (device, corner, temp_c, quantity, value, unit) are these:

| quantity | meaning |
|---|---|
| n, ispec, vt0, ekv_resid | the EKV fit and its largest \|I/I_model - 1\| over the fitted range |
| n_slope | n from the steepest slope alone |
| i0 | I_D at Vgs = 0 and \|Vds\| = 0.6 V |
| vgs_vds, irel_vds_X, lambda | at the grid \|Vgs\| where I_D(0.6 V) is nearest 0.3 Ispec, I_D(X)/I_D(0.6 V) and the chord (irel(1.1) - irel(0.3))/0.8 V |
| jg_vV, jw_vV | gate current per um2 of gate (pgate, ngate) and per um of width (pgate_edge, ngate_edge), I = jg W L + jw W, negative out of the gate |
| vgs_nz, id_nz | the noise bias |
| kf_vg1hz_um2, af | the gate-referred flicker density at 1 Hz times the gate area W L, and its exponent |
| shot_ratio | the drain current's white floor over 2 q id_nz |
| nz_resid | the largest relative error of the two spectrum fits |
| avt_*, abeta_* | the kit's mismatch constants (sigma = value/sqrt(m l w 1e12), l and w in m) |
| rsh, tc1, tc2, carea, cjsw | the kit's rppd and cap_cmim constants, rsh and carea by corner |

The second lengths nstk40 and pl4 have no noise rows. `tclsh design/fit.tcl -help` prints the
fit's options.

## Tests

`tclsh tests/all.tcl ?DIR?` runs each tests/*.test (tcltest) in its own tclsh, as many at once
as the machine has cores ($TEST_JOBS sets another count), and prints each file's output in
file order once all have ended. The files that call signoff (calibrate, cap_figures, resistor,
stack, varactor) run one after another in a lane of their own, since signoff's runs share its
folders under build/. tests/prove.test, which the others end long before, runs the proof with
as many runs at once as the machine has cores. tests/misses lists the known misses, a row each: FILE TEST reason. A
listed test is still run and printed and does not fail the run while it fails; once it no
longer fails, its row must go, and the run fails until it does. A file that crashes, prints no
tcltest summary or skips a test fails. The last line is `N passed, N failed`, the listed
misses counted apart.

## Repository

    layout/     rules.tcl (rule numbers with their names), leaf.tcl (mos_unit, mos_strip,
                dummy, tap_ring), row.tcl (the row machinery), tile_pair.tcl, tile_mirror.tcl,
                tile_stack.tcl, chargepump.tcl, guard_ring.tcl, caparray.tcl (cap_unit,
                tile_caparray), resistor.tcl (res_seg, tile_resistor), varactor.tcl,
                library.tcl (all of them), cells.tcl (what `make layout` builds), build.tcl,
                gds_box.tcl (a cell's box as its GDS file holds it), structure.tcl (what
                each cell must hold, for the layout check)
    cells/      SPICE schematic of each cell, written apart from the layout; netlist.tcl
                (writes the sized ones from design/sizes.tcl); netcheck.tcl
    benches/    run.tcl (the bench driver), cp.sp, stack.sp, varactor.sp, ota.sp, filter.sp, dac.sp,
                op.sp, start.sp, powerup.sp, powerup_ota.sp, bias.sp, start_bias.sp, zero.sp;
                nodeset.tcl (the power-up nodesets);
                corner.tcl (the corners as headers), prove.tcl and prove_dac.tcl (the schematic-level proof)
    checks/     the project's own checks: layout_check.tcl (the layout check, with geom.tcl,
                plane geometry of rectangles, and ext.tcl, a reader of Magic's .ext),
                empty_lvs.tcl (the guard ring's stand-in for LVS), extract_flat.tcl,
                cap_figures.tcl (C1 and C2 of an extracted cap_int), varactor.tcl (the
                varactor bench's figures against hand calculations)
    design/     the hand analysis: techfit.sp, fit.tcl (with fitlib.tcl), techfit.csv
                (generated); size.tcl with device.tcl, ota.tcl, bias.tcl, filter.tcl,
                noise.tcl, budgets.tcl and area.tcl; sizes.tcl (generated); drawn.tcl and
                drawn.csv (generated by make drawn), the drawn cells' boxes and gate areas;
                study/: the varactor's gate current, and what a transient costs a device
                (`tclsh design/study/sim_cost.tcl ?STACKS? ?UNITS?`, 25 chains of 100 units
                unless given)
    signoff/    biquad.toml, biquad.limits.toml (equal to the locked specification), pending
    tests/      *.test (tcltest), all.tcl, misses, cases/ (inputs the project writes),
                faults/*.patch (planted faults); files from elsewhere would go in fixtures/
    docs/       review.md (the project's review table), ci-budget.md (stage times),
                hand-analysis.md (the design notes of the hand analysis), second-review.md
                (cases of the second review of the plan)

The plan is the shared architecture document; its review is the shared design review.
