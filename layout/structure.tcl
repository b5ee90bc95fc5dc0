# The structure that each cell of layout/cells.tcl must hold, for the layout check
# (checks/layout_check.tcl, `make check-layout`): its guard rings from the inside out (p: a
# ptap ring, n: an ntap ring in its n-well), dummies at both ends of every row of gates,
# and the devices whose gate-area centroids must coincide. Written from the tilers'
# documented output, apart from their code; a cell built but not declared here fails. The
# check reads this file inside its namespace structure, where each line is
#
#   declare CELL -rings {n p} -dummies ends|none \
#       ?-devices {NAME {g GATE_NET ?d DRAIN_NET?} ...}? ?-centroid {{NAME NAME} ...}?

# The pair tiler's devices: A has gate GA and drain DA, B gate GB and drain DB.
set pair_devices {A {g GA d DA} B {g GB d DB}}

# NMOS pairs sit in a ptap ring.
declare pair_id_n     -rings p -dummies ends -devices $pair_devices
declare pair_cc_n     -rings p -dummies ends -devices $pair_devices -centroid {{A B}}
declare pair_id_n_min -rings p -dummies ends -devices $pair_devices

# PMOS pairs sit in an ntap ring that draws their n-well, inside a ptap ring that ties the
# substrate.
declare pair_id_p     -rings {n p} -dummies ends -devices $pair_devices
declare pair_cc_p     -rings {n p} -dummies ends -devices $pair_devices -centroid {{A B}}
declare pair_cc_p_min -rings {n p} -dummies ends -devices $pair_devices -centroid {{A B}}

# The ring alone: one closed ptap loop, no gate.
declare guard_ring    -rings p -dummies none
