* trim bench, one code: the biquad at the code's levels from its own nodeset, loaded by trim.sp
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
.end
