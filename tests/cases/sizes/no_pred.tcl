# A sizes file whose `sizes` has no `pred` key: the reader must fail.
set sizes {
  pair {w 4 l 1}
}
