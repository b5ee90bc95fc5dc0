* ac bench: the biquad at the corner's code from its nodeset, lp and bp carrying the largest
* load of the hand analysis; the response from 1 Hz to 80 Hz at 30 points a decade, from which
* run.tcl prints the LP gain at 1 Hz, lp_fc, lp_q and bp's peak (bench::lp_bp).
{header}
{netlist}
{nodeset}
* Newton from the nodeset at tight tolerances, no gmin or source stepping (benches/op.sp);
* keepopinfo keeps the ac's op, whose listing is checked against the nodeset
.option reltol=1e-4 abstol=1e-14 vntol=1e-7 gminsteps=0 srcsteps=0 itl1=500 pivrel=1 keepopinfo
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vctrl vctrl 0 {vctrl}
Vin inp vcm dc 0 ac 1
Vb0 b0 0 {b0}
Vb1 b1 0 {b1}
Vb2 b2 0 {b2}
Vb3 b3 0 {b3}
Xf vdd 0 inp vcm vcm lp bp vctrl b0 b1 b2 b3 biquad
Clp lp 0 {c_lp}
Cbp bp 0 {c_bp}
Ilp lp 0 {i_lp}
.control
set num_threads=1
* ngspice's transient op can't be switched off; at 1 ns it ends at once (run.tcl fails the run)
optran 1 0 0 1n 1n 0
set wr_singlescale
set wr_vecnames
ac dec 30 1 80
rusage totiter
let lpm = mag(v(lp))
let lpp = vp(lp)
let bpm = mag(v(bp))
let bpp = vp(bp)
wrdata ac.dat lpm lpp bpm bpp
setplot op1
print all > op.nodes
.endc
.end
