* zero bench: the reference's loop cut at its NMOS mirror's output, on a netlist whose bias has
* the ports pg and pgo (benches/zero_state.tcl writes it). The output is held at pg's level by
* Eloop; Bin draws a test current i_in from pg in its place, swept from 1 fA to 63 nA at 10
* points a decade, each point solved from the one before. The loop rests where it returns
* i_in: started from zero it rises to the lowest such current, i_ref_na, where the return
* i_out / i_in first falls to 1 (interpolated in log). ratio_low is the least return at i_in
* up to i_low. Run by benches/run.tcl zero.
{header}
{netlist}
.option gminsteps=0 itl2=2000
Vdd vdd 0 {vdd}
Vb0 b0 0 {b0}
Vb1 b1 0 {b1}
Vb2 b2 0 {b2}
Vb3 b3 0 {b3}
Vtail tail 0 {vcm}
Xbias line un0 ub0 ub1 ub2 ub3 tail tail tail tail tail vdd 0 pg pgo bias
Vline line line_dac 0
Xdac line_dac un0 ub0 ub1 ub2 ub3 b0 b1 b2 b3 vdd 0 dac
Eloop pgo 0 pg 0 1
Vdecade decade 0 0
Bin pg 0 i = 1e-15 * exp(v(decade) * 2.302585093)
.control
set num_threads=1
* no transient fallback: a failed op must fail the run
optran 0 0 1 0 1m 0
dc vdecade 0 7.8 0.1
let iin = 1e-15 * exp(v(decade) * 2.302585093)
let iout = -i(eloop)
let r = iout / iin
let n = length(iin)
echo FIG points $&n

let low = 1e9
let cross = -1
if r[0] <= 1
  let cross = iin[0]
end
let k = 0
while k < n
  if (iin[k] <= {i_low}) & (r[k] < low)
    let low = r[k]
  end
  if (k > 0) & (cross < 0)
    let a = k - 1
    if r[k] <= 1
      let x = ln(r[a]) / (ln(r[a]) - ln(r[k]))
      let cross = exp(ln(iin[a]) + x * (ln(iin[k]) - ln(iin[a])))
    end
  end
  let k = k + 1
end
if low < 1e9
  echo FIG ratio_low $&low
end
if cross > 0
  let crossna = cross * 1e9
  echo FIG i_ref_na $&crossna
end
.endc
.end
