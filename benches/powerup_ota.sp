* power-up of the ota bench's circuit (the bias, the DAC and the four OTAs, each with its own
* supply, its tail through a 0 V source and its output held at vcm): every node at 0 V, VDD
* ramped in 1 ms with vcm and the code's levels in proportion, run to tstop; every node from
* tstart on goes to state.dat, from which benches/nodeset.tcl writes the nodeset of circuit ota.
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
Eb0 b0 0 vdd 0 {{b0}/{vdd}}
Eb1 b1 0 vdd 0 {{b1}/{vdd}}
Eb2 b2 0 vdd 0 {{b2}/{vdd}}
Eb3 b3 0 vdd 0 {{b3}/{vdd}}
Vin inp vcm 0
Xbias line un0 ub0 ub1 ub2 ub3 t1 t2 t3 t4 comb vdd 0 bias
Xdac line un0 ub0 ub1 ub2 ub3 b0 b1 b2 b3 vdd 0 dac
Vd1 vd1 vdd 0
Vt1 t1 t1m 0
Eo1 o1 0 vcm 0 1
Xo1 inp vcm o1 t1m comb line vd1 0 ota_vc
Vd2 vd2 vdd 0
Vt2 t2 t2m 0
Eo2 o2 0 vcm 0 1
Xo2 inp vcm o2 t2m vd2 0 ota_cb
Vd3 vd3 vdd 0
Vt3 t3 t3m 0
Eo3 o3 0 vcm 0 1
Xo3 inp vcm o3 t3m vd3 0 ota_cb
Vd4 vd4 vdd 0
Vt4 t4 t4m 0
Eo4 o4 0 vcm 0 1
Xo4 inp vcm o4 t4m vd4 0 ota_cb7
.control
set num_threads=1
tran 1u {tstop} {tstart} 5m uic
set wr_vecnames
set wr_singlescale
wrdata state.dat all
rusage all
let n = length(time)
echo FIG window_points $&n
let ivdd = -i(vdd)[n - 1] * 1e9
echo FIG i_vdd_na $&ivdd
.endc
.end
