# The structure that each cell of layout/cells.tcl must hold, for the layout check
# (checks/layout_check.tcl, `make check-layout`): its guard rings from the inside out (p: a
# ptap ring, n: an ntap ring in its n-well), dummies at both ends of every row of gates,
# and the devices whose gate-area centroids must coincide. Written from the tilers'
# documented output, apart from their code; a cell built but not declared here fails. The
# check reads this file inside its namespace structure, where each line is
#
#   declare CELL -rings {n p} -dummies ends|none \
#       ?-devices {NAME {g GATE_NET ?d DRAIN_NET?} ...}? ?-centroid {{NAME NAME} ...}? \
#       ?-caps {NAME {t TOP_NET ?b BOTTOM_NET?} ...} -capring NAME?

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

# Mirror rows (layout/tile_mirror.tcl): the reference (gates on IN, its chain from IN) and
# each output (its chain from OUTk), their units in series chains whose halves are joined by
# unlabelled nodes, so each device is chosen by its gate net and the net its chain reaches.
# Every output's centroid must sit on the reference's. With a cascode, the bottom gates are
# on VB (the reference's chain from VB) and the cascode gates on IN, each pair checked.
proc mirror_devices {n {casc 0}} {
    set d {}
    if {$casc} {
        lappend d Ab {g VB via VB} Ac {g IN via IN}
        for {set k 1} {$k < $n} {incr k} { lappend d O${k}b [list g VB via OUT$k] O${k}c [list g IN via OUT$k] }
    } else {
        lappend d A {g IN via IN}
        for {set k 1} {$k < $n} {incr k} { lappend d O$k [list g IN via OUT$k] }
    }
    return $d
}
proc mirror_pairs {n {casc 0}} {
    set p {}
    for {set k 1} {$k < $n} {incr k} {
        if {$casc} { lappend p [list Ab O${k}b] [list Ac O${k}c] } else { lappend p [list A O$k] }
    }
    return $p
}
declare mirror_n_124  -rings p -dummies ends -devices [mirror_devices 3] -centroid [mirror_pairs 3]
declare mirror_p_ota  -rings {n p} -dummies ends -devices [mirror_devices 2] -centroid [mirror_pairs 2]
declare mirror_p_bias -rings {n p} -dummies ends -devices [mirror_devices 6] -centroid [mirror_pairs 6]
declare mirror_n_bias -rings p -dummies ends -devices [mirror_devices 8 1] -centroid [mirror_pairs 8 1]

# The division stack (layout/tile_stack.tcl): one row, dummies at both ends, a ptap ring.
# Every gate is on IN, so the diode is chosen by the chains that reach IN and the stack by
# the chain that reaches OUT; their centroids must coincide.
declare stack_n       -rings p -dummies ends -devices {D {g IN via IN} N {g IN via OUT}} -centroid {{D N}}

# The charge pump's mirror rows, built alone as well: the cascoded NMOS 1:1:1 and the PMOS 1:1.
declare chargepump_mirror_n -rings p -dummies ends -devices [mirror_devices 3 1] -centroid [mirror_pairs 3 1]
declare chargepump_mirror_p -rings {n p} -dummies ends -devices [mirror_devices 2] -centroid [mirror_pairs 2]

# The charge pump: six tiled cells (each in its own rings), all inside one ptap ring. Read
# flat, its cells' labels are gone (the listed miss nested-centroid), so no device is
# chosen by name; its rows' dummies and every ring are checked.
declare chargepump    -rings p -dummies ends

# The cap arrays (layout/caparray.tcl): units inside a ring of dummy units and a ptap ring.
# Every bottom plate is on VSS, and so is each dummy's top plate; A's top plates are joined
# to net A (C1 in cap_int), B's to C2. cap_int's A and B must share their MIM-area centroid.
set cap_dummies {D {t VSS b VSS}}
declare cap_2x2       -rings p -dummies none -caps [dict merge {A {t A b VSS}} $cap_dummies] -capring D
declare cap_4x4       -rings p -dummies none -caps [dict merge {A {t A b VSS}} $cap_dummies] -capring D
declare cap_int       -rings p -dummies none -caps [dict merge {A {t C1 b VSS} B {t C2 b VSS}} $cap_dummies] \
    -capring D -centroid {{A B}}

# The reference resistor (layout/resistor.tcl): rppd segments in a ptap ring, no gate.
declare res_ref       -rings p -dummies none

# The varactor (layout/varactor.tcl): one row of a gate on NODE between two dummies on
# VSS, in an ntap ring (its own n-well, on VCTRL) inside a ptap ring.
declare varactor      -rings {n p} -dummies ends -devices {V {g NODE}}
