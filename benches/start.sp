* start bench: the biquad with the largest load from every node at 0 V, VDD ramped in 1 ms with
* vcm, vctrl and the code's levels in proportion, run to 1 s; then the op from the filter's
* nodeset, the checked op, on the circuit of start_op.sp (ngspice applies a nodeset to the
* first step of a transient with uic too, and there it stops the power-up at once). settle_ms is the time from the ramp's end after which the VDD
* current stays within 10% of the op's; a current not in that band over the second half of
* the run prints none, and the run fails. The end state (VDD current, the reference's drop,
* lp and bp) is judged by benches/run.tcl against the hand analysis.
{header}
{netlist}
* Gear integration, reltol 1e-4, abstol 10 fA and up to 100 Newton iterations a step: at the
* kit's tolerances (the chains carry picoamperes, under its abstol of 1 pA), with either rule,
* the step collapses ("timestep too small") at the ss 0 C corners as the reference and OTA1's
* combiners turn on near VDD 1 V.
.option method=gear reltol={reltol} abstol=1e-14 itl4=100
Vdd vdd 0 dc {vdd} pwl(0 0
+ 20u {{vdd}*0.02} 40u {{vdd}*0.04} 60u {{vdd}*0.06} 80u {{vdd}*0.08} 100u {{vdd}*0.10} 120u {{vdd}*0.12} 140u {{vdd}*0.14} 160u {{vdd}*0.16} 180u {{vdd}*0.18} 200u {{vdd}*0.20}
+ 220u {{vdd}*0.22} 240u {{vdd}*0.24} 260u {{vdd}*0.26} 280u {{vdd}*0.28} 300u {{vdd}*0.30} 320u {{vdd}*0.32} 340u {{vdd}*0.34} 360u {{vdd}*0.36} 380u {{vdd}*0.38} 400u {{vdd}*0.40}
+ 420u {{vdd}*0.42} 440u {{vdd}*0.44} 460u {{vdd}*0.46} 480u {{vdd}*0.48} 500u {{vdd}*0.50} 520u {{vdd}*0.52} 540u {{vdd}*0.54} 560u {{vdd}*0.56} 580u {{vdd}*0.58} 600u {{vdd}*0.60}
+ 620u {{vdd}*0.62} 640u {{vdd}*0.64} 660u {{vdd}*0.66} 680u {{vdd}*0.68} 700u {{vdd}*0.70} 720u {{vdd}*0.72} 740u {{vdd}*0.74} 760u {{vdd}*0.76} 780u {{vdd}*0.78} 800u {{vdd}*0.80}
+ 820u {{vdd}*0.82} 840u {{vdd}*0.84} 860u {{vdd}*0.86} 880u {{vdd}*0.88} 900u {{vdd}*0.90} 920u {{vdd}*0.92} 940u {{vdd}*0.94} 960u {{vdd}*0.96} 980u {{vdd}*0.98} 1000u {{vdd}*1.00})
Evcm vcm 0 vdd 0 {{vcm}/{vdd}}
Evctrl vctrl 0 vdd 0 {{vctrl}/{vdd}}
Eb0 b0 0 vdd 0 {{b0}/{vdd}}
Eb1 b1 0 vdd 0 {{b1}/{vdd}}
Eb2 b2 0 vdd 0 {{b2}/{vdd}}
Eb3 b3 0 vdd 0 {{b3}/{vdd}}
Vin inp vcm 0
Xf vdd 0 inp vcm vcm lp bp vctrl b0 b1 b2 b3 biquad
Clp lp 0 {c_lp}
Cbp bp 0 {c_bp}
Ilp lp 0 {i_lp}
.control
set num_threads=1
* ngspice's transient op can't be switched off; at 1 ns it ends at once (run.tcl fails the run)
optran 1 0 0 1n 1n 0
* steps of 1 ms at most, as in the power-up: at 5 ms the step collapses at ss 0 C while bp slews
tran 1u 1 0 1m uic
let n = length(time)
echo FIG points $&n
let iend = -i(vdd)[n - 1] * 1e9
let rsend = v(xf.xbias.rs)[n - 1]
let lpend = (v(lp)[n - 1] - v(vcm)[n - 1]) * 1e3
let bpend = (v(bp)[n - 1] - v(vcm)[n - 1]) * 1e3
echo FIG i_vdd_end_na $&iend
echo FIG v_rs_end $&rsend
echo FIG lp_end_mv $&lpend
echo FIG bp_end_mv $&bpend
source start_op.sp
op
rusage totiter
print all > op.nodes
let iop = -i(vdd)
let iopna = iop * 1e9
set iopv = "$&iop"
echo FIG i_vdd_op_na $&iopna
setplot tran1
let t = time
let ivdd = -i(vdd)
let iop = $iopv

* the last sample outside the band, and the crossing of the band's edge after it
let band = 0.1 * abs(iop)
let last = -1
let k = n - 1
while k >= 0
  if abs(ivdd[k] - iop) > band
    let last = k
    break
  end
  let k = k - 1
end
let tramp = 1m
let stop = t[n - 1]
let ts = 0
if (last >= 0) & (last < n - 1)
  let b = last + 1
  let edge = iop + band
  if ivdd[last] < iop
    let edge = iop - band
  end
  let x = (edge - ivdd[last]) / (ivdd[b] - ivdd[last])
  let ts = t[last] + x * (t[b] - t[last])
end
if (last < n - 1) & (ts <= stop / 2)
  let settle = 0
  if ts > tramp
    let settle = (ts - tramp) * 1e3
  end
  echo FIG settle_ms $&settle
end
.endc
.end
