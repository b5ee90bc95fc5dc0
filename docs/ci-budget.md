# CI budget

The plan's target is `.ci/run` under 60 minutes on 2 cores, within a CI limit of 120 minutes.
Times below are wall-clock seconds measured on this machine (8 cores; the 2-core column ran
under `taskset -c 0,1`), on a clean clone with an empty HOME and the shared folder beside it.

## Stage times with the trim in four chains

The landing before this step was lost: its CI ran past 7,200 s, killed in signoff's faults
check. That check runs each fault's benches one at a time, a corner after another: the
trim_msb fault's trim at the 11 corners on the patched netlist, after its build's 11
power-ups; run without the spec check, it also runs the clean copy's op, ac and trim at the 11
corners beside it (seen in the faults check run alone at the commit that ran the test files
side by side, stopped after 40 minutes: the clean copy's op at 11 corners 20 s each, its ac 20
to 30 s each, then the trim at tt 251 s; trim_msb's trim at tt 382 s). With the trim at about
400 s a corner, trim_msb's 11 trims alone are over 4,400 s.

The trim bench now walks in four chains of four codes, each its own ngspice session in a
folder of its own: 7 to 4 from code 7's power-up, and 3 to 0, 8 to 11 and 12 to 15 each from
code 7's power-up nodeset at its first code's levels. The chains run side by side while fewer
ngspice runs than cores are on the machine, and one after another otherwise, so the faults
check gets four cores a trim and the calibration and the spec check, whose pools already fill
the cores, are not overloaded. Four chains a corner at eight corners at once took 22 GB (about
700 MB a session) and 15.6 minutes for the calibration (6,885 core-seconds, against 4,400 at
one session a corner). Each chain's session is the same whichever way it runs, so the figures
are too: the calibration gives the committed table, and tt's op iterations are 101 as before.

Readings of this step, each from ngspice's `rusage` in a run alone unless said:

| what | pivrel 1 (the decks') | default pivot (1e-3) |
|---|---|---|
| the filter's deck read (tt): subcircuit and parameter expansion of 609,052 lines | about 9 s | the same |
| op at tt, code 7, from its nodeset | 5 iterations, 7.4 s: load 3.4 s, reorder 3.9 s | 4 iterations, 3.7 s: load 3.4 s, reorder 0.2 s |
| ff_slowrc_0c, code 0, from code 1's op, and 58 ac points (four runs at once) | 28 iterations, 33.4 s: reorder 9.0 s, ac 7.3 s, fill-in 140,793 | 14 iterations, 18.4 s: reorder 0.6 s, ac 0.9 s, fill-in 13,515 |
| the trim at ff_slowrc_0c, one session (two at once) | 408.6 s, 120 iterations | 259.1 s, 93 iterations; fc within 0.02% |
| each code from code 7's state in one circuit, codes 7 to 0 and 8 (tt, ff_slowrc_0c, ss_slowrc_0c, ss_fastrc_0c; eight runs at once) | 15 to 69 iterations a code, about 20 most (about 6 a code in the walk, from the code before) | 393 at ff_slowrc_0c code 4, 617 at ss_fastrc_0c code 1 |
| memory of one session | about 700 MB | |

The pivot stays at 1: at the default Newton still crawls from a far state (the last row), and
at pivrel 0.01 the ff_slowrc_0c case above took 798 iterations (12 at 0.1). What pivrel 1
costs is the reorder and the fill-in, which makes the 58 ac points eight times dearer. Nor
does one circuit for all codes pay: from code 7's state the 14 or so iterations more a code
cost about what the reading saves.

| run | where it runs | runs | readings a run | points a run | seconds a run |
|---|---|---|---|---|---|
| power-up of the filter, code 7 | make build; the trim_msb fault's build | 11 | 1, and 1 more at ss 0 C (Newton's op from the end state) | 641 to 692 at 400 ms | 51 to 111 (eight at once) |
| power-up at vcm 0.5 V | make build (nodesets-vcm) | 2 | as above | as above | about 110 to 200 |
| trim (four chains of four codes, an op and 58 ac points a code) | make build (calibration), signoff's spec, the trim_msb fault | 11 each | 16 | 1,026 to 1,138 (98 to 210 op iterations, 928 ac points) | 100 for two corners at once on 8 cores (four sessions each) |
| start | signoff | 11 | 2 | 1,240 to 1,479 | about 110 to 150 |
| cal (4 or 5 ac runs, then steady) | signoff, 40 samples at tt | 40 | 5 or 6 | about 270 | about 135 (eight at once) |
| vcm_end (an ac at the committed code, one at its neighbour, then the op) | signoff | 2 | 3 | 132 to 136 | about 60 |

| stage | what runs | 8 cores, seconds | core-seconds | 2 cores, estimated |
|---|---|---|---|---|
| install | nothing was absent | 0 | 0 | 0 |
| build | `make build`: layouts, netlists, the layout check, 13 power-ups, the calibration | 944 | 5,565 | about 2,800 |
| test: tests/all.tcl | 1052 passed, 0 failed, 8 listed misses | 854 | 3,059 | about 1,550 |
| test: signoff to its spec | lock 0, rebuilt 0, drc 37, lvs 34, pex 34, spec 1,643 (SIGNOFF OPEN at the end) | 1,643 | 12,684 | about 6,350 |
| test: signoff's faults | six of seven caught; startup_removed listed (brief:fault:startup_removed). trim_msb's build and its trim at 11 corners, four chains a corner | 1,371 | 5,579 | about 2,800 |
| whole `.ci/run` | `3 passed, 0 failed` | 4,812 (80 min) | 26,886 | about 13,500 (225 min) |

The whole run, 80 minutes on 8 cores, is inside the CI limit of 120 minutes but over 60
minutes on 8 cores, and far over the plan's 60 minutes on 2 cores. Core-seconds are the machine's busy time over each stage (/proc/stat, read every 20 s),
nothing else running. The 2-core column is those core-seconds on two cores; `.ci/run` was not
run under `taskset -c 0,1` at this step: it would take near four hours. In signoff's faults
check the clean copy's op, ac and trim did not run this time: the spec check had run in the
same call, and the faults check ran trim_msb's build and trim alone (1,371 s).

Runs that made these figures: `.ci/run` on a clean clone with an empty HOME of the commit that
skips a process that ends while its name is read (4,812 s on 8 cores); the readings, the faults
check alone (stopped) and the trim runs by `signoff sim` were on the commit that ran the test
files side by side and on its copies with one option changed.

## Stage times with the divisions as plain series chains

With the OTAs' divisions as plain series chains the benches changed in three ways that move the
budget. `make build` powers the filter up at code 7 alone at every corner (11 power-ups, not
22), because the trim now walks from code 7 only, and it powers up the two conditions of the
rows at the low end of vcm (ss_slowrc_0c and ss_slowrc_70c with vcm at 0.5 V) beside them. The
power-up and the start bench step at 1 ms at most, so a 400 ms power-up takes 640 to 690 points
(338 to 456 at 5 ms) and the start bench 1,240 to 1,479 (447 to 844). The op-based decks pivot
at pivrel 1, whose cost is in the section above. And tests/all.tcl runs its files side by side,
one a core, those that call signoff in one lane.

## Stage times with the ss 0 C corners (the varactor's dummies on vss)

With the varactor's dummies on vss (review C10) Newton finds the filter's op at the three ss 0 C
corners, so `make build` now writes nodesets and calibrates at all 11 corners, and every bench
of the filter runs there too. The power-up at ss 0 C is the slow one: the start-up's diode
string never holds to 0.1 mV (review C11), so after each length Newton runs from the end state
(the op bench, about 30 s) and its op becomes the nodeset; the codes 7 are taken at 400 ms,
the codes 0 at 800 ms. Seconds are wall-clock of one run on this machine (8 cores) with the
other runs named beside it.

| run | where it runs | runs | points a run | seconds |
|---|---|---|---|---|
| power-up of the filter at ss 0 C, codes 0 and 7 | make build; the trim_msb fault's build | 6 at 400 ms, 3 again at 800 ms, and Newton's op from each state that moves | 695 to 816 | 145 to 210 a power-up, six at once; 589 for the six nodesets (9 min 49 s wall, 2,573 core-seconds) |
| calibration: the trim at 11 corners | make build | 11 | 1,016 to 1,082 (88 to 154 op iterations, 928 ac points) | 631 wall on 8 cores (3,268 core-seconds), against about 250 at eight corners |
| steady at the calibrated code | tests/nodeset.test | 11 (three fail at ss 0 C, listed) | 21 to 25 | about 25 |
| the walk against code 15's own power-up at tt and ss_slowrc_0c | tests/trim.test | 2 power-ups at once and an op | about 430 and 773 | about 60 and 190 |

`.ci/run` on a clean clone with an empty HOME (8 cores) at the commit that took the hand's VDD
current between its codes: build 969 s; tests/all.tcl about 2,200 s (985 passed, 0 failed, 8
listed misses); signoff's lock, rebuilt, drc, lvs and pex about 70 s; spec 959 s, which ended
in an error: the trim bench at ff_slowrc_0c found no op at code 1 from the calibration's own op
at code 0 (review C13, mended at the next commit); the faults check had not ended when these
lines were written, so the whole run's time is not recorded here.

`.ci/run` was not run on 2 cores at this step either: from the stages above the whole run grows
by the three corners' power-ups (about 600 core-seconds in the build and again in trim_msb's
build) and their trim (about 900 core-seconds in the calibration and again in signoff and in
trim_msb), some 3,000 core-seconds more (1,500 s on two cores): about 12,500 s (210 minutes) on 2 cores
with the second trim of trim_msb's clean copy (pending brief:ci:two_cores).

