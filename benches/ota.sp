* ota bench: gm and currents of the four OTAs at one trim code. The bias and the DAC set the
* tails from b3..b0; each OTA has its own supply, its tail through a 0 V source, its + input
* on inp (vcm, ac 1), its - input on vcm and its output held at vcm. gm = I(OUT) / V(inp),
* the current into the output's source, by a one-point .ac; the op gives each OTA's own
* supply current and its tail current. Run by benches/run.tcl ota -code N.
{header}
{netlist}
{nodeset}
* Newton from the nodeset at tight tolerances, and no gmin or source stepping: an op not found
* from the nodeset fails (benches/op.sp gives the tolerances' reasons).
.option reltol=1e-4 abstol=1e-14 vntol=1e-7 gminsteps=0 srcsteps=0 itl1=500 pivrel=1
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vin inp vcm dc 0 ac 1
Vb0 b0 0 {b0}
Vb1 b1 0 {b1}
Vb2 b2 0 {b2}
Vb3 b3 0 {b3}
Xbias line un0 ub0 ub1 ub2 ub3 t1 t2 t3 t4 comb vdd 0 bias
Xdac line un0 ub0 ub1 ub2 ub3 b0 b1 b2 b3 vdd 0 dac
Vd1 vd1 0 {vdd}
Vt1 t1 t1m 0
Vo1 o1 0 {vcm}
Xo1 inp vcm o1 t1m comb line vd1 0 ota_vc
Vd2 vd2 0 {vdd}
Vt2 t2 t2m 0
Vo2 o2 0 {vcm}
Xo2 inp vcm o2 t2m vd2 0 ota_cb
Vd3 vd3 0 {vdd}
Vt3 t3 t3m 0
Vo3 o3 0 {vcm}
Xo3 inp vcm o3 t3m vd3 0 ota_cb
Vd4 vd4 0 {vdd}
Vt4 t4 t4m 0
Vo4 o4 0 {vcm}
Xo4 inp vcm o4 t4m vd4 0 ota_cb7
.control
set num_threads=1
* ngspice's transient op can't be switched off; at 1 ns it ends at once (run.tcl fails the run)
optran 1 0 0 1n 1n 0
op
rusage totiter
print all > op.nodes
let i1 = -i(vd1) * 1e9
let i2 = -i(vd2) * 1e9
let i3 = -i(vd3) * 1e9
let i4 = -i(vd4) * 1e9
let t1 = i(vt1) * 1e9
let t2 = i(vt2) * 1e9
let t3 = i(vt3) * 1e9
let t4 = i(vt4) * 1e9
let ivdd = -i(vdd) * 1e9
echo FIG i1_na $&i1
echo FIG i2_na $&i2
echo FIG i3_na $&i3
echo FIG i4_na $&i4
echo FIG tail1_na $&t1
echo FIG tail2_na $&t2
echo FIG tail3_na $&t3
echo FIG tail4_na $&t4
echo FIG i_vdd_na $&ivdd
ac lin 1 1 1
let g1 = real(i(vo1)) * 1e9
let g2 = real(i(vo2)) * 1e9
let g3 = real(i(vo3)) * 1e9
let g4 = real(i(vo4)) * 1e9
echo FIG gm1_ns $&g1
echo FIG gm2_ns $&g2
echo FIG gm3_ns $&g3
echo FIG gm4_ns $&g4
.endc
.end
