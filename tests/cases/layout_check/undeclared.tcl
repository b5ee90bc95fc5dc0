# Planted case: a guard ring built as a cell that the case's declarations do not name.
# Drawn as cell lc_undeclared.
guard_ring lc_undeclared -w 10.0 -h 10.0
