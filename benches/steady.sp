* steady bench: the op bench's circuit and op, then a transient of 50 ms from the op (no uic),
* over which no node may move more than 0.1 mV and the VDD current no more than 0.1%
* (benches/run.tcl reads steady.dat and op.nodes). The transient stops after 200 points;
* tran_end_ms says how far it came.
{header}
{netlist}
{nodeset}
* Newton from the nodeset at tight tolerances, and no gmin or source stepping: an op not found
* from the nodeset fails (benches/op.sp gives the tolerances' reasons).
.option reltol=1e-4 abstol=1e-14 vntol=1e-7 gminsteps=0 srcsteps=0 itl1=500 pivrel=1
* the transient's initial solution is not listed: the circuit has over 4,000 nodes
.option noinit
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vctrl vctrl 0 {vctrl}
Vb0 b0 0 {b0}
Vb1 b1 0 {b1}
Vb2 b2 0 {b2}
Vb3 b3 0 {b3}
Vin inp vcm 0
Xf vdd 0 inp vcm vcm lp bp vctrl b0 b1 b2 b3 biquad
Clp lp 0 {c_lp}
Cbp bp 0 {c_bp}
Ilp lp 0 {i_lp}
.control
set num_threads=1
* ngspice's transient op can't be switched off; at 1 ns it ends at once (run.tcl fails the run)
optran 1 0 0 1n 1n 0
op
rusage totiter
print all > op.nodes
let icore = -i(vdd) * 1e6
let offset = abs(v(lp) - v(vcm)) * 1e3
let vlp = v(lp)
let vbp = v(bp)
let vline = v(xf.line)
let vt1 = v(xf.t1)
let vt2 = v(xf.t2)
let vt3 = v(xf.t3)
let vt4 = v(xf.t4)
let vrs = v(xf.xbias.rs)
echo FIG i_core_ua $&icore
echo FIG offset_mv $&offset
echo FIG v_lp $&vlp
echo FIG v_bp $&vbp
echo FIG v_line $&vline
echo FIG v_t1 $&vt1
echo FIG v_t2 $&vt2
echo FIG v_t3 $&vt3
echo FIG v_t4 $&vt4
echo FIG v_rs $&vrs
* the least headroom of the OTAs' tails (vdd to the tail node) and pairs (tail node to either drain)
let hrt = {vdd} - max(vt1, max(vt2, max(vt3, vt4)))
let hrp = min(vt1 - max(v(xf.xota1.da), v(xf.xota1.db)), vt2 - max(v(xf.xota2.da), v(xf.xota2.db)))
let hrp = min(hrp, min(vt3 - max(v(xf.xota3.da), v(xf.xota3.db)), vt4 - max(v(xf.xota4.da), v(xf.xota4.db))))
echo FIG headroom_tail_v $&hrt
echo FIG headroom_pair_v $&hrp
* the transient by Gear, abstol 10 fA and up to 100 Newton iterations a step: by the
* trapezoidal rule at abstol 1 fA it took some 40 iterations a step of 0.6 us at ff 0 C
option method=gear itl4=100 abstol=1e-14
stop after 200
tran 1m 50m 0 5m
set wr_vecnames
set wr_singlescale
wrdata steady.dat all
let n = length(time)
let tend = time[n - 1] * 1e3
echo FIG tran_points $&n
echo FIG tran_end_ms $&tend
.endc
.end
