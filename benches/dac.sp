* dac bench: the bias and the DAC, the line current at every code in one session
{header}
{netlist}
* these netlists fail gmin stepping and converge by source stepping, and Newton from the
* last point always runs out of iterations first: go straight to source stepping
.option gminsteps=0 noopiter
Vdd vdd 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vline line dline 0
Vun0 un0 dun0 0
* the tails and the combiner's source held at vcm, so the line's mirror carries its working currents
Vload load 0 {vcm}
Xbias line un0 ub0 ub1 ub2 ub3 load load load load load vdd 0 bias
Xdac dline dun0 ub0 ub1 ub2 ub3 b0 b1 b2 b3 vdd 0 dac
.control
set num_threads=1
* vectors made before the first op stay in the constants' plot, which every op's plot sees
* a code whose op fails keeps -1e30
let cur = vector(16) * 0 - 1e30
let leak = -1e30
let solved = 0
let points = 0
let code = 0
* The first op of a session lands on the bias's other operating point (the start-up's string and
* kick chain at other leakage levels, the units up to 1.5% higher); every later op lands on this one.
* Solve once, so that every code is solved on the same one.
op
let points = length(i(vline))
while code < 16
  let q = code
  let v0 = (q - 2 * floor(q / 2)) * {vdd}
  let q = floor(q / 2)
  let v1 = (q - 2 * floor(q / 2)) * {vdd}
  let q = floor(q / 2)
  let v2 = (q - 2 * floor(q / 2)) * {vdd}
  let q = floor(q / 2)
  let v3 = (q - 2 * floor(q / 2)) * {vdd}
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  op
  let cur[code] = i(vline) * 1e9
  if cur[code] > -1e29
    let solved = solved + 1
    let now = cur[code]
    echo FIG i_c{$&code}_na $&now
    * the line's current above the N0 units' own
    if code eq 0
      let leak = (i(vline) + i(vun0)) * 1e12
    end
  end
  let code = code + 1
end

* monotonic: every one of the 15 steps rises
if solved eq 16
  let mono = 1
  let k = 1
  while k < 16
    let a = k - 1
    if cur[k] <= cur[a]
      let mono = 0
    end
    let k = k + 1
  end
  let span = cur[15] / cur[0]
  echo FIG monotonic $&mono
  echo FIG span $&span
  echo FIG i_leak_pa $&leak
end
let points = points + solved
echo FIG points $&points
.endc
.end
