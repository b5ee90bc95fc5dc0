# A sizes file that sets no `sizes` (its dict has another name): the reader must fail.
set size {pred {}}
