* op bench: the biquad at the corner's code with its inputs at vcm and the largest load, from
* the filter's nodeset. Figures: the VDD current of filter, bias and DAC, lp's offset from vcm,
* the outputs' and the bias line's levels, the least headroom of the OTAs' tails and pairs.
{header}
{netlist}
{nodeset}
* Newton from the nodeset at tight tolerances, and no gmin or source stepping: an op not found
* from the nodeset fails. abstol 10 fA, under the chains' picoamperes: at 1 fA Newton finds no
* op from the power-up's state at ff_slowrc_0c, code 0, nor at code 13 from code 12's op at
* ss_slowrc_70c. Up to 500 iterations: code 2 from code 3's op took 125 at tt.
* pivrel 1, the sparse solver's strictest pivot choice: at its default (1e-3) Newton crawls
* at the low codes (991 iterations at ff_slowrc_0c, code 0, from a state within 0.08 mV of the
* op, 9 at pivrel 1; code 1 from code 0's op at ss_fastrc_0c none in 5,000, 60 at pivrel 1).
.option reltol=1e-4 abstol=1e-14 vntol=1e-7 gminsteps=0 srcsteps=0 itl1=500 pivrel=1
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
.endc
.end
