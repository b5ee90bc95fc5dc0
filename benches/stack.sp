* stack bench: the division ratio of the series current-division stack (cell stack_n, the
* hand analysis's OTA2 side) and its output current against its devices' Vgs = 0 current.
* Run by benches/run.tcl stack -set iin=I, which fills in the corner's and the cell's
* includes, vdd, iin (the diode's input current, A) and vout (the output's voltage, V).
* Xdut: iin into IN, OUT held at vout; ratio = I(OUT) / iin. Xleak: the same cell with IN
* (every gate) at 0 V and OUT at vout: the chain's current at Vgs = 0.
{header}
{netlist}
Vdd vdd 0 {vdd}
Iin vdd in {iin}
Vout out 0 {vout}
Xdut in out 0 0 stack_n
Vleak outl 0 {vout}
Xleak 0 outl 0 0 stack_n
.control
set num_threads=1
op
let iin_na = {iin} * 1e9
let iout_na = -i(vout) * 1e9
let ratio = iout_na / iin_na
let ileak_pa = -i(vleak) * 1e12
let ol = iout_na * 1e3 / ileak_pa
echo FIG i_in_na $&iin_na
echo FIG i_out_na $&iout_na
echo FIG ratio $&ratio
echo FIG i_leak_pa $&ileak_pa
echo FIG out_over_leak $&ol
.endc
.end
