* Planted case: a guard ring schematic that holds a device.
.subckt guard_ring VSS
XM1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
.ends
