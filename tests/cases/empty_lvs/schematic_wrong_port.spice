* Planted case: a guard ring schematic whose one port has another name than the layout's.
.subckt guard_ring VDD
.ends
