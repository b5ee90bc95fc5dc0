# A stub of design/sizes.tcl's `pred` part for the tests of the comparison
# bench (tests/sizes_sim.test) before design/size.tcl writes the real one. Figures are rough.
set sizes {
  pred {
    unit_pair {kind device corner tt temp 27 type p unit {w 4 l 1} par 2 ser 1 vgs 0.25 vds 0.6 id 1.0e-9 gm 3.0e-8 tol 0.2}
    unit_nstk {kind device corner tt temp 27 type n unit {w 1 l 0.13} par 1 ser 10 vgs 0.25 vds 0.5 id 5.0e-10 gm 1.5e-8 tol 0.2}
    stack_tt {kind mirror corner tt temp 27 type n unit {w 1 l 0.13} diode {par 1 ser 42} out {par 1 ser 84} iin 2.0e-10 vout 0.55 ratio 0.5 tol 0.1}
    pmirror_ff70 {kind mirror corner ff temp 70 type p unit {w 2 l 10} diode {par 1 ser 42} out {par 1 ser 42} iin 1.0e-10 vout 0.55 ratio 1.0 tol 0.1}
    leak_nstk_ff70 {kind leak corner ff temp 70 type n unit {w 1 l 0.13} par 1 ser 10 vds 0.6 i0 3.0e-11 tol 0.2}
    gate_var_ff70 {kind gate corner ff temp 70 type p w 10 l 10 vg 0.5 vwell 0.8 ig 9.5e-11 tol 0.2}
  }
}
