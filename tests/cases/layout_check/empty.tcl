# Planted case: a cell that holds nothing, drawn as cell lc_empty.
draw::new_cell lc_empty
