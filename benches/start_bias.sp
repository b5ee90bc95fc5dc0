* start_bias bench: the bias and the DAC at one trim code from every node at 0 V, VDD ramped from 0
* to vdd in 1 ms (the set bits and the tails' level with it) and run to 1 s, then the op.
* settle_ms is the time from the ramp's end after which the VDD current stays within 10% of the
* op's; a current not in that band over the second half of the run prints none, so the run
* fails. Run by benches/run.tcl start_bias -code N.
{header}
{netlist}
.option gminsteps=0 itl2=2000
* The ramp is written in 50 pieces so that no step through it is longer than 20 us: longer
* steps end in "timestep too small" where the reference turns on.
Vdd vdd 0 dc {vdd} pwl(0 0
+ 20u {{vdd}*0.02} 40u {{vdd}*0.04} 60u {{vdd}*0.06} 80u {{vdd}*0.08} 100u {{vdd}*0.10} 120u {{vdd}*0.12} 140u {{vdd}*0.14} 160u {{vdd}*0.16} 180u {{vdd}*0.18} 200u {{vdd}*0.20}
+ 220u {{vdd}*0.22} 240u {{vdd}*0.24} 260u {{vdd}*0.26} 280u {{vdd}*0.28} 300u {{vdd}*0.30} 320u {{vdd}*0.32} 340u {{vdd}*0.34} 360u {{vdd}*0.36} 380u {{vdd}*0.38} 400u {{vdd}*0.40}
+ 420u {{vdd}*0.42} 440u {{vdd}*0.44} 460u {{vdd}*0.46} 480u {{vdd}*0.48} 500u {{vdd}*0.50} 520u {{vdd}*0.52} 540u {{vdd}*0.54} 560u {{vdd}*0.56} 580u {{vdd}*0.58} 600u {{vdd}*0.60}
+ 620u {{vdd}*0.62} 640u {{vdd}*0.64} 660u {{vdd}*0.66} 680u {{vdd}*0.68} 700u {{vdd}*0.70} 720u {{vdd}*0.72} 740u {{vdd}*0.74} 760u {{vdd}*0.76} 780u {{vdd}*0.78} 800u {{vdd}*0.80}
+ 820u {{vdd}*0.82} 840u {{vdd}*0.84} 860u {{vdd}*0.86} 880u {{vdd}*0.88} 900u {{vdd}*0.90} 920u {{vdd}*0.92} 940u {{vdd}*0.94} 960u {{vdd}*0.96} 980u {{vdd}*0.98} 1000u {{vdd}*1.00})
Vb0 b0 0 dc {b0} pwl(0 0 1m {b0})
Vb1 b1 0 dc {b1} pwl(0 0 1m {b1})
Vb2 b2 0 dc {b2} pwl(0 0 1m {b2})
Vb3 b3 0 dc {b3} pwl(0 0 1m {b3})
Vtail tail 0 dc {vcm} pwl(0 0 1m {vcm})
Xbias line un0 ub0 ub1 ub2 ub3 tail tail tail tail tail vdd 0 bias
Vline line line_dac 0
Xdac line_dac un0 ub0 ub1 ub2 ub3 b0 b1 b2 b3 vdd 0 dac
.control
set num_threads=1
* The transient comes first: after an op, the same transient fails at ss_slowrc_0c.
tran 0.1m 1 0 5m uic
let n = length(time)
echo FIG points $&n
* source stepping alone, with no transient fallback, whose state would not be an op
optran 0 0 1 0 1m 0
op
let iop = -i(vdd)
let iopna = iop * 1e9
let irefop = abs(@n.xbias.xp1.nsg13_lv_pmos[ids]) * 1e9
set iopv = "$&iop"
echo FIG i_vdd_op_na $&iopna
echo FIG i_ref_op_na $&irefop
setplot tran1
let t = time
let ivdd = -i(vdd)
let iop = $iopv
let pgend = v(xbias.pg)[n - 1]
echo FIG v_pg_end $&pgend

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
