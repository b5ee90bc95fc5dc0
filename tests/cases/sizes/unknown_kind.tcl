# A sizes file with an entry of a kind the bench does not know: the reader must fail.
set sizes {
  pred {
    gate_var {kind varactor corner ff temp 70 type p w 10 l 10 vg 0.5 vwell 0.8 ig -9.5e-11 tol 0.2}
  }
}
