* cp bench: the charge pump's up and down currents, its output held at vout
* Run by benches/run.tcl cp, which fills in the corner's and the cell's includes, vdd, vout
* and ibias (the pump's bias current: the hand analysis's loop current at tt unless set). Up on and down off, then down on and up off, each an
* operating point; i_up_na is the current into out, i_dn_na the current out of it, and
* mismatch_pct their difference over their mean.
{header}
{netlist}
Vdd vdd 0 {vdd}
Vss vss 0 0
Iib vdd ibias {ibias}
Vout out 0 {vout}
Vup up 0 0
Vdn dn 0 0
Xdut up dn ibias out vdd vss chargepump
.control
set num_threads=1
alter vup dc = {vdd}
alter vdn dc = 0
op
let iup_na = i(vout) * 1e9
set iupv = "$&iup_na"
echo FIG i_up_na $&iup_na
alter vup dc = 0
alter vdn dc = {vdd}
op
let idn_na = -i(vout) * 1e9
let iup2 = $iupv
let mm = 100 * abs(iup2 - idn_na) / ((iup2 + idn_na) / 2)
echo FIG i_dn_na $&idn_na
echo FIG mismatch_pct $&mm
.endc
.end
