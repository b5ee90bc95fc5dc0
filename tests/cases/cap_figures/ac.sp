* cap_int's plates at 1 kHz: each plate driven alone, the other and VSS at AC ground
.lib cornerCAP.lib cap_typ
.include capacitors_mod.lib
.include {netlist}
Xa a1 a2 0 cap_int
Xb b1 b2 0 cap_int
Va1 a1 0 dc 0 ac 1
Va2 a2 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1k 1k
let c1 = mag(i(va1)) / (2 * pi * 1e3)
let c2 = mag(i(vb2)) / (2 * pi * 1e3)
echo FIG c1 $&c1
echo FIG c2 $&c2
.endc
.end