## Stage times at build step 8, second half (trim, calibration and ac)

`make build` now powers the filter up at codes 0 and 7 at every corner and runs the
calibration: benches/calibrate.tcl calls `signoff sim` on the trim bench at the eight corners
that have a nodeset, writes build/cal/codes.csv and each code's op as its nodeset. The trim
bench walks the 16 codes in one ngspice session, but ngspice keeps a nodeset in its circuit,
so each code is a circuit of its own, read again with source: the reading (about 8 s) and the
op's first load (about 3 s) are paid 16 times a corner. Under signoff the trim bench runs
again at every corner, the ac bench at every corner, the cal bench in each of the 40
mismatch samples at tt (the search's 4 or 5 ac runs and a steady run), and the faults
halved_cap (its build remakes the layout and the netlists; the ac bench at 11 corners) and
trim_msb (its build remakes the netlists and the 22 power-ups of the patched netlist; the trim
bench at 11 corners). Seconds are of one core.

| bench | where it runs | runs | points a run | seconds a run |
|---|---|---|---|---|
| power-up of the filter, code 0 | make build | 11: 5 hold at 400 ms, 3 at 800 ms; the 3 ss 0 C corners run 400 ms and are listed | 408 to 464 at 800 ms | 40 to 50 at 800 ms; about 210 at ss 0 C |
| trim (16 circuits, an op and 58 ac points each) | make build (calibration), signoff | 8 + 8 (the 3 ss 0 C corners fail at once, no nodeset) | 1,023 to 1,065 (95 to 137 op iterations, 928 ac points) | about 250 with eight at once on 8 cores (13 a code alone at tt) |
| ac (op and 58 points) | signoff; the halved_cap fault | 11 + 11 (3 fail at once each) | 62 to 68 | about 15 |
| cal (4 or 5 ac runs, then steady) | signoff, 40 samples at tt | 40 | about 273 | about 95 |
| steady at the calibrated code | tests/nodeset.test | 8 | the op and 21 to 24 points | about 25 |
| ac and filter at tt, code 7, and a power-up at code 15 | tests/trim.test | 3 | 62, 106, about 430 | 15, 20, about 60 |

| stage | what runs | 8 cores | 2 cores, estimated |
|---|---|---|---|
| build | `make build`: as at the first half, plus 11 power-ups at code 0 (about 990 core-seconds) and the calibration (2,010 core-seconds: 4 min 51 s on 8 cores) | 845 (a CI run alone on the machine); 1,333 in the run below, which shared the machine with a second sign-off's faults check | about 2,150: the first half's 620, 495 of power-ups and 1,005 of calibration on two cores |
| test | `make test`: the tests (tests/all.tcl), then signoff: trim 2,010, cal about 3,800 and the faults' about 3,900 core-seconds more than at the first half | tests/all.tcl about 2,100 (971 pass, 7 listed misses); signoff by check: lock 0, rebuilt 0, lvs 24, pex 24, drc 30, spec 948, faults over 45 minutes (its trim_msb fault runs the trim bench at 11 corners on the patched netlist and again on the clean copy, two runs at a time) | about 7,900: the first half's 2,850 and 5,050 more on two cores |
| whole `.ci/run` | | over 110 minutes: build 1,333, the tests and signoff's other checks about 3,160, the faults check not finished when this was written | about 10,050 (168 min), and the faults' second trim on the clean copy (about 1,000 more) |

The 8-core column is from `.ci/run` on a clean clone with an empty HOME at the commit that
tested a missing nodeset on a never-powered netlist; its faults check had not ended when these
lines were written, so the whole run's time and its last line are not recorded here. An
earlier run at the commit that wrote the trim bench built in 845 s alone on the machine and
stopped in its tests on one case (a missing nodeset at code 3, which the walk now writes),
since mended. `.ci/run` was not run on 2 cores: at these stages it would take some three hours.

What gives way, in this order, to bring it to 60 minutes on 2 cores: the 16 readings of the
netlist a corner (a trim bench that reads the netlist once needs a way to change a nodeset in
a running circuit, which ngspice 45 has not; the walk's codes could instead share one circuit
where Newton reaches a neighbour, which it does not at the DAC's bit edges), the schematic-level
proof (tests/prove.test) now that the ac bench measures its figures at every corner, the cal
bench's steady run in each sample (about 1,000 core-seconds), then the sharing of
OTA2's and OTA4's input stage (review H5). No corner and no sample is dropped. The 60 minutes
on 2 cores are not met: pending brief:ci:two_cores.

## Stage times at build step 8, first half (the working point)

The filter's benches now start Newton from a nodeset that a power-up writes (benches/nodeset.tcl,
in `make build`), with no shunt and no source stepping. The op and start benches run under
signoff on the schematic at the 11 corners, and the op bench also at tt on the offset row's 40
mismatch samples. The schematic-level proof reads nodesets of its own circuits, and
tests/nodeset.test runs the steady bench at every corner that has a nodeset. Points are
ngspice's transient timepoints or Newton iterations; seconds are of one core, measured in
`.ci/run` on 8 cores (where eight runs share the machine) unless said.

| bench | where it runs | runs | points a run | seconds a run |
|---|---|---|---|---|
| power-up of the filter (code 7) | make build | 11: 8 hold at 400 ms; the 3 ss 0 C corners run 400 ms and are listed (pending brief:nodeset:filter:*) | 338 to 456; about 800 at ss 0 C | 40 to 91; about 210 at ss 0 C |
| start (power-up to 1 s, then the op on a second circuit) | signoff | 11 (3 fail at once, no nodeset) | 453 to 554, and 4 to 31 Newton iterations | about 80 |
| op | signoff | 11 + 40 samples at tt | 4 to 45 Newton iterations | about 20, most of it reading the deck |
| steady (the op, then 50 ms) | tests/nodeset.test | 8 | the op and 21 to 24 points; 200 (the cap) at ss 70 C | about 25; about 250 at ss 70 C, where the cap stops it |
| op and filter at tt, the nodeset's tests | tests/nodeset.test | 8 op, 2 filter | as op; filter 105 .ac points | 15 to 25 |
| power-up of the ota bench's circuit | tests/prove.test | 5 (tt and ff_fastrc_70c at codes 0, 7, 15) + 1 at ss_slowrc_0c (listed) | 326 to 377 | 37 to 45; about 210 at ss_slowrc_0c |
| ota, filter (the proof) | tests/prove.test | 9 + 1 | 1 op + 1 or 105 | about 20 |
| power-up and runs of the mismatch copy (qmm) | tests/prove.test | 2 power-ups, 2 runs | as above | |

Before this step the filter's op took 1,610 iterations and 57 s by source stepping with the
shunts at tt (the design review's measurement); from the nodeset it takes 4 or 5 iterations
at tt and 4 to 31 at the other corners with a nodeset, and a run of the op bench 20 s, of
which the reading of the deck is about 15 s.

| stage | what runs | 8 cores | 2 cores, estimated |
|---|---|---|---|
| install | nothing was absent | 0 | 0 |
| build | `make build`: layouts, netlists, the layout check, and the power-ups of the 11 corners (eight at once; the ss 0 C corners take about 210 s each) | 265 | about 620: 50 of the rest and 1,140 core-seconds of power-ups on two cores |
| test | `make test`: 900 tests pass, 9 are listed misses (tests/all.tcl about 1,490 s), then signoff by check: lock 0, drc 20, lvs 16, pex 15, spec 172, faults 66 | 1760 | about 2,850: the tests at the ratio of build step 7 (1.27), 1,890, and signoff's spec at its 1,600 core-seconds on two cores, 800 |
| whole `.ci/run` | | 2025 (33 min 45 s) | about 3,470 (58 min) |

The 2-core column is an estimate from these stages and the runs' core-seconds; `.ci/run` was
not run under `taskset -c 0,1` at this step. Most of tests/all.tcl runs one file at a time on
one core, so it takes about as long on 2 cores as on 8 (at build step 7 the ratio was 1.27);
the power-ups, signoff's spec (eleven starts, eleven ops and the 40 samples' ops) and the
proof's two jobs at once are what the cores share.

The estimate is over 55 minutes already, and build step 9 adds the thd bench (21 minutes on 2
cores by the hand analysis's count) and the noise and psrr benches. What gives way, in this
order: the schematic-level proof (tests/prove.test, about 7 minutes on 2 cores with its six
power-ups) leaves CI once the ac bench under signoff measures the same figures at every
corner; the steady bench's cap of 200 points, which at the two ss 70 C corners spends about
250 s a run on an op it can't prove, comes down to the points a proved op needs (24 at most
so far); then the sharing of OTA2's and OTA4's input stage (project review table, H5) for the
transient benches. No corner and no mismatch sample is dropped.

Runs that made these figures: `.ci/run` on a clean clone with an empty HOME of the commit
that fixed the tests of the renamed start_bias bench (33 min 45 s on 8 cores); the benches'
points and seconds a run are from that run's logs and from the runs named in the project's
review table (V1, W1 to W5).
## Stage times at build step 7 (the block netlists)

The block netlists (ota_cb, ota_cb7, ota_vc with stack_n_ota1, stack_n_ota4 and mirror_n_comb,
bias, dac, biquad) were added as schematics, with their benches (ota, filter, dac, bias, start,
zero) and the schematic-level proof (benches/prove.tcl), run by tests/prove.test,
tests/dac_bench.test and tests/bias_bench.test. The filter costs its points in operating
points and .ac frequencies, as the plan's budget counts them:

| bench | runs in CI | points a run | seconds a run (one core) |
|---|---|---|---|
| ota (bias, DAC, four OTAs: op and one .ac point) | 9 (3 corners x codes 0, 7, 15) | 1 op + 1 | 40 to 75 (the three at ss_slowrc_0c fail after about 70) |
| filter (the biquad: op and 105 .ac points) | 1, and 1 on the mismatch copy | 1 op + 105 | 35 to 60 |
| ota on the mismatch copy | 3 | 1 op + 1 | 40 to 60 |
| dac (bias and DAC, 16 codes in one session) | 2 | 17 ops | 7 to 8 |
| bias (bias and DAC, one op) | 11 (every corner, code 7) | 1 op | 1.6 to 6.6, 25.7 at ss_fastrc_0c |
| start (bias and DAC, 1 s transient from 0 V, then the op) | 3 | 440 + 1 op | 5 to 10 |
| zero (the cut loop, a DC sweep of the test current) | 2, on the design, a planted leak and the fault's copy | 79 | 15 to 23 for both corners |

| stage | what runs | 8 cores |
|---|---|---|
| install | nothing was absent | 0 |
| build | `make build`: Magic draws twenty cells, cells/netlist.tcl, ngspice on 27 schematics, the layout check | 49 |
| test | `make test`: 838 tests pass and 5 are listed misses; of which the new files: | 1257 |
|  | tests/bias_bench.test (73 tests: the bias part at 11 corners 31 s, the start part at 3 corners 18 s, zero_state.tcl on the design 15 s, on a planted leak 23 s, on the fault's copy 31 s of make netlists and 21 s) | about 160 |
|  | tests/prove.test (16 tests: the ota part's nine runs, the three at ss_slowrc_0c failing; filter; the mismatch copy's four runs; two jobs at once) | about 600, not timed alone: the stage's 1,257 s less the 473 s of build step 5 and the two other new files |
|  | tests/dac_bench.test (58 tests; two dac runs, the stubs) | 10 |
|  | `signoff run signoff/biquad.toml`, by check: lock 0, drc 12, lvs 3, pex 3, spec 6, faults 79 (startup_removed's copy runs make netlists and zero_state.tcl) | |
| whole `.ci/run` | | 1307 |

The proof's runs are ngspice on one thread each, two at once, so on 2 cores they take about
the same wall time as here; the rest of the test stage took 546 s on 2 cores at build step 5.
The estimate of the whole `.ci/run` on 2 cores is therefore about 546 + 900 + 100 = 1,550 s,
26 minutes, against 60; it was not measured. The block benches cost their operating points:
an op of the whole filter takes 20 to 40 s (the source stepping of about 4,800 device units),
much more than the 66 ms of a transient point, so the op count is the figure to budget in the
signoff benches of build step 8.

Runs that made these figures: `.ci/run` on a clean clone with an empty HOME of the commit
that wrote the review rows R8, T2 and B10 (21 min 47 s on 8 cores, no other job running
after its first minutes); the part times are from that run's log.

## Stage times at build step 5 (the passives)

The cap arrays (cap_2x2, cap_4x4, cap_int), the reference resistor (res_ref) and the varactor
were added with their tests, the layout check's cap rules, the varactor bench and the faults
res_dummy_open and varactor_short: twenty built cells, eighteen signed off, four faults.

| stage | what runs | 8 cores | 2 cores |
|---|---|---|---|
| install | nothing was absent | 0 | 0 |
| build | `make build`: Magic draws twenty cells, cells/netlist.tcl, ngspice on eighteen schematics, the layout check | 19 | 20 |
| test | `make test`, of which: | 473 | 546 |
|  | tests/layout.test (112 tests, with the tilers' Magic runs) | | 36 |
|  | tests/layout_check.test (155 tests; 154 pass, one is the listed miss) | | 24 |
|  | tests/varactor.test (45 tests; signoff extract of varactor, two bench runs, one sizing of the committed design) | | 10 |
|  | tests/cap_figures.test (18 tests; signoff extract of cap_int, one ngspice AC run) | | 2 |
|  | tests/resistor.test (6 tests; signoff extract of res_ref, two ngspice runs) | | 2 |
|  | `signoff run signoff/biquad.toml`, by check as it printed them: lock 0, drc 12 (2 cores: 21), lvs 3 (22), pex 3 (22), spec 5 (28), faults 26 (44) | | |
| whole `.ci/run` | | 492 | 566 |

The extraction of cap_int (140 MIM units, capacitance only) by `signoff extract` takes 2.0 s
under `taskset -c 0,1`, and signoff's lvs and pex of all eighteen cells take 22 s each on two
cores, so the MIM arrays add seconds, not the minutes that signoff's help names for 256 units.

Runs that made these figures: `.ci/run` on a clean clone with an empty HOME of the commit
that cut the usage lines out of the cap files' heads, on 8 cores (8 min 12 s), and of the
commit after it, which only joined two loops of the layout check, under `taskset -c 0,1`
(9 min 26 s). The test files' times are from runs of each file alone under `taskset -c 2,3`
while the 2-core CI ran on cores 0 and 1.

## Stage times at the repair of the hand analysis

The hand analysis now runs at the eleven corners of the specification and is split by
subject, with its tests (device, filter, noise, bias, budgets and size); the technology fit
gained ss 70 C and the noise at every corner; make layout prints each cell's box, and
tests/drawn.test compares design/drawn.csv with it. No bench, cell or fault was added.

| stage | what runs | 8 cores | 2 cores |
|---|---|---|---|
| install | checks for tclsh, tcllib, make, patch, Magic, Netgen, KLayout, ngspice, signoff, the kit; nothing was absent | 1 | 0 |
| build | `make build`: Magic draws fifteen cells, cells/netlist.tcl, ngspice on thirteen schematics, the layout check | 14 | 16 |
| test | `make test`, of which: | 446 | 461 |
|  | tests/stack.test (15 tests; signoff extract of stack_n, then 14 ngspice runs) | 157 | |
|  | tests/size.test (20 tests; three runs of design/size.tcl on one array size, and the committed sizes remade by a whole run, about 115 s of it) | 140 | |
|  | tests/techfit.test (36 tests; one fresh fit, five ngspice runs side by side) | 24 | |
|  | tests/noise.test, bias.test, budgets.test (65 tests; each sizes the committed design, budgets.test sweeps the eleven corners) | 8, 3, 7 | |
|  | tests/sizes_sim.test (45 tests) | 6 | |
|  | tests/device.test, filter.test, drawn.test (59 tests) | 1, 0, 1 | |
|  | `signoff run signoff/biquad.toml`, by check as it printed them: lock 0, drc 10 (2 cores: 18), lvs 2 (14), pex 2 (14), spec 5 (25: the cp bench), faults 14 (30) | | |
| whole `.ci/run` | | 461 | 477 |

Runs that made these figures: `.ci/run` on a clean clone of the commit that wrote the review
table's rows U1 to U5, on 8 cores (7 min 41 s), and on a clean clone of the commit that
followed it under `taskset -c 0,1` (7 min 57 s). The test files' times are from runs of each file
alone on 8 cores, several side by side, in the working tree before that commit. `make sizes`
takes 1 min 50 s to 2 min 5 s on one core: the choice of C searches two gain options at the
eleven corners, each step sizing the bias anew and finding every corner's calibrated code
and its lowest fc.

The hand analysis's estimate of the thd bench, which is not built: 3,564 points a corner
(0.25 s of settling and 4096 points at 5 kHz, at most 0.3 ms a step), 39,204 at 11 corners,
against the plan's share of 44,000. At 14.2 us a device and point for 4,557 device units, a
point costs 64.7 ms, so the bench would take 42.3 minutes of one core, 21.1 minutes on two.

## Stage times at build step 4

The row machinery, the mirror, stack and charge-pump tilers added: fifteen built cells
(thirteen signed off), the bench driver with the cp bench under signoff (11 corners x 3
output voltages, 33 runs on the extracted cell), the stack bench (tests/stack.test), the
schematic generator, `make build`. CI's build stage is now `make build`, and the sign-off
runs once, inside `make test` (design review T5).

| stage | what runs | 8 cores | 2 cores |
|---|---|---|---|
| install | checks for tclsh, tcllib, make, patch, Magic, Netgen, KLayout, ngspice, signoff, the kit; nothing was absent | 0 | 0 |
| build | `make build`: Magic draws fifteen cells, cells/netlist.tcl, ngspice on thirteen schematics, the layout check | 13 | 13 |
| test | `make test`, of which: | 396 | 407 |
|  | tests/size.test (68 tests) | | 170 |
|  | tests/stack.test (15 tests; signoff extract of stack_n, then 14 ngspice runs of two 463-device cells) | | 153 |
|  | tests/layout.test (67 tests, with 20 Magic runs of the tilers) | | 21 |
|  | tests/layout_check.test (102 tests; 101 pass, one is the listed miss) | | 21 |
|  | tests/bench.test (19 tests; five cp runs) | | 3 |
|  | tests/netlist.test (23 tests) | | 0.1 |
|  | `signoff run signoff/biquad.toml`, by check as it printed them: lock 0, drc 9 (2 cores: 15), lvs 2 (13), pex 2 (13), spec 5 (21: the cp bench), faults 14 (24) | | |
| whole `.ci/run` | | 409 | 420 |

Runs that made these figures: `.ci/run` on a clean clone of the commit that built the charge
pump's mirror rows alone, once on 8 cores (6 min 49 s) and once under `taskset -c 0,1`
(7 min 0 s); the test files were then timed alone under `taskset -c 0,1` in the 2-core
clone. Those with no time in the table (sizes_sim, techfit, netcheck, guard_ring_lvs,
runner, study) were not timed alone at this step. The stack bench is the largest new part;
its leak instance rides in every run of it, though only the ff 70 C runs read it.

## Stage times at build step 3

The hand analysis added: the technology fit, design/size.tcl and their tests. No bench, no
new cell or fault.

| stage | what runs | 8 cores | 2 cores |
|---|---|---|---|
| install | checks for tclsh, tcllib, make, patch, Magic, Netgen, KLayout, ngspice, signoff, the kit; nothing was absent | 0 | 0 |
| build | `make layout netlists` | 1 | 2 |
| test | `make test`, of which: | 264 | 266 |
|  | tests/size.test (66 tests; three runs of design/size.tcl on one array size, and the committed sizes remade by a whole run, about 110 s of it) | | 177 |
|  | tests/techfit.test (29 tests; one fresh fit, four ngspice runs side by side) | | 17 |
|  | tests/sizes_sim.test (45 tests; twelve ngspice runs of a few devices each) | | 4 |
|  | `signoff run signoff/biquad.toml`, by check as it printed them: lock 0, drc 7 (2 cores: 11), lvs 1 (3), pex 1 (3), spec 0, faults 9 (15) | | |
| whole `.ci/run` | | 265 | 268 |

Runs that made these figures: `.ci/run` on a clean clone of the commit that put each
device's white noise at the fit's floor, once on 8 cores (4 min 25 s) and once under
`taskset -c 0,1` (4 min 28 s); the three new test files and `make sizes` (108 s) were timed
alone in a 2-core clone of the commit before it (whose whole run took 3 min 53 s under
`taskset -c 0,1`); size.test was timed again at the final commit, 177 s. design/size.tcl runs on one core;
its search for the array size is most of its time.

Ahead: design/sizes.tcl holds 4,607 device units. design/study/sim_cost.tcl measured 14.2 us
a device and point for an ngspice 45 transient here, so the thd bench (about 9,600 points)
would take about 10 minutes a corner, 58 minutes for the 11 corners on 2 cores: over half the
plan's 60-minute target for the whole CI. size.tcl keeps this as a budget (thd_bench_min,
30 minutes), listed in signoff/pending until the benches of build steps 8 and 9 meet it.

## Stage times at build step 2

The layout check and its planted cases added; seven cells, two faults, no bench yet.

| stage | what runs | 8 cores | 2 cores |
|---|---|---|---|
| install | checks for tclsh, tcllib, make, patch, Magic, Netgen, KLayout, ngspice, signoff, the kit; nothing was absent | 0 | 0 |
| build | `make layout netlists` | 2 | 1 |
| test | `make test`, of which: | 40 | 44 |
|  | `make check-layout` (Magic reads, saves and extracts seven cells and judges them) | 1.0 | 0.8 |
|  | `tclsh tests/all.tcl` (159 tests: 158 pass, one is a listed miss; 96 are the layout check's, with 21 Magic runs that draw or judge its cases) | 25.1 | 19.0 |
|  | `signoff run signoff/biquad.toml`, by check as it printed them in the CI run: lock 0, drc 7 (2 cores: 9), lvs 1 (2), pex 1 (2), spec 0, faults 7 (14) | 16.0 | 28.6 |
| whole `.ci/run` | | 42.2 | 44.9 |

Runs that made these figures: `.ci/run` on a clean clone of the commit that painted the
rings as psd and nsd and mended the check, once on 8 cores (42.2 s) and once under
`taskset -c 0,1` (44.9 s); the three parts of `make test` were then timed alone in each
clone after its run. These part times vary by a few seconds from run to run on this shared
machine (tests/all.tcl took 19.0 s on 8 cores at the commit before), so the 8-core and
2-core columns are not a measure of the cores' effect on tests/all.tcl, which runs one file
at a time. The faults check builds and judges two faults: pair_spacing (drc) and
no_guard_ring (`make layout`, then `make check-layout`).

## Stage times at build step 1

| stage | what runs | 8 cores | 2 cores |
|---|---|---|---|
| install | checks for tclsh, tcllib, make, patch, Magic, Netgen, KLayout, ngspice, signoff, the kit; nothing was absent | 1 | 1 |
| build | `make layout netlists`: Magic draws seven cells into build/gds; ngspice runs each schematic's operating point | 1 | 1 |
| test | `make test`, of which: | 24 | 33 |
|  | `tclsh tests/all.tcl` (63 tests: layout, tiler parameters and sequences, guard-ring stand-in, netcheck, test runner, varactor study) | about 10 | 11 |
|  | `signoff run signoff/biquad.toml`, by check as it printed them: lock 0, drc 6 (2 cores: 10), lvs 1 (2), pex 1 (2), spec 0, faults 7 (10) | about 14 | 21 |
| whole `.ci/run` | | 25 | 35 |

Runs that made these figures: `.ci/run` on a clean clone at the commit that added the
varactor study test, once on 8 cores (25 s) and once under `taskset -c 0,1` (34.7 s), and
the two parts of `make test` timed alone in the 2-core clone (11.2 s and 20.7 s). The
8-core split of `make test` is from the stage time less signoff's own check times.
Not measured yet: any bench, the calibration's one `signoff sim` call, the biquad's
extraction and the other faults (none is built; see signoff/pending).
