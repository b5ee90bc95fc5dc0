* power-up of the filter: every node at 0 V, VDD ramped in 1 ms with vcm, vctrl and the code's
* levels in proportion, run to tstop; every node over the last part, from tstart, goes to
* state.dat, from which benches/nodeset.tcl writes the filter's nodeset.
{header}
{netlist}
* Gear integration, reltol 1e-4, abstol 10 fA and up to 100 Newton iterations a step: at the
* kit's tolerances (the chains carry picoamperes, under its abstol of 1 pA), with either rule,
* the step collapses ("timestep too small") at the ss 0 C corners as the reference and OTA1's
* combiners turn on near VDD 1 V.
.option method=gear reltol=1e-4 abstol=1e-14 itl4=100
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
* A step limit of 1 ms: at 5 ms the step collapses at the ss 0 C corners while bp slews up
* and OTA2 holds lp at 0 V (17 to 33 ms in), on nodes of the reference far from the OTAs.
.control
set num_threads=1
tran 1u {tstop} {tstart} 1m uic
set wr_vecnames
set wr_singlescale
wrdata state.dat all
rusage all
let n = length(time)
echo FIG window_points $&n
let ivdd = -i(vdd)[n - 1] * 1e9
let lp_mv = (v(lp)[n - 1] - v(vcm)[n - 1]) * 1e3
let bp_mv = (v(bp)[n - 1] - v(vcm)[n - 1]) * 1e3
echo FIG i_vdd_na $&ivdd
echo FIG lp_mv $&lp_mv
echo FIG bp_mv $&bp_mv
.endc
.end
