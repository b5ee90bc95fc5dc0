* technology fit: the unit devices at one MOS corner and temperature
* design/fit.tcl fills in @CORNER@, @TEMP@ and @VDS@ and runs one deck a corner in its own
* folder. The drain currents are swept against |Vgs| at each |Vds|, the gate current of two
* gate lengths at one width, and the noise of each unit at I_D = 1 nA.
.lib cornerMOSlv.lib @CORNER@
.option temp=@TEMP@

* ---- unit devices, I_D against Vgs and Vds
vdd vdd 0 dc 1.2
vgn gn 0 dc 0
vgp vdd gp dc 0

* nstk: ten 2/0.13 units in series
vd_nstk dnstk 0 dc 0.6
xs1  dnstk gn s1 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs2  s1 gn s2 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs3  s2 gn s3 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs4  s3 gn s4 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs5  s4 gn s5 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs6  s5 gn s6 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs7  s6 gn s7 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs8  s7 gn s8 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs9  s8 gn s9 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs10 s9 gn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* nstk40 and pl4 part the Vgs = 0 current into a channel term, which falls as 1/N, and
* the drain junction's, which does not
vd_nstk40 dn40 0 dc 0.6
xn40_1 dn40 gn n40_1 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_2 n40_1 gn n40_2 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_3 n40_2 gn n40_3 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_4 n40_3 gn n40_4 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_5 n40_4 gn n40_5 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_6 n40_5 gn n40_6 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_7 n40_6 gn n40_7 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_8 n40_7 gn n40_8 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_9 n40_8 gn n40_9 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_10 n40_9 gn n40_10 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_11 n40_10 gn n40_11 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_12 n40_11 gn n40_12 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_13 n40_12 gn n40_13 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_14 n40_13 gn n40_14 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_15 n40_14 gn n40_15 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_16 n40_15 gn n40_16 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_17 n40_16 gn n40_17 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_18 n40_17 gn n40_18 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_19 n40_18 gn n40_19 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_20 n40_19 gn n40_20 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_21 n40_20 gn n40_21 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_22 n40_21 gn n40_22 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_23 n40_22 gn n40_23 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_24 n40_23 gn n40_24 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_25 n40_24 gn n40_25 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_26 n40_25 gn n40_26 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_27 n40_26 gn n40_27 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_28 n40_27 gn n40_28 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_29 n40_28 gn n40_29 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_30 n40_29 gn n40_30 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_31 n40_30 gn n40_31 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_32 n40_31 gn n40_32 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_33 n40_32 gn n40_33 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_34 n40_33 gn n40_34 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_35 n40_34 gn n40_35 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_36 n40_35 gn n40_36 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_37 n40_36 gn n40_37 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_38 n40_37 gn n40_38 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_39 n40_38 gn n40_39 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn40_40 n40_39 gn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

vd_nlong dnlong 0 dc 0.6
xnlong dnlong gn 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1

vd_pmir vdd dpmir dc 0.6
xpmir dpmir gp vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1

vd_ppair vdd dppair dc 0.6
xppair dppair gp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* pm: the input-pair unit of OTA2 to OTA4
vd_pm vdd dpm dc 0.6
xpm dpm gp vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1

* pl: the PMOS mirror unit, long so that its gate edges, which carry most of the
* tunnelling current at low oxide voltage, are short
vd_pl vdd dpl dc 0.6
xpl dpl gp vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1

vd_pl4 vdd dpl4 dc 0.6
xpl4_1 dpl4 gp p4_1 vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1
xpl4_2 p4_1 gp p4_2 vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1
xpl4_3 p4_2 gp p4_3 vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1
xpl4_4 p4_3 gp vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1

* ---- gate tunnelling, 10/10 and 10/1 at each polarity
* pgate: gate at 0.55 V, source, drain and well at vwell
vgg ggp 0 dc 0.55
vgg2 ggp ggp2 dc 0
vwell wp 0 dc 0.55
xpgate wp ggp wp wp sg13_lv_pmos w=10u l=10u ng=1 m=1
xpgate2 wp ggp2 wp wp sg13_lv_pmos w=10u l=1u ng=1 m=1
vgng ggn 0 dc 0
vgng2 ggn ggn2 dc 0
xngate 0 ggn 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
xngate2 0 ggn2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1

