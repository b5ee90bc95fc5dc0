* trim bench, one chain of codes (run.tcl runs four side by side, a folder each). ngspice keeps
* a nodeset in its circuit, so each code is a circuit of its own (trim_code.sp, its levels and
* its nodeset): the chain's first code from code 7's power-up nodeset at its own levels, then
* each code from the op of the code before it with its own levels. Each ac runs from 1 Hz to
* 80 Hz at 30 points a decade; run.tcl reads each response (ac_cCODE.dat) and prints fc at each
* code, monotonic and span.
.control
set num_threads=1
* ngspice's transient op can't be switched off; at 1 ns it ends at once (run.tcl fails the run)
optran 1 0 0 1n 1n 0
set wr_singlescale
set wr_vecnames
{script}
.endc
.end
