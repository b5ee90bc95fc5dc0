* varactor bench: the varactor cell's capacitance against vctrl, its gate current at both
* ends of the vctrl range, and its capacitance in strong inversion and accumulation
* Run by benches/run.tcl varactor, which fills in the corner's and the cell's includes, vdd,
* vcm (the corner's) and dv_low, dv_high (the vctrl range about vcm, from design/sizes.tcl
* unless set). NODE sits at vcm; C is read from the imaginary part of NODE's current at 1 kHz.
* ig is the current into NODE, signed. c_inv_ff has NODE at 0 and VCTRL at vdd, c_acc_ff the
* reverse.
{header}
{netlist}
Vnode node 0 dc {vcm} ac 1
Vctrl vctrl 0 dc {vcm}
Vss vss 0 0
Xdut node vctrl vss varactor
.control
set num_threads=1
let w2pi = 2 * 3.14159265358979 * 1e3
let vlow = {vcm} + {dv_low}
let vhigh = {vcm} + {dv_high}
let vmidlow = {vcm} + {dv_low} / 2
let vmidhigh = {vcm} + {dv_high} / 2

* C over the range
alter vctrl dc = $&vlow
ac lin 1 1e3 1e3
let c = -imag(i(vnode)) / w2pi * 1e15
echo FIG c_low_ff $&c
alter vctrl dc = $&vmidlow
ac lin 1 1e3 1e3
let c = -imag(i(vnode)) / w2pi * 1e15
echo FIG c_midlow_ff $&c
alter vctrl dc = {vcm}
ac lin 1 1e3 1e3
let c = -imag(i(vnode)) / w2pi * 1e15
echo FIG c_vcm_ff $&c
alter vctrl dc = $&vmidhigh
ac lin 1 1e3 1e3
let c = -imag(i(vnode)) / w2pi * 1e15
echo FIG c_midhigh_ff $&c
alter vctrl dc = $&vhigh
ac lin 1 1e3 1e3
let c = -imag(i(vnode)) / w2pi * 1e15
echo FIG c_high_ff $&c

* gate current at both ends
alter vctrl dc = $&vlow
op
let ig = -i(vnode) * 1e12
echo FIG ig_low_pa $&ig
alter vctrl dc = $&vhigh
op
let ig = -i(vnode) * 1e12
echo FIG ig_high_pa $&ig

* strong inversion and accumulation
alter vnode dc = 0
alter vctrl dc = {vdd}
ac lin 1 1e3 1e3
let c = -imag(i(vnode)) / w2pi * 1e15
echo FIG c_inv_ff $&c
alter vnode dc = {vdd}
alter vctrl dc = 0
ac lin 1 1e3 1e3
let c = -imag(i(vnode)) / w2pi * 1e15
echo FIG c_acc_ff $&c
.endc
.end
