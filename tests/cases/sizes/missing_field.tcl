# A sizes file with a device entry that lacks its `gm`: the reader must fail.
set sizes {
  pred {
    unit_nstk {kind device corner tt temp 27 type n unit {w 1 l 0.13} par 1 ser 10 vgs 0.25 vds 0.5 id 5.0e-10 tol 0.2}
  }
}
