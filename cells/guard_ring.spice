* guard_ring: a ptap ring alone; its one port is the substrate tie VSS.
.subckt guard_ring VSS
.ends