* ---- noise copies
* Each drain is fed through a noiseless 1 Mohm from 0.6 V. The gate source is the input for
* the gate-referred noise and the 0 A drain source the input for the drain current noise.
vgz_nstk gz_nstk 0 dc 0 ac 1
rz_nstk dz_nstk sz_nstk 1meg noisy=0
vsz_nstk sz_nstk 0 dc 0.6
iz_nstk 0 dz_nstk dc 0 ac 1
xz1  dz_nstk gz_nstk z1 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xz2  z1 gz_nstk z2 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xz3  z2 gz_nstk z3 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xz4  z3 gz_nstk z4 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xz5  z4 gz_nstk z5 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xz6  z5 gz_nstk z6 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xz7  z6 gz_nstk z7 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xz8  z7 gz_nstk z8 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xz9  z8 gz_nstk z9 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xz10 z9 gz_nstk 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

vgz_nlong gz_nlong 0 dc 0 ac 1
rz_nlong dz_nlong sz_nlong 1meg noisy=0
vsz_nlong sz_nlong 0 dc 0.6
iz_nlong 0 dz_nlong dc 0 ac 1
xz_nlong dz_nlong gz_nlong 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1

vgz_pmir vdd gz_pmir dc 0 ac 1
rz_pmir dz_pmir sz_pmir 1meg noisy=0
vsz_pmir sz_pmir 0 dc 0.6
iz_pmir 0 dz_pmir dc 0 ac 1
xz_pmir dz_pmir gz_pmir vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1

vgz_ppair vdd gz_ppair dc 0 ac 1
rz_ppair dz_ppair sz_ppair 1meg noisy=0
vsz_ppair sz_ppair 0 dc 0.6
iz_ppair 0 dz_ppair dc 0 ac 1
xz_ppair dz_ppair gz_ppair vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

vgz_pm vdd gz_pm dc 0 ac 1
rz_pm dz_pm sz_pm 1meg noisy=0
vsz_pm sz_pm 0 dc 0.6
iz_pm 0 dz_pm dc 0 ac 1
xz_pm dz_pm gz_pm vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1

vgz_pl vdd gz_pl dc 0 ac 1
rz_pl dz_pl sz_pl 1meg noisy=0
vsz_pl sz_pl 0 dc 0.6
iz_pl 0 dz_pl dc 0 ac 1
xz_pl dz_pl gz_pl vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "TECHFIT START @CORNER@ @TEMP@"

* I_D against |Vgs| at each |Vds|
foreach vd @VDS@
  alter vd_nstk dc = $vd
  alter vd_nlong dc = $vd
  alter vd_pmir dc = $vd
  alter vd_ppair dc = $vd
  alter vd_pm dc = $vd
  alter vd_pl dc = $vd
  alter vd_pl4 dc = $vd
  alter vd_nstk40 dc = $vd
  dc vgn 0 0.7 0.005
  let id_nstk = -i(vd_nstk)
  let id_nlong = -i(vd_nlong)
  let id_nstk40 = -i(vd_nstk40)
  wrdata idvg_n_vd{$vd}.dat id_nstk id_nlong id_nstk40
  dc vgp 0 0.7 0.005
  let id_pmir = -i(vd_pmir)
  let id_ppair = -i(vd_ppair)
  let id_pm = -i(vd_pm)
  let id_pl = -i(vd_pl)
  let id_pl4 = -i(vd_pl4)
  wrdata idvg_p_vd{$vd}.dat id_pmir id_ppair id_pm id_pl id_pl4
end

* current into each gate pin
dc vwell -0.05 1.15 0.05
let ig_pgate2 = i(vgg2)
let ig_pgate = -i(vgg) - ig_pgate2
wrdata jg_pgate.dat ig_pgate ig_pgate2
dc vgng 0 0.6 0.05
let ig_ngate2 = i(vgng2)
let ig_ngate = -i(vgng) - ig_ngate2
wrdata jg_ngate.dat ig_ngate ig_ngate2

