# CI budget

The plan's target is `.ci/run` under 60 minutes on 2 cores, within a CI limit of 120 minutes.
Times below are wall-clock seconds measured on this machine (8 cores; the 2-core column ran
under `taskset -c 0,1`), on a clean clone with an empty HOME and the shared folder beside it.

## Stage times at build step 2

The layout check and its planted cases added; seven cells, two faults, no bench yet.

| stage | what runs | 8 cores | 2 cores |
|---|---|---|---|
| install | checks for tclsh, tcllib, make, patch, Magic, Netgen, KLayout, ngspice, signoff, the kit; nothing was absent | 0 | 0 |
| build | `make layout netlists` | 2 | 2 |
| test | `make test`, of which: | 37 | 48 |
|  | `make check-layout` (Magic reads, saves and extracts seven cells and judges them) | 0.8 | 1.2 |
|  | `tclsh tests/all.tcl` (137 tests: 136 pass, one is a listed miss; 74 are the layout check's, with 19 Magic runs that draw or judge its cases) | 19.0 | 19.1 |
|  | `signoff run signoff/biquad.toml`, by check as it printed them: lock 0, drc 6 (2 cores: 12), lvs 1 (3), pex 1 (3), spec 0, faults 7 (15) | 12.8 | 27.0 |
| whole `.ci/run` | | 39.5 | 49.6 |

Runs that made these figures: `.ci/run` on a clean clone of the commit that added the layout
check, once on 8 cores (39.5 s) and once under `taskset -c 0,1` (49.6 s); the three parts of
`make test` were then timed alone in each clone, after the run (the 8-core ones with the
machine otherwise idle). The faults check now builds and judges two faults: pair_spacing
(drc) and no_guard_ring (`make layout`, then `make check-layout`).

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
