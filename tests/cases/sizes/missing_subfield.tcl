# A sizes file with a mirror entry whose output composite lacks `ser`: the reader must fail.
set sizes {
  pred {
    stack_tt {kind mirror corner tt temp 27 type n unit {w 1 l 0.13} diode {par 1 ser 42} out {par 1} iin 2.0e-10 vout 0.55 ratio 0.5 tol 0.1}
  }
}
