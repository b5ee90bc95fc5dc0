* bias bench: the reference and the DAC at one trim code, as in the block. The DAC's units
* steer into LINE through a 0 V source (the line diode's current); the tails and COMB are held
* at vcm. i_ref is XP1's current, i_refk XPK's. Run by benches/run.tcl bias -code N.
{header}
{netlist}
* a source step at ss_slowrc_0c can take over 500 Newton iterations
.option gminsteps=0 itl2=2000
Vdd vdd 0 {vdd}
Vb0 b0 0 {b0}
Vb1 b1 0 {b1}
Vb2 b2 0 {b2}
Vb3 b3 0 {b3}
Vtail tail 0 {vcm}
Xbias line un0 ub0 ub1 ub2 ub3 tail tail tail tail tail vdd 0 bias
Vline line line_dac 0
Xdac line_dac un0 ub0 ub1 ub2 ub3 b0 b1 b2 b3 vdd 0 dac
.control
set num_threads=1
* Source stepping alone: Newton from zero fails on these chains, and ngspice's transient
* fallback returns a state that is not an op (pg above VDD at ss_slowrc_0c).
optran 0 0 1 0 1m 0
op
let iref = abs(@n.xbias.xp1.nsg13_lv_pmos[ids]) * 1e9
let irefk = abs(@n.xbias.xpk.nsg13_lv_pmos[ids]) * 1e9
let vpg = v(xbias.pg)
let vsu = v(xbias.su)
let vline = v(line)
let iline = i(vline) * 1e9
let ivdd = -i(vdd) * 1e9
echo FIG i_ref_na $&iref
echo FIG i_refk_na $&irefk
echo FIG v_pg $&vpg
echo FIG v_su $&vsu
echo FIG v_line $&vline
echo FIG i_line_na $&iline
echo FIG i_vdd_na $&ivdd
.endc
.end
