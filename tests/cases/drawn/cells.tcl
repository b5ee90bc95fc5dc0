# A cell list in the form of layout/cells.tcl.
set layout_cells {alpha {} beta {} gamma {}}
