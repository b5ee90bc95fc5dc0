# For developers of goanna-tiles

How the work here is done, in short. The plan is the shared architecture document, its
review the shared design review; the specification is the locked limits file, kept as an
equal copy in signoff/biquad.limits.toml (`make limits` makes it; signoff compares it).

## The work
- One issue at a time, finished when `.ci/run` is green on a clean clone with an empty HOME:
  `git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) bash .ci/run`, with the shared
  folder beside it.
- Circuits are the project's own: no kit macro copied, no PCell or kit layout cell placed,
  no ideal element left in a signed-off block. Only the kits under PDK_ROOT are used.
- Every cell that `make layout` builds is declared in layout/structure.tcl (its guard rings,
  dummies and centroid pairs); `make check-layout` fails a built cell that is not.
- Sizes come from design/sizes.tcl, which `make sizes` writes; nobody retypes a number from
  it. A device is whole units of a unit that design/techfit.sp fits (the kit's devices carry
  a current per um of W that grows with W, so no W is scaled); ratios are made by counts.
  The one exception is a switch that the analysis only bounds (size::switch_comp), never a
  biased or matched device.
- Every MOS tiler draws through layout/row.tcl (rows, tracks, end dummies, straps, rings);
  a new tiler comes with its refusals and drawn cases in tests/layout.test and a planted case
  that the layout check must fail. The sized cells' schematics are written by
  cells/netlist.tcl from design/sizes.tcl, never edited.
- Benches are templates benches/NAME.sp run by the one driver, `tclsh benches/run.tcl NAME`,
  which signoff calls as a command bench; a test can give it its own header and netlist.
- CI's build stage is `make build` (no sign-off); the sign-off runs once, inside `make test`.
  `make build` also runs the calibration (`signoff sim` of the trim bench, which is not a
  sign-off); after a change that moves fc, `make calibrate cal` and commit cal/codes.csv.
- The hand analysis runs at every corner of the specification. Its area estimate reads
  design/drawn.csv: after a change that moves a drawn cell, run `make layout drawn`, then
  `make sizes` (tests/drawn.test and tests/size.test fail until both are committed anew).
- A budget of the hand analysis that the design can't meet is listed in signoff/pending as
  `brief:sizes:NAME` with its best figure; `make sizes` then prints it PENDING, and fails
  once it holds until the row goes.
- The field's forms: SPICE, ngspice 45 control scripts, Magic Tcl, tclsh for the checks,
  Makefiles. PDK=ihp-sg13g2, and a copy of the kit's `.spiceinit` beside each deck.
- Committed: sources, small views, datasheets, short reports. Never GDS, waveforms,
  extraction output or logs. A generated file says so in its first line and names its
  generator, which is committed beside it.

## Sign-off
- `signoff` is the sign-off; only a last line SIGNOFF PASS is signed off. The project does
  not write, wrap, copy or test the checks it makes.
- Where signoff is wrong or can't serve the design, the item stays open in signoff/pending
  with a reason that starts with `tool:`, and the smallest own check stands in.

## Rules
- Anything not built or not met is a row of signoff/pending, with its reason; stretch rows
  not met as `stretch:ROW` with the best figure, the brief's parts as `brief:...`.
- A limit never changes, no rule is waived, no gate is eased.
- One run folder a worker, one thread a ngspice run, fixed seeds, limits by counts.
- A check or measurement the project writes has short tests: a case just past each limit,
  unequal values in both orders where it picks a worst, and a missing or garbled input.
- A planted fault is a patch in tests/faults/ that a test or signoff applies to a copy; its
  first lines say it is a deliberate test bug.
- A test that fails stays in, listed in tests/misses (FILE TEST reason); it is never swapped
  for one that passes.
- A wrong-kit test uses the made-up kit name `nokit`.
- Files cite documents by title and section, and say what was run; a figure names the run
  that made it.
