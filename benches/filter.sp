* filter bench: the biquad at one trim code, the schematic-level proof of the block. lp and
* bp carry the largest load of the hand analysis (c_lp, c_bp, and i_lp drawn from lp).
* op: the VDD current and the outputs' levels. ac, 0.5 to 200 Hz at 40 points a decade:
* the LP gain at 1 Hz; lp_fc where the LP gain falls 3 dB under that; f90 where the LP phase
* is -90 deg and lp_q = |H(f90)| / |H(1 Hz)|; bp_f0 where the BP phase crosses 0 and bp_gain
* its gain there. Each crossing is interpolated in log f between the two points around it.
* Run by benches/run.tcl filter -code N.
{header}
{netlist}
{nodeset}
* Newton from the nodeset at tight tolerances, and no gmin or source stepping: an op not found
* from the nodeset fails (benches/op.sp gives the tolerances' reasons).
.option reltol=1e-4 abstol=1e-14 vntol=1e-7 gminsteps=0 srcsteps=0 itl1=500 pivrel=1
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
op
rusage totiter
print all > op.nodes
let ivdd = -i(vdd) * 1e9
let vlp = v(lp)
let vbp = v(bp)
echo FIG i_vdd_na $&ivdd
echo FIG v_lp $&vlp
echo FIG v_bp $&vbp
ac dec 40 0.5 200
let f = real(frequency)
let m = vdb(lp)
let p = vp(lp) * 180 / pi
let pb = vp(bp) * 180 / pi
let mb = vdb(bp)
let n = length(f)
let g1 = -1000
let fc = -1
let f90 = -1
let fb = -1
let gb = -1000
let k = 1
while k < n
  let a = k - 1
  if (f[a] <= 1) & (f[k] > 1)
    let g1 = m[a] + (m[k] - m[a]) * (ln(1) - ln(f[a])) / (ln(f[k]) - ln(f[a]))
  end
  if (p[a] > -90) & (p[k] <= -90) & (f90 < 0)
    let x = (-90 - p[a]) / (p[k] - p[a])
    let f90 = exp(ln(f[a]) + x * (ln(f[k]) - ln(f[a])))
    let m90 = m[a] + x * (m[k] - m[a])
  end
  if (pb[a] > 0) & (pb[k] <= 0) & (fb < 0)
    let x = (0 - pb[a]) / (pb[k] - pb[a])
    let fb = exp(ln(f[a]) + x * (ln(f[k]) - ln(f[a])))
    let gb = mb[a] + x * (mb[k] - mb[a])
  end
  let k = k + 1
end
let k = 1
while k < n
  let a = k - 1
  if (m[a] > g1 - 3) & (m[k] <= g1 - 3) & (fc < 0)
    let x = (g1 - 3 - m[a]) / (m[k] - m[a])
    let fc = exp(ln(f[a]) + x * (ln(f[k]) - ln(f[a])))
  end
  let k = k + 1
end
if (g1 > -1000) & (fc > 0) & (f90 > 0) & (fb > 0)
  let q = 10^((m90 - g1) / 20)
  echo FIG lp_gain_1hz_db $&g1
  echo FIG lp_fc_hz $&fc
  echo FIG lp_q $&q
  echo FIG f90_hz $&f90
  echo FIG bp_f0_hz $&fb
  echo FIG bp_gain_db $&gb
end
echo FIG points $&n
.endc
.end
