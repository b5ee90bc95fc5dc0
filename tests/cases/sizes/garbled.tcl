# A sizes file cut short (a brace left open): the reader must fail.
set sizes {
  pred {
    unit_nstk {kind device corner tt temp 27 type n unit {w 1 l 0.13} par 1 ser 10
