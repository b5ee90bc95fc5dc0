# CI budget

The plan's target is `.ci/run` under 60 minutes on 2 cores, within a CI limit of 120 minutes.
Times below are wall-clock seconds measured on this machine (8 cores; the 2-core column ran
under `taskset -c 0,1`), on a clean clone with an empty HOME and the shared folder beside it,
at build step 1 (the pair tiler and guard ring; seven cells, one fault, no bench yet).

## Stage times

| stage | what runs | 8 cores | 2 cores |
|---|---|---|---|
| install | checks for tclsh, tcllib, make, patch, Magic, Netgen, KLayout, ngspice, signoff, the kit; nothing was absent | 0 | 0 |
| build | `make layout netlists`: Magic draws seven cells into build/gds; ngspice runs each schematic's operating point | 1 to 2 | 1 |
| test | `make test`, of which: | 24 | 27 |
|  | `tclsh tests/all.tcl` (51 tests: layout, tiler parameters, guard-ring stand-in, netcheck, test runner) | 9 | 9 |
|  | `signoff run signoff/biquad.toml` (lock, drc 6 to 8 s, lvs 1 to 2 s, pex 1 to 2 s, spec, faults 7 to 9 s) | 14 | 17 |
| whole `.ci/run` | | 27 | 28 |

Runs that made these figures: `.ci/run` on a clean clone, twice (8 cores: 27 s; 2 cores,
under taskset: 27.7 s), and the two parts of `make test` timed alone in the same clone.
The signoff times by check are those its own output printed in the 2-core run.
Not measured yet: any bench, the calibration's one `signoff sim` call, the biquad's
extraction and the other faults (none is built; see signoff/pending).