* ---- noise at I_D = 1 nA, |Vds| = 0.6 V
alter vd_nstk dc = 0.6
alter vd_nlong dc = 0.6
alter vd_pmir dc = 0.6
alter vd_ppair dc = 0.6
alter vd_pm dc = 0.6
alter vd_pl dc = 0.6
alter vd_pl4 dc = 0.6
alter vd_nstk40 dc = 0.6
* the |Vgs| where I_D = 1 nA, interpolated in ln I_D between grid points
dc vgn 0 0.7 0.005
let vs = v(gn)
let iq_nstk = -i(vd_nstk)
let iq_nlong = -i(vd_nlong)
foreach dev nstk nlong
  let iq = iq_{$dev}
  let np = length(iq)
  let k = 0
  while k < np - 1
    if iq[k] >= 1e-9
      break
    end
    let k = k + 1
  end
  if k < 1
    * above 1 nA at Vgs = 0: the same search below 0 V
    set back = $curplot
    dc vgn -0.3 0 0.005
    let vsn = v(gn)
    let iqn = -i(vd_{$dev})
    let np = length(iqn)
    let k = 0
    while k < np - 1
      if iqn[k] >= 1e-9
        break
      end
      let k = k + 1
    end
    if k < 1
      echo "NZFAIL $dev I_D at |Vgs| = -0.3 V is above 1 nA"
    else
      let vb = vsn[k-1] + (ln(1e-9) - ln(iqn[k-1]))/(ln(iqn[k]) - ln(iqn[k-1]))*(vsn[k] - vsn[k-1])
      echo "NZVGS $dev $&vb"
      alter vgz_{$dev} dc = $&vb
    end
    setplot $back
  else
    if iq[k] < 1e-9
      echo "NZFAIL $dev I_D stays below 1 nA"
    else
      let vb = vs[k-1] + (ln(1e-9) - ln(iq[k-1]))/(ln(iq[k]) - ln(iq[k-1]))*(vs[k] - vs[k-1])
      echo "NZVGS $dev $&vb"
      alter vgz_{$dev} dc = $&vb
    end
  end
end
dc vgp 0 0.7 0.005
let vs = v(vdd) - v(gp)
let iq_pmir = -i(vd_pmir)
let iq_ppair = -i(vd_ppair)
let iq_pm = -i(vd_pm)
let iq_pl = -i(vd_pl)
foreach dev pmir ppair pm pl
  let iq = iq_{$dev}
  let np = length(iq)
  let k = 0
  while k < np - 1
    if iq[k] >= 1e-9
      break
    end
    let k = k + 1
  end
  if k < 1
    * above 1 nA at Vgs = 0: the same search below 0 V
    set back = $curplot
    dc vgp -0.3 0 0.005
    let vsn = v(vdd) - v(gp)
    let iqn = -i(vd_{$dev})
    let np = length(iqn)
    let k = 0
    while k < np - 1
      if iqn[k] >= 1e-9
        break
      end
      let k = k + 1
    end
    if k < 1
      echo "NZFAIL $dev I_D at |Vgs| = -0.3 V is above 1 nA"
    else
      let vb = vsn[k-1] + (ln(1e-9) - ln(iqn[k-1]))/(ln(iqn[k]) - ln(iqn[k-1]))*(vsn[k] - vsn[k-1])
      echo "NZVGS $dev $&vb"
      alter vgz_{$dev} dc = $&vb
    end
    setplot $back
  else
    if iq[k] < 1e-9
      echo "NZFAIL $dev I_D stays below 1 nA"
    else
      let vb = vs[k-1] + (ln(1e-9) - ln(iq[k-1]))/(ln(iq[k]) - ln(iq[k-1]))*(vs[k] - vs[k-1])
      echo "NZVGS $dev $&vb"
      alter vgz_{$dev} dc = $&vb
    end
  end
end
op
let nzi_nstk = -i(vsz_nstk)
let nzi_nlong = -i(vsz_nlong)
let nzi_pmir = i(vsz_pmir)
let nzi_ppair = i(vsz_ppair)
let nzi_pm = i(vsz_pm)
let nzi_pl = i(vsz_pl)
foreach dev nstk nlong pmir ppair pm pl
  let nzi = nzi_{$dev}
  echo "NZID $dev $&nzi"
end
foreach dev nstk nlong pmir ppair pm pl
  noise v(dz_{$dev}) vgz_{$dev} dec 10 0.1 10k
  setplot previous
  wrdata nz_{$dev}_vg.dat inoise_spectrum
  noise v(dz_{$dev}) iz_{$dev} dec 10 0.1 10k
  setplot previous
  wrdata nz_{$dev}_id.dat inoise_spectrum
end

echo "TECHFIT END @CORNER@ @TEMP@"
quit
.endc
.end
